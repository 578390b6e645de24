* gate driver bench
* ---------------------------------------------------------------------------
* drivers.sp   edges, delays and supply charge of both drivers
* ---------------------------------------------------------------------------

* Each driver is fed by a small kit inverter behind 1 kohm and 1 ns
* edges, and drives its own switch array. The nFET's LX sits at Vin of
* the 200 mV point and the pFET's LX at the rail, as at a zero-current
* turn-off. Pulses last tauN and tauP of that point at 20 kHz. The pFET
* array sits on the driver supply, as on the storage rail, so its gate
* charge is counted once whichever edge draws it.

.param tau_n = 1.35u
.param tau_p = 123n
.param period = 50u

Vpre    pre     0       {vdd}
Vddn    vddn    0       {vdd}
Vddp    vddp    0       {vdd}

* ---------------------------------------------------------------------------
* nFET path
* ---------------------------------------------------------------------------

Vsrcn   srcn    0       pulse({vdd} 0 1u 1n 1n {tau_n} {period})
Rsrcn   srcn    an      1k
XPn     inn     an      pre     pre     sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNn     inn     an      0       0       sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* zero-volt probe of the input current
Vsenn   inn     in_n    0
Xdrvn   in_n    gn      vddn    0       driver_n
Vlxn    lxn     0       0.1
Xswn    lxn     gn      0       power_nfet

* ---------------------------------------------------------------------------
* pFET path
* ---------------------------------------------------------------------------

Vsrcp   srcp    0       pulse({vdd} 0 1u 1n 1n {tau_p} {period})
Rsrcp   srcp    ap      1k
XPp     inp     ap      pre     pre     sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNp     inp     ap      0       0       sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* zero-volt probe of the input current
Vsenp   inp     in_p    0
Xdrvp   in_p    gp      vddp    0       driver_p
Xswp    vddp    gp      vddp    power_pfet

.tran 0.1n 101u 0 20n

.control
set num_threads=1
save v(in_n) v(gn) v(in_p) v(gp) v(vddn) i(vddn) i(vddp) i(vsenn) i(vsenp)
run

let rail = v(vddn)
meas tran supply find rail at=40u
let lo   = 0.1*supply
let hi   = 0.9*supply
let half = 0.5*supply

* edges and delays of the second cycle
meas tran rise_n  trig v(gn) val=$&lo  rise=1 from=50u targ v(gn) val=$&hi  rise=1 from=50u
meas tran fall_n  trig v(gn) val=$&hi  fall=1 from=50u targ v(gn) val=$&lo  fall=1 from=50u
meas tran fall_p  trig v(gp) val=$&hi  fall=1 from=50u targ v(gp) val=$&lo  fall=1 from=50u
meas tran rise_p  trig v(gp) val=$&lo  rise=1 from=50u targ v(gp) val=$&hi  rise=1 from=50u
meas tran on_n    trig v(in_n) val=$&half rise=1 from=50u targ v(gn) val=$&half rise=1 from=50u
meas tran off_n   trig v(in_n) val=$&half fall=1 from=50u targ v(gn) val=$&half fall=1 from=50u
meas tran on_p    trig v(in_p) val=$&half rise=1 from=50u targ v(gp) val=$&half fall=1 from=50u
meas tran off_p   trig v(in_p) val=$&half fall=1 from=50u targ v(gp) val=$&half rise=1 from=50u

* input charge on the rising input edge
let iin_n = i(vsenn)
let iin_p = i(vsenp)
meas tran qin_n   integ iin_n from=50.9u to=51.5u
meas tran qin_p   integ iin_p from=50.9u to=51.1u

* supply charge over one whole period, and the idle current
let idd_n = -i(vddn)
let idd_p = -i(vddp)
meas tran q_n     integ idd_n from=50.5u to=100.5u
meas tran q_p     integ idd_p from=50.5u to=100.5u
meas tran idle_n  find idd_n at=90u
meas tran idle_p  find idd_p at=90u

let rise_n_ns    = rise_n*1e9
let fall_n_ns    = fall_n*1e9
let rise_p_ns    = rise_p*1e9
let fall_p_ns    = fall_p*1e9
let tpd_on_n_ns  = on_n*1e9
let tpd_off_n_ns = off_n*1e9
let tpd_on_p_ns  = on_p*1e9
let tpd_off_p_ns = off_p*1e9
let cin_n_ff     = qin_n/supply*1e15
let cin_p_ff     = qin_p/supply*1e15
let q_n_pc       = q_n*1e12
let q_p_pc       = q_p*1e12
let idd_n_na     = q_n/50u*1e9
let idd_p_na     = q_p/50u*1e9
let p_n_uw       = q_n*supply/50u*1e6
let p_p_uw       = q_p*supply/50u*1e6
let idle_n_na    = idle_n*1e9
let idle_p_na    = idle_p*1e9

print rise_n_ns
print fall_n_ns
print rise_p_ns
print fall_p_ns
print tpd_on_n_ns
print tpd_off_n_ns
print tpd_on_p_ns
print tpd_off_p_ns
print cin_n_ff
print cin_p_ff
print q_n_pc
print q_p_pc
print idd_n_na
print idd_p_na
print p_n_uw
print p_p_uw
print idle_n_na
print idle_p_na
.endc

.end
