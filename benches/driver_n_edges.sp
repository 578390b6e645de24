* nFET gate driver edge bench
* ---------------------------------------------------------------------------
* driver_n_edges.sp   10 to 90 percent edges at GN into the power_nfet gate
* ---------------------------------------------------------------------------

* driver_n is fed by a small kit inverter behind 1 kohm and 1 ns edges,
* as the dead-time block feeds it, and drives the drawn switch. LX sits
* at Vin of the 200 mV point.

Vdd     vdd     0       {vdd}
Vpre    pre     0       {vdd}
Vsrc    src     0       pulse({vdd} 0 5n 1n 1n 30n 80n)
Rsrc    src     a       1k
XPin    in      a       pre     pre     sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNin    in      a       0       0       sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xdrv    in      gn      vdd     0       driver_n
Vlx     lx      0       0.1
Xsw     lx      gn      0       power_nfet

.tran 5p 75n 0 0.1n

.control
set num_threads=1
save v(in) v(gn) v(vdd)
run

meas tran supply find v(vdd) at=1n
let lo = 0.1*supply
let hi = 0.9*supply
meas tran rise_gn trig v(gn) val=$&lo rise=1 targ v(gn) val=$&hi rise=1
meas tran fall_gn trig v(gn) val=$&hi fall=1 targ v(gn) val=$&lo fall=1

let rise_ns = rise_gn*1e9
let fall_ns = fall_gn*1e9
let edge_ns = 0.5*(rise_ns + fall_ns + abs(rise_ns - fall_ns))
print rise_ns
print fall_ns
print edge_ns
.endc

.end
