* pfet driver edge bench
* ---------------------------------------------------------------------------
* driver_p_edges.sp   GP edges of the drawn driver into the drawn switch
* ---------------------------------------------------------------------------

* A small kit inverter behind 1 kohm with 1 ns edges feeds IN, as the
* dead-time block does. The switch's LX and VOUT sit at the rail, as at a
* zero-current turn-off, so the whole gate charge swings with GP.

Vdd     vdd     0       {vdd}
Vsrc    src     0       pulse({vdd} 0 5n 1n 1n 20n 60n)
Rsrc    src     a       1k
XPa     in      a       vdd     vdd     sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNa     in      a       0       0       sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xdrv    in      gp      vdd     0       driver_p
Xsw     vdd     gp      vdd     power_pfet

.tran 10p 50n 0 10p

.control
set num_threads=1
save v(vdd) v(in) v(gp)
run

meas tran supply find v(vdd) at=4n
let lo = 0.1*supply
let hi = 0.9*supply
meas tran fall trig v(gp) val=$&hi fall=1 targ v(gp) val=$&lo fall=1
meas tran rise trig v(gp) val=$&lo rise=1 targ v(gp) val=$&hi rise=1

let fall_ns = fall*1e9
let rise_ns = rise*1e9
let edge_ns = rise_ns
if fall_ns gt rise_ns
  let edge_ns = fall_ns
end
print fall_ns
print rise_ns
print edge_ns
.endc

.end
