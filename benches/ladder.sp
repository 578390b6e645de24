* ladder bench
* ---------------------------------------------------------------------------
* ladder.sp   tauP of the pFET ladder at all 32 codes
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
vdd     rail    0       pwl(0 0 10u {vdd})
xbias   ib1 ib2 rdy rail 0              bias
xload   ib1 ib1 rail rail               sg13_lv_pmos w=0.3u l=4u ng=1 m=1

* ---------------------------------------------------------------------------
* Stimulus through 1 kOhm, 2 ns edges
* ---------------------------------------------------------------------------
* START is high for 1 us at the start of every 5 us slot, and the code
* steps once a slot while START holds the chain in reset. The slot lets
* IBIAS settle between runs, as the 50 us clock period does, because
* runs 0.6 us apart were seen to lengthen every step by about 15 percent.
vstart  start_s 0 pulse(0 {vdd} 25u 2n 2n 998n 5u)
rstart  start_s start 1k
vcode0  code0_s 0 pwl(0 0 30.050u 0 30.052u {vdd} 35.050u {vdd} 35.052u 0 40.050u 0 40.052u {vdd} 45.050u {vdd} 45.052u 0 50.050u 0 50.052u {vdd} 55.050u {vdd} 55.052u 0 60.050u 0 60.052u {vdd} 65.050u {vdd} 65.052u 0 70.050u 0 70.052u {vdd} 75.050u {vdd} 75.052u 0 80.050u 0 80.052u {vdd} 85.050u {vdd} 85.052u 0 90.050u 0 90.052u {vdd} 95.050u {vdd} 95.052u 0 100.050u 0 100.052u {vdd} 105.050u {vdd} 105.052u 0 110.050u 0 110.052u {vdd} 115.050u {vdd} 115.052u 0 120.050u 0 120.052u {vdd} 125.050u {vdd} 125.052u 0 130.050u 0 130.052u {vdd} 135.050u {vdd} 135.052u 0 140.050u 0 140.052u {vdd} 145.050u {vdd} 145.052u 0 150.050u 0 150.052u {vdd} 155.050u {vdd} 155.052u 0 160.050u 0 160.052u {vdd} 165.050u {vdd} 165.052u 0 170.050u 0 170.052u {vdd} 175.050u {vdd} 175.052u 0 180.050u 0 180.052u {vdd})
rcode0  code0_s code0 1k
vcode1  code1_s 0 pwl(0 0 35.050u 0 35.052u {vdd} 45.050u {vdd} 45.052u 0 55.050u 0 55.052u {vdd} 65.050u {vdd} 65.052u 0 75.050u 0 75.052u {vdd} 85.050u {vdd} 85.052u 0 95.050u 0 95.052u {vdd} 105.050u {vdd} 105.052u 0 115.050u 0 115.052u {vdd} 125.050u {vdd} 125.052u 0 135.050u 0 135.052u {vdd} 145.050u {vdd} 145.052u 0 155.050u 0 155.052u {vdd} 165.050u {vdd} 165.052u 0 175.050u 0 175.052u {vdd})
rcode1  code1_s code1 1k
vcode2  code2_s 0 pwl(0 0 45.050u 0 45.052u {vdd} 65.050u {vdd} 65.052u 0 85.050u 0 85.052u {vdd} 105.050u {vdd} 105.052u 0 125.050u 0 125.052u {vdd} 145.050u {vdd} 145.052u 0 165.050u 0 165.052u {vdd})
rcode2  code2_s code2 1k
vcode3  code3_s 0 pwl(0 0 65.050u 0 65.052u {vdd} 105.050u {vdd} 105.052u 0 145.050u 0 145.052u {vdd})
rcode3  code3_s code3 1k
vcode4  code4_s 0 pwl(0 0 105.050u 0 105.052u {vdd})
rcode4  code4_s code4 1k

* ---------------------------------------------------------------------------
* Ladder, loaded by the dead-time gate (estimated 10 fF)
* ---------------------------------------------------------------------------
xdut    start code0 code1 code2 code3 code4 ib2 rdy pon rail 0  ladder_p
cpon    pon     0       10f

