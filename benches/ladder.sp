* ladder bench
* ---------------------------------------------------------------------------
* ladder.sp   tauP of the pFET ladder at all 32 codes
* ---------------------------------------------------------------------------

.param t0=50u slot=16u width=1.35u
.csparam t0={t0} slot={slot} width={width} tend={t0+32*slot}

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
vdd     rail    0       pwl(0 0 10u {vdd})
xbias   pb rdy rail 0              bias

* ---------------------------------------------------------------------------
* One-shot at the middle trim code, 20 kHz clock
* ---------------------------------------------------------------------------
vclk    clk_s   0       pulse(0 {vdd} 25u 10n 10n 24.99u 50u)
rclk    clk_s   clk     1k
vhigh   high_s  0       pwl(0 0 1u {vdd})
rhigh   high_s  high    1k
rlow    low     0       1k
ven     en_s    0       pwl(0 0 1u {vdd} 40u {vdd} 40.01u 0)
ren     en_s    en      1k
xshot   clk en high low low high pb rdy non rail 0     oneshot_n
cnon    non     0       20f

* ---------------------------------------------------------------------------
* START and code through 1 kOhm, 2 ns edges
* ---------------------------------------------------------------------------
* START is high for a nominal tauN at the start of every slot, and the code
* counts up once a slot, halfway through START. Each slot rests for about
* 14 us after the ramp, because every START kicks the charge source's gate
* line and the converter rests for 48 us. Slots of 30 us moved code 16 by
* 0.04 ns and code 31 by 0.13 ns.
vstart  start_s 0 pulse(0 {vdd} {t0} 2n 2n {width-2n} {slot})
rstart  start_s start   1k
vcode0  code0_s 0 pulse(0 {vdd} {t0+width/2+1*slot}  2n 2n {1*slot-2n}  {2*slot})
vcode1  code1_s 0 pulse(0 {vdd} {t0+width/2+2*slot}  2n 2n {2*slot-2n}  {4*slot})
vcode2  code2_s 0 pulse(0 {vdd} {t0+width/2+4*slot}  2n 2n {4*slot-2n}  {8*slot})
vcode3  code3_s 0 pulse(0 {vdd} {t0+width/2+8*slot}  2n 2n {8*slot-2n}  {16*slot})
vcode4  code4_s 0 pulse(0 {vdd} {t0+width/2+16*slot} 2n 2n {16*slot-2n} {32*slot})
rcode0  code0_s code0   1k
rcode1  code1_s code1   1k
rcode2  code2_s code2   1k
rcode3  code3_s code3   1k
rcode4  code4_s code4   1k

* ---------------------------------------------------------------------------
* Ladder, loaded by the dead-time gate (estimated 10 fF)
* ---------------------------------------------------------------------------
xdut    start code0 code1 code2 code3 code4 low low high pb rdy pon rail 0  ladder_p
cpon    pon     0       10f

* Nets of a few femtofarads hold about a femtocoulomb, so the charge
* tolerance is cut from the default 10 fC to 1 fC. At the default, latches
* were seen to flip between time points.
.option chgtol=1e-15

.control
set num_threads=1
save v(start) v(pon) v(non) v(rail)

* tauN, first pulse of the one-shot. A fine time step is kept for this
* short run, since steps of 50 ns moved tauN by 1.2 percent.
tran 1n 30u 0 10n
meas tran vrail find v(rail) at=24u
let half = vrail/2
meas tran tn trig v(non) val=$&half rise=1 targ v(non) val=$&half fall=1
set taun = $&tn

* tauP, ramp by ramp. EN is low by then, so the one-shot rests.
tran 1n $&tend 0 50n
meas tran vrail find v(rail) at=24u
let half = vrail/2

* tauP, START falling to PON falling
meas tran tp0  trig v(start) val=$&half fall=1  targ v(pon) val=$&half fall=1
meas tran tp1  trig v(start) val=$&half fall=2  targ v(pon) val=$&half fall=2
meas tran tp2  trig v(start) val=$&half fall=3  targ v(pon) val=$&half fall=3
meas tran tp3  trig v(start) val=$&half fall=4  targ v(pon) val=$&half fall=4
meas tran tp4  trig v(start) val=$&half fall=5  targ v(pon) val=$&half fall=5
meas tran tp5  trig v(start) val=$&half fall=6  targ v(pon) val=$&half fall=6
meas tran tp6  trig v(start) val=$&half fall=7  targ v(pon) val=$&half fall=7
meas tran tp7  trig v(start) val=$&half fall=8  targ v(pon) val=$&half fall=8
meas tran tp8  trig v(start) val=$&half fall=9  targ v(pon) val=$&half fall=9
meas tran tp9  trig v(start) val=$&half fall=10 targ v(pon) val=$&half fall=10
meas tran tp10 trig v(start) val=$&half fall=11 targ v(pon) val=$&half fall=11
meas tran tp11 trig v(start) val=$&half fall=12 targ v(pon) val=$&half fall=12
meas tran tp12 trig v(start) val=$&half fall=13 targ v(pon) val=$&half fall=13
meas tran tp13 trig v(start) val=$&half fall=14 targ v(pon) val=$&half fall=14
meas tran tp14 trig v(start) val=$&half fall=15 targ v(pon) val=$&half fall=15
meas tran tp15 trig v(start) val=$&half fall=16 targ v(pon) val=$&half fall=16
meas tran tp16 trig v(start) val=$&half fall=17 targ v(pon) val=$&half fall=17
meas tran tp17 trig v(start) val=$&half fall=18 targ v(pon) val=$&half fall=18
meas tran tp18 trig v(start) val=$&half fall=19 targ v(pon) val=$&half fall=19
meas tran tp19 trig v(start) val=$&half fall=20 targ v(pon) val=$&half fall=20
meas tran tp20 trig v(start) val=$&half fall=21 targ v(pon) val=$&half fall=21
meas tran tp21 trig v(start) val=$&half fall=22 targ v(pon) val=$&half fall=22
meas tran tp22 trig v(start) val=$&half fall=23 targ v(pon) val=$&half fall=23
meas tran tp23 trig v(start) val=$&half fall=24 targ v(pon) val=$&half fall=24
meas tran tp24 trig v(start) val=$&half fall=25 targ v(pon) val=$&half fall=25
meas tran tp25 trig v(start) val=$&half fall=26 targ v(pon) val=$&half fall=26
meas tran tp26 trig v(start) val=$&half fall=27 targ v(pon) val=$&half fall=27
meas tran tp27 trig v(start) val=$&half fall=28 targ v(pon) val=$&half fall=28
meas tran tp28 trig v(start) val=$&half fall=29 targ v(pon) val=$&half fall=29
meas tran tp29 trig v(start) val=$&half fall=30 targ v(pon) val=$&half fall=30
meas tran tp30 trig v(start) val=$&half fall=31 targ v(pon) val=$&half fall=31
meas tran tp31 trig v(start) val=$&half fall=32 targ v(pon) val=$&half fall=32

