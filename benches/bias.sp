* bias bench
* ---------------------------------------------------------------------------
* bias.sp   reference currents, supply current and ready flag
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, ramped so the start-up sets the state
* ---------------------------------------------------------------------------
vdd     rail    0       pwl(0 0 10u {vdd})
vcell   rail    vddc    0

* ---------------------------------------------------------------------------
* Reference and its loads
* ---------------------------------------------------------------------------
* Each output feeds the diode-connected unit pFET that the one-shot and the
* ladder place at their IBIAS pins.
xdut    ib1 ib2 rdy vddc 0          bias
vload1  rail    load1   0
vload2  rail    load2   0
xload1  ib1 ib1 load1 load1         sg13_lv_pmos w=0.3u l=4u ng=1 m=1
xload2  ib2 ib2 load2 load2         sg13_lv_pmos w=0.3u l=4u ng=1 m=1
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

meas tran ib1       avg i(vload1) from=80u to=100u
meas tran ib2       avg i(vload2) from=80u to=100u
meas tran isupply   avg i(vcell)  from=80u to=100u
meas tran rdy_level avg v(rdy)    from=80u to=100u
meas tran vrail     avg v(rail)   from=80u to=100u
meas tran rdy_rise  when v(rdy)=0.6 rise=1

let ib1_na     = ib1*1e9
let ib2_na     = ib2*1e9
let supply_na  = isupply*1e9
let supply_nw  = isupply*vrail*1e9
let rdy_v      = rdy_level
let rdy_us     = rdy_rise*1e6
print ib1_na ib2_na supply_na supply_nw rdy_v rdy_us
.endc

.end