* Nets of a few femtofarads hold about a femtocoulomb, so the charge
* tolerance is cut from the default 10 fC to 1 fC. At the default, latches
* were seen to flip between time points.
.option chgtol=1e-15

.tran 0.1n 185.1u 0 20n

.control
set num_threads=1
save v(start) v(pon) v(rail)
run

meas tran vrail find v(rail) at=24u
let half = vrail/2
meas tran tp0 trig v(start) val=$&half fall=1 targ v(pon) val=$&half fall=1
meas tran tp1 trig v(start) val=$&half fall=2 targ v(pon) val=$&half fall=2
meas tran tp2 trig v(start) val=$&half fall=3 targ v(pon) val=$&half fall=3
meas tran tp3 trig v(start) val=$&half fall=4 targ v(pon) val=$&half fall=4
meas tran tp4 trig v(start) val=$&half fall=5 targ v(pon) val=$&half fall=5
meas tran tp5 trig v(start) val=$&half fall=6 targ v(pon) val=$&half fall=6
meas tran tp6 trig v(start) val=$&half fall=7 targ v(pon) val=$&half fall=7
meas tran tp7 trig v(start) val=$&half fall=8 targ v(pon) val=$&half fall=8
meas tran tp8 trig v(start) val=$&half fall=9 targ v(pon) val=$&half fall=9
meas tran tp9 trig v(start) val=$&half fall=10 targ v(pon) val=$&half fall=10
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

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let taup_ns_code0 = tp0*1e9
print taup_ns_code0
let taup_ns_code1 = tp1*1e9
print taup_ns_code1
let taup_ns_code2 = tp2*1e9
print taup_ns_code2
let taup_ns_code3 = tp3*1e9
print taup_ns_code3
let taup_ns_code4 = tp4*1e9
print taup_ns_code4
let taup_ns_code5 = tp5*1e9
print taup_ns_code5
let taup_ns_code6 = tp6*1e9
print taup_ns_code6
let taup_ns_code7 = tp7*1e9
print taup_ns_code7
let taup_ns_code8 = tp8*1e9
print taup_ns_code8
let taup_ns_code9 = tp9*1e9
print taup_ns_code9
let taup_ns_code10 = tp10*1e9
print taup_ns_code10
let taup_ns_code11 = tp11*1e9
print taup_ns_code11
let taup_ns_code12 = tp12*1e9
print taup_ns_code12
let taup_ns_code13 = tp13*1e9
print taup_ns_code13
let taup_ns_code14 = tp14*1e9
print taup_ns_code14
let taup_ns_code15 = tp15*1e9
print taup_ns_code15
let taup_ns_code16 = tp16*1e9
print taup_ns_code16
let taup_ns_code17 = tp17*1e9
print taup_ns_code17
let taup_ns_code18 = tp18*1e9
print taup_ns_code18
let taup_ns_code19 = tp19*1e9
print taup_ns_code19
let taup_ns_code20 = tp20*1e9
print taup_ns_code20
let taup_ns_code21 = tp21*1e9
print taup_ns_code21
let taup_ns_code22 = tp22*1e9
print taup_ns_code22
let taup_ns_code23 = tp23*1e9
print taup_ns_code23
let taup_ns_code24 = tp24*1e9
print taup_ns_code24
let taup_ns_code25 = tp25*1e9
print taup_ns_code25
let taup_ns_code26 = tp26*1e9
print taup_ns_code26
let taup_ns_code27 = tp27*1e9
print taup_ns_code27
let taup_ns_code28 = tp28*1e9
print taup_ns_code28
let taup_ns_code29 = tp29*1e9
print taup_ns_code29
let taup_ns_code30 = tp30*1e9
print taup_ns_code30
let taup_ns_code31 = tp31*1e9
print taup_ns_code31

* Fine segment, codes 2 to 28, judged against its own mean step
compose fine values tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28
let count  = length(fine)
let steps  = fine[1,count-1] - fine[0,count-2]
let lsb    = (fine[count-1] - fine[0])/(count - 1)
let lsb_ns = lsb*1e9
let worst_step_lsb = vecmax(abs(steps - lsb))/lsb
print lsb_ns worst_step_lsb
.endc

.end
