* startup bench
* ---------------------------------------------------------------------------
* startup.sp   bias current after a supply ramp against a forced start
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Ramped reference
* ---------------------------------------------------------------------------
vramp   ramp    0       pwl(0 0 10u {vdd})
xramp   pbr rdyr ramp 0                     bias
vmeas   ramp    loadr   0
xloadr  0 pbr loadr loadr                   sg13_lv_pmos w=1.65u l=20u ng=1 m=1

* ---------------------------------------------------------------------------
* Forced reference
* ---------------------------------------------------------------------------
* The rail is up from the start and the core nodes begin at their operating
* values, so this copy runs whether or not its start-up device works.
vfixed  fixed   0       {vdd}
xforced pbf rdyf fixed 0                    bias
vmeasf  fixed   loadf   0
xloadf  0 pbf loadf loadf                   sg13_lv_pmos w=1.65u l=20u ng=1 m=1
.ic v(xforced.y)={vdd-0.39} v(xforced.x)=0.48 v(xforced.vr)=0.27 v(xforced.s)={vdd}

* Nets of a few femtofarads hold about a femtocoulomb, so the charge
* tolerance is cut from the default 10 fC to 1 fC. At the default, latches
* were seen to flip between time points.
.option chgtol=1e-15

.tran 10n 100u 0 200n

.control
set num_threads=1
save i(vmeas) i(vmeasf) v(rdyr)
run

meas tran iramp   avg i(vmeas)  from=80u to=100u
meas tran iforced avg i(vmeasf) from=80u to=100u
meas tran rdyend  avg v(rdyr)   from=80u to=100u

let ib_ramp_na    = iramp*1e9
let ib_forced_na  = iforced*1e9
let reached_pct   = 100*iramp/iforced
let rdy_ramp_v    = rdyend
print ib_ramp_na ib_forced_na reached_pct rdy_ramp_v
.endc

.end
