* powerup bench
* ---------------------------------------------------------------------------
* powerup.sp   first nFET pulse after a rail ramp from a busy one-shot
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Rail, ramped from half its value
* ---------------------------------------------------------------------------
* The ramp starts at half the rail because a latch state forced at 0 V
* would mean nothing, and the logic already holds its state at half the rail.
vdd     rail    0       pwl(0 {vdd/2} 10u {vdd})
xbias   ib1 ib2 rdy rail 0              bias

* ---------------------------------------------------------------------------
* Clock, 20 kHz, high at the start, buffered on the ramped rail
* ---------------------------------------------------------------------------
vclk    clk_s   0       pulse({vdd} 0 25u 10n 10n 24.99u 50u)
rclk    clk_s   clk_in  1k
xbufp1  clk_b clk_in rail rail          sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xbufn1  clk_b clk_in 0 0                sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xbufp2  clk clk_b rail rail             sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xbufn2  clk clk_b 0 0                   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
ren     rail    en      1k
rrst    rail    rst_n   1k
rtrim0  trim0   0       1k
rtrim1  trim1   0       1k
rtrim2  rail    trim2   1k

* ---------------------------------------------------------------------------
* One-shot, forced busy
* ---------------------------------------------------------------------------
* The done latch starts set, so the one-shot waits for a falling clock
* edge, with the clock high and the ramp empty. The reference starts off.
xdut    clk en rst_n trim0 trim1 trim2 ib1 rdy non rail 0   oneshot_n
cnon    non     0       20f

* ---------------------------------------------------------------------------
* Ladder on NON at code 16, loaded by the dead-time gate (estimated 10 fF)
* ---------------------------------------------------------------------------
rcode0  code0   0       1k
rcode1  code1   0       1k
rcode2  code2   0       1k
rcode3  code3   0       1k
rcode4  rail    code4   1k
xladder non code0 code1 code2 code3 code4 ib2 rdy pon rail 0   ladder_p
cpon    pon     0       10f

.ic v(xdut.done)={vdd} v(xdut.doneb)=0 v(xdut.t)=0
+   v(xbias.s)=0 v(xbias.x)=0 v(xbias.vr)=0 v(xbias.y)={vdd/2}

* Nets of a few femtofarads hold about a femtocoulomb, so the charge
* tolerance is cut from the default 10 fC to 1 fC. At the default, latches
* were seen to flip between time points.
.option chgtol=1e-15

.tran 10n 120u 0 20n

.control
set num_threads=1
save v(non) v(rail) v(rdy) v(pon)
run

meas tran vrail find v(rail) at=100u
let half = vrail/2
meas tran rise1 when v(non)=$&half rise=1
meas tran fall1 when v(non)=$&half fall=1
meas tran rdyup when v(rdy)=$&half rise=1
meas tran ponearly max v(pon) from=0 to=$&rdyup
meas tran ponrise  when v(pon)=$&half rise=1
meas tran ponfall  when v(pon)=$&half fall=1

let first_pulse_periods = rise1/50e-6
let first_pulse_ns      = (fall1 - rise1)*1e9
let rdy_us              = rdyup*1e6
let pon_before_rdy_mv   = ponearly*1e3
let first_pon_ns        = (ponfall - ponrise)*1e9
let pon_after_non_ns    = (ponrise - fall1)*1e9
print first_pulse_periods first_pulse_ns rdy_us pon_before_rdy_mv first_pon_ns pon_after_non_ns
.endc

.end
