* oneshot bench
* ---------------------------------------------------------------------------
* oneshot.sp   tauN of the one-shot at every trim code
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
vdd     rail    0       pwl(0 0 10u {vdd})
xbias   pb rdy rail 0                   bias

* ---------------------------------------------------------------------------
* Stimulus through 1 kOhm
* ---------------------------------------------------------------------------
* 20 kHz clock with 10 ns edges, rising at 25 us and every 50 us after.
* The trim code steps 5 us after each falling edge, one code a period, and
* EN is low for the ninth rising edge.
vclk    clk_s   0       pulse(0 {vdd} 25u 10n 10n 24.99u 50u)
rclk    clk_s   clk     1k
vtrim0  trim0_s 0 pwl(0 0 55u 0 55.01u {vdd} 105u {vdd} 105.01u 0 155u 0 155.01u {vdd} 205u {vdd} 205.01u 0 255u 0 255.01u {vdd} 305u {vdd} 305.01u 0 355u 0 355.01u {vdd})
rtrim0  trim0_s trim0 1k
vtrim1  trim1_s 0 pwl(0 0 105u 0 105.01u {vdd} 205u {vdd} 205.01u 0 305u 0 305.01u {vdd})
rtrim1  trim1_s trim1 1k
vtrim2  trim2_s 0 pwl(0 0 205u 0 205.01u {vdd})
rtrim2  trim2_s trim2 1k
ven     en_s    0       pwl(0 0 1u {vdd} 405u {vdd} 405.01u 0)
ren     en_s    en      1k
vrst    rst_s   0       pwl(0 0 1u {vdd})
rrst    rst_s   rst_n   1k
vlow    low     0       0
rrdy    low     rdy_low 1k

* ---------------------------------------------------------------------------
* One-shot under test, and a copy whose RDY is held low
* ---------------------------------------------------------------------------
* NON drives the dead-time gate and the ladder START, about 20 fF.
xdut    clk en rst_n trim0 trim1 trim2 pb rdy non rail 0            oneshot_n
cnon    non     0       20f
xoff    clk en rst_n trim0 trim1 trim2 pb rdy_low non_off rail 0    oneshot_n
coff    non_off 0       20f

* Nets of a few femtofarads hold about a femtocoulomb, so the charge
* tolerance is cut from the default 10 fC to 1 fC. At the default, latches
* were seen to flip between time points.
.option chgtol=1e-15

.tran 10n 450u 0 20n

.control
set num_threads=1
save v(non) v(non_off) v(rail) v(clk)
run

meas tran vrail find v(rail) at=20u
let half = vrail/2
meas tran tn0 trig v(non) val=$&half rise=1 targ v(non) val=$&half fall=1
meas tran tn1 trig v(non) val=$&half rise=2 targ v(non) val=$&half fall=2
meas tran tn2 trig v(non) val=$&half rise=3 targ v(non) val=$&half fall=3
meas tran tn3 trig v(non) val=$&half rise=4 targ v(non) val=$&half fall=4
meas tran tn4 trig v(non) val=$&half rise=5 targ v(non) val=$&half fall=5
meas tran tn5 trig v(non) val=$&half rise=6 targ v(non) val=$&half fall=6
meas tran tn6 trig v(non) val=$&half rise=7 targ v(non) val=$&half fall=7
meas tran tn7 trig v(non) val=$&half rise=8 targ v(non) val=$&half fall=8
meas tran peak_en  max v(non)     from=410u to=450u
meas tran peak_rdy max v(non_off) from=20u  to=450u

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let taun_ns_trim0 = tn0*1e9
print taun_ns_trim0
let taun_ns_trim1 = tn1*1e9
print taun_ns_trim1
let taun_ns_trim2 = tn2*1e9
print taun_ns_trim2
let taun_ns_trim3 = tn3*1e9
print taun_ns_trim3
let taun_ns_trim4 = tn4*1e9
print taun_ns_trim4
let taun_ns_trim5 = tn5*1e9
print taun_ns_trim5
let taun_ns_trim6 = tn6*1e9
print taun_ns_trim6
let taun_ns_trim7 = tn7*1e9
print taun_ns_trim7
let non_en_low_mv  = peak_en*1e3
let non_rdy_low_mv = peak_rdy*1e3
print non_en_low_mv non_rdy_low_mv
.endc

.end
