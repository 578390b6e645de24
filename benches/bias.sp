* bias bench
* ---------------------------------------------------------------------------
* bias.sp   reference current, supply current and ready flag
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, ramped so the start-up sets the state
* ---------------------------------------------------------------------------
vdd     rail    0       pwl(0 0 10u {vdd})
vcell   rail    vddc    0

* ---------------------------------------------------------------------------
* Reference and its loads
* ---------------------------------------------------------------------------
* PB drives the charge sources of the one-shot and the ladder. A copy of
* the bias diode reads the reference current, and a copy of a charge source
* held at half the rail reads the current that fills each ramp.
xdut    pb rdy vddc 0               bias
vload1  rail    load1   0
vload2  rail    load2   0
vhalf   half    0       {vdd/2}
xload1  0 pb load1 load1            sg13_lv_pmos w=1.65u l=20u ng=1 m=1
xload2  half pb load2 load2         sg13_lv_pmos w=7.5u l=4u ng=5 m=1
* RDY feeds the one-shot and the ladder, about 5 fF of gates.
crdy    rdy     0       5f

* Nets of a few femtofarads hold about a femtocoulomb, so the charge
* tolerance is cut from the default 10 fC to 1 fC. At the default, latches
* were seen to flip between time points.
.option chgtol=1e-15

.tran 10n 100u 0 200n

.control
set num_threads=1
run

meas tran ib        avg i(vload1) from=80u to=100u
meas tran icharge   avg i(vload2) from=80u to=100u
meas tran isupply   avg i(vcell)  from=80u to=100u
meas tran rdy_level avg v(rdy)    from=80u to=100u
meas tran vrail     avg v(rail)   from=80u to=100u
meas tran rdy_rise  when v(rdy)=0.6 rise=1

let ib_na      = ib*1e9
let charge_na  = icharge*1e9
let supply_na  = isupply*1e9
let supply_nw  = isupply*vrail*1e9
let rdy_v      = rdy_level
let rdy_us     = rdy_rise*1e6
print ib_na charge_na supply_na supply_nw rdy_v rdy_us
.endc

.end