* PON before the first START, while START is high or rising, and its
* number of pulses
meas tran pon_early max v(pon) from=0 to=$&t0
let phase = time - t0 - slot*floor((time - t0)/slot)
let held  = (time gt t0 - 20n)*((phase lt width - 10n) + (phase gt slot - 20n))
let pon_held = vecmax(v(pon)*held)
let above = v(pon) gt half
let points = length(above)
let pon_pulses = mean(pos(above[1,points-1] - above[0,points-2]))*(points - 1)

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let taup_ns_code0  = tp0*1e9
let taup_ns_code1  = tp1*1e9
let taup_ns_code2  = tp2*1e9
let taup_ns_code3  = tp3*1e9
let taup_ns_code4  = tp4*1e9
let taup_ns_code5  = tp5*1e9
let taup_ns_code6  = tp6*1e9
let taup_ns_code7  = tp7*1e9
let taup_ns_code8  = tp8*1e9
let taup_ns_code9  = tp9*1e9
let taup_ns_code10 = tp10*1e9
let taup_ns_code11 = tp11*1e9
let taup_ns_code12 = tp12*1e9
let taup_ns_code13 = tp13*1e9
let taup_ns_code14 = tp14*1e9
let taup_ns_code15 = tp15*1e9
let taup_ns_code16 = tp16*1e9
let taup_ns_code17 = tp17*1e9
let taup_ns_code18 = tp18*1e9
let taup_ns_code19 = tp19*1e9
let taup_ns_code20 = tp20*1e9
let taup_ns_code21 = tp21*1e9
let taup_ns_code22 = tp22*1e9
let taup_ns_code23 = tp23*1e9
let taup_ns_code24 = tp24*1e9
let taup_ns_code25 = tp25*1e9
let taup_ns_code26 = tp26*1e9
let taup_ns_code27 = tp27*1e9
let taup_ns_code28 = tp28*1e9
let taup_ns_code29 = tp29*1e9
let taup_ns_code30 = tp30*1e9
let taup_ns_code31 = tp31*1e9
print taup_ns_code0  taup_ns_code1  taup_ns_code2  taup_ns_code3
print taup_ns_code4  taup_ns_code5  taup_ns_code6  taup_ns_code7
print taup_ns_code8  taup_ns_code9  taup_ns_code10 taup_ns_code11
print taup_ns_code12 taup_ns_code13 taup_ns_code14 taup_ns_code15
print taup_ns_code16 taup_ns_code17 taup_ns_code18 taup_ns_code19
print taup_ns_code20 taup_ns_code21 taup_ns_code22 taup_ns_code23
print taup_ns_code24 taup_ns_code25 taup_ns_code26 taup_ns_code27
print taup_ns_code28 taup_ns_code29 taup_ns_code30 taup_ns_code31

* Fine segment, codes 5 to 28, judged against its own mean step
compose fine values tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14
+ tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28
let count  = length(fine)
let steps  = fine[1,count-1] - fine[0,count-2]
let lsb    = (fine[count-1] - fine[0])/(count - 1)
let lsb_ns = lsb*1e9
let worst_step_lsb = vecmax(abs(steps - lsb))/lsb
print lsb_ns worst_step_lsb

* Ratios to tauN
let tn               = $taun
let taun_ns          = tn*1e9
let ratio_code0      = tp0/tn
let ratio_code1      = tp1/tn
let ratio_code2      = tp2/tn
let ratio_code3      = tp3/tn
let ratio_code4      = tp4/tn
let ratio_fine_first = tp5/tn
let ratio_code16     = tp16/tn
let ratio_fine_last  = tp28/tn
let ratio_code31     = tp31/tn
let ratio_lsb        = lsb/tn
print taun_ns ratio_code0 ratio_code1 ratio_code2 ratio_code3 ratio_code4
print ratio_fine_first ratio_code16 ratio_fine_last ratio_code31 ratio_lsb

* PON must stay low until the first START falls and while START is high,
* and must rise once a slot
let pon_early_mv = pon_early*1e3
let pon_held_mv  = pon_held*1e3
print pon_early_mv pon_held_mv pon_pulses
.endc

.end
