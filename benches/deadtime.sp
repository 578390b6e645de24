* deadtime bench
* ---------------------------------------------------------------------------
* deadtime.sp   dead time, strobe and interlock under a clock glitch
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

Vdd  vddc 0 {vdd}
Vout vout 0 {vdd}
Vin  vin  0 0.1
Vss  vss  0 0

* ---------------------------------------------------------------------------
* NON and PON through 1 kOhm
* ---------------------------------------------------------------------------

* tauN from 20 to 70 ns, tauP from 70 to 130 ns, and a 3 ns spurious NON
* pulse at 100 ns while the pFET is on
Vnon non_source 0 pwl(0 0 20n 0 21n {vdd} 70n {vdd} 71n 0
+ 100n 0 101n {vdd} 103n {vdd} 104n 0)
Vpon pon_source 0 pwl(0 0 70n 0 71n {vdd} 130n {vdd} 131n 0)
Rnon non_source non 1k
Rpon pon_source pon 1k

* ---------------------------------------------------------------------------
* Device under test, power stage and the comparator it strobes
* ---------------------------------------------------------------------------

Xdut non pon gn gp ndrv pdrv strobe vddc vss deadtime

Xdriver_n ndrv gn vddc vss driver_n
Xdriver_p pdrv gp vddc vss driver_p
Xswitch_n lx gn vss power_nfet
Xswitch_p lx gp vout power_pfet

* LX rests near the input level, so the switches see their usual
* drain voltage and Miller charge
Rlx lx vin 200

Xcomparator vddc vddc strobe non early done vddc vss comparator

.tran 10p 180n 0 100p

.control
set num_threads=1
save v(vddc) v(gn) v(gp) v(pdrv) v(strobe)
run
let half = v(vddc)[0] / 2

* dead time, gate to gate at half rail
meas tran t_gn_fall   when v(gn)=half   fall=1
meas tran t_gp_fall   when v(gp)=half   fall=1
meas tran t_pdrv_rise when v(pdrv)=half rise=1
let deadtime_ns   = (t_gp_fall - t_gn_fall) * 1e9
let pdrv_delay_ns = (t_pdrv_rise - t_gn_fall) * 1e9

* strobe after the pFET gate rises
meas tran t_gp_rise     when v(gp)=half     rise=1
meas tran t_strobe_rise when v(strobe)=half rise=1
meas tran t_strobe_fall when v(strobe)=half fall=1
let strobe_delay_ns = (t_strobe_rise - t_gp_rise) * 1e9
let strobe_width_ns = (t_strobe_fall - t_strobe_rise) * 1e9

* both switches on, counted with the nFET gate above 0.3 V and the pFET
* gate below vdd - 0.3 V
let both_on = (v(gn) gt 0.3) * (v(gp) lt (2 * half - 0.3))
meas tran overlap integ both_on from=0 to=180n
let overlap_ns = overlap * 1e9
meas tran gn_glitch_peak max v(gn) from=95n to=125n
let gn_glitch_uv = gn_glitch_peak * 1e6

print deadtime_ns pdrv_delay_ns strobe_delay_ns strobe_width_ns
print overlap_ns gn_glitch_uv
.endc

.end
