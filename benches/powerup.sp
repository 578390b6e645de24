* powerup bench
* ---------------------------------------------------------------------------
* powerup.sp   ready gating and first nFET pulse after power-up
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Rail, held low and then ramped
* ---------------------------------------------------------------------------
* The rail rests at 0.25 V, where the logic holds and switches but the bias
* start-up cannot finish, so a rising clock edge finds RDY low. From half the
* rail RDY rose within 2 us, and the operating point there did not converge,
* so the transient fallback dropped the .ic. The ramp runs while the clock is
* low, and the first pulse fires on a flat rail.
vdd     rail    0       pwl(0 0.25 55u 0.25 65u {vdd})
xbias   pb rdy rail 0                  bias

* ---------------------------------------------------------------------------
* Clock, 20 kHz, high at the start, buffered on the ramped rail
* ---------------------------------------------------------------------------
vclk    clk_s   0       pulse({vdd} 0 5u 10n 10n 24.99u 50u)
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
* The ramp starts full, as after a pulse, so the one-shot must see the clock
* low before it can fire again. The reference starts off.
xdut    clk en rst_n trim0 trim1 trim2 pb rdy non rail 0    oneshot_n
cnon    non     0       20f

* ---------------------------------------------------------------------------
* Ladder on NON at code 16, loaded by the dead-time gate (estimated 10 fF)
* ---------------------------------------------------------------------------
rcode0  code0   0       1k
rcode1  code1   0       1k
rcode2  code2   0       1k
rcode3  code3   0       1k
rcode4  rail    code4   1k
xladder non code0 code1 code2 code3 code4 trim0 trim1 trim2 pb rdy pon rail 0    ladder_p
cpon    pon     0       10f

.ic v(xdut.t)=0.25
+   v(xbias.s)=0 v(xbias.x)=0 v(xbias.vr)=0 v(xbias.y)=0.25

* Nets of a few femtofarads hold about a femtocoulomb, so the charge
* tolerance is cut from the default 10 fC to 1 fC. At the default, latches
* were seen to flip between time points.
.option chgtol=1e-15

* At a 50 or 100 ns maximum step the ladder's arming latch flipped inside one
* step, at the ramp or at a clock edge, and stray PON pulses appeared that 20
* and 10 ns steps do not show.
.tran 10n 83u 0 20n

.control
set num_threads=1
save v(rail) v(rdy) v(non) v(pon) v(clk)
run

* Levels against the rail of the moment
let rdy_over = v(rdy) - 0.5*v(rail)
let non_over = v(non) - 0.5*v(rail)
let pon_over = v(pon) - 0.5*v(rail)
let clk_over = v(clk) - 0.5*v(rail)

meas tran rdyup    when rdy_over=0 rise=1
meas tran nonrise  when non_over=0 rise=1
meas tran nonfall  when non_over=0 fall=1
meas tran nonearly max v(non) from=0 to=$&rdyup
meas tran ponearly max v(pon) from=0 to=$&rdyup
meas tran ponstray max v(pon) from=$&rdyup to=$&nonrise
* PON can cross half the rail a few picoseconds before NON does at the
* fast corners, so its pulse is sought from the start of the nFET pulse.
meas tran ponrise  when pon_over=0 rise=1 from=$&nonrise
meas tran ponfall  when pon_over=0 fall=1 from=$&nonrise

* Rising clock edges that find RDY low
let points = length(clk_over)
let high   = clk_over gt 0
let rising = high[1,points-1] gt high[0,points-2]
let early  = time[1,points-1] lt rdyup
let clock_rises_before_rdy = mean(rising*early)*(points - 1)

* Time that PON spends high between RDY and the first pulse
let step     = time[1,points-1] - time[0,points-2]
let window   = (time[1,points-1] gt rdyup)*(time[1,points-1] lt nonrise)
let stray    = (pon_over[1,points-1] gt 0)*window
let pon_stray_ns = mean(step*stray)*(points - 1)*1e9

let rdy_us               = rdyup*1e6
let non_before_rdy_v     = nonearly
let pon_before_rdy_v     = ponearly
let pon_before_pulse_v   = ponstray
let first_pulse_periods  = (nonrise - rdyup)/50e-6
let first_pulse_ns       = (nonfall - nonrise)*1e9
let first_pon_ns         = (ponfall - ponrise)*1e9
let pon_after_non_ns     = (ponrise - nonfall)*1e9
print rdy_us clock_rises_before_rdy non_before_rdy_v pon_before_rdy_v
print pon_before_pulse_v pon_stray_ns
print first_pulse_periods first_pulse_ns
print first_pon_ns pon_after_non_ns
.endc

.end
