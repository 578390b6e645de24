* comparator bench
* ---------------------------------------------------------------------------
* comparator.sp   offset, delay and supply charge of the comparator
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Stimulus buffers and loads
* ---------------------------------------------------------------------------

.subckt bench_buffer in out vdd vss
XN1 mid in  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP1 mid in  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends

* input stage of the logic's sg13g2_buf_1
.subckt logic_input in vdd vss
XN1 out in vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP1 out in vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* the comparator has its own source so its charge can be read alone
Vdut   vddc   0 {vdd}
Vbench vbench 0 {vdd}
Vss    vss    0 0

* ---------------------------------------------------------------------------
* Inputs through 1 kOhm
* ---------------------------------------------------------------------------

* idle to 200 ns, then 20 ns slots at +30 mV, -30 mV and exactly equal,
* then a ramp from -40 mV to +40 mV over 100 slots (0.8 mV a decision)
Vinp inp_source 0 pwl(
+ 0     {vdd+30m} 219n  {vdd+30m} 220n {vdd-30m} 239n {vdd-30m}
+ 240n  {vdd}     259n  {vdd}     260n {vdd-40m}
+ 2260n {vdd+40m} 2280n {vdd+40m})
Vinn inn_source 0 {vdd}
Rinp inp_source inp 1k
Rinn inn_source inn 1k

* ---------------------------------------------------------------------------
* Strobe and reset with real edges
* ---------------------------------------------------------------------------

Vstrobe strobe_source 0 pulse(0 {vdd} 208n 1n 1n 5n 20n)
Vreset  reset_source  0 pulse(0 {vdd} 201n 1n 1n 1n 20n)
Xstrobe strobe_source strobe vbench vss bench_buffer
Xreset  reset_source  reset  vbench vss bench_buffer

* ---------------------------------------------------------------------------
* Device under test and its loads
* ---------------------------------------------------------------------------

Xdut inp inn strobe reset early done vddc vss comparator

Xload_early early vbench vss logic_input
Xload_done  done  vbench vss logic_input
* estimated wire load to the logic
Cwire_early early 0 8f
Cwire_done  done  0 8f

.tran 10p 2280n 0 200p

.control
set num_threads=1
save v(vddc) v(inp_source) v(inn_source) v(strobe) v(early) v(done) v(xdut.late)
+ i(Vdut)
run
let half = v(vddc)[0] / 2

* sign and delay at 30 mV overdrive. DONE can start high from the
* operating point, so its rises are counted from just before the first
* strobe.
meas tran t_strobe_pos when v(strobe)=half rise=1
meas tran t_done_pos   when v(done)=half   rise=1 td=200n
meas tran t_strobe_neg when v(strobe)=half rise=2
meas tran t_done_neg   when v(done)=half   rise=2 td=200n
meas tran early_pos find v(early) at=219n
meas tran early_neg find v(early) at=239n
let delay_30mv_ns = max(t_done_pos - t_strobe_pos, t_done_neg - t_strobe_neg) * 1e9
let sign_pos = early_pos gt half
let sign_neg = early_neg gt half

* no decision at exactly equal inputs
meas tran done_peak_equal max v(done) from=244n to=260n
let done_equal = done_peak_equal gt half

* offset from the slow ramp, taken at the middle of the band in which no
* decision resolves before the deadline
meas tran t_first_early when v(early)=half rise=1 td=261n
meas tran t_last_late   when v(xdut.late)=half rise=last
meas tran vin_early find v(inp_source) at=t_first_early
meas tran vin_late  find v(inp_source) at=t_last_late
meas tran vin_ref   find v(inn_source) at=t_first_early
let offset_mv = ((vin_early + vin_late) / 2 - vin_ref) * 1e3
let dead_band_mv = (vin_early - vin_late) * 1e3

* The delay is taken 10 mV either side of this sample's own trip point,
* in the ramp slots whose strobe first sees that overdrive, so a mismatch
* sample never measures a decision inside its dead band.
let slot_pos = ceil(((offset_mv + 50) / 80 * 2000n - 8.5n) / 20n)
let slot_neg = floor(((offset_mv + 30) / 80 * 2000n - 8.5n) / 20n)
let from_pos = 260n + 20n * slot_pos
let from_neg = 260n + 20n * slot_neg
meas tran t_strobe_10p when v(strobe)=half rise=1 td=$&from_pos
meas tran t_done_10p   when v(done)=half   rise=1 td=$&from_pos
meas tran t_strobe_10n when v(strobe)=half rise=1 td=$&from_neg
meas tran t_done_10n   when v(done)=half   rise=1 td=$&from_neg
let delay_pos_ns = (t_done_10p - t_strobe_10p) * 1e9
let delay_neg_ns = (t_done_10n - t_strobe_10n) * 1e9
let delay_ns = max(delay_pos_ns, delay_neg_ns)

* supply charge of one whole cycle (reset, decision, precharge)
meas tran q_cycle integ i(Vdut) from=220n to=240n
let charge_fc = -q_cycle * 1e15

* leakage before the first strobe
meas tran i_idle avg i(Vdut) from=100n to=200n
let leakage_na = -i_idle * 1e9

* average supply current at a 20 kHz strobe
let supply_na = leakage_na + charge_fc * 1e-15 * 20e3 * 1e9

print delay_ns delay_pos_ns delay_neg_ns delay_30mv_ns sign_pos sign_neg
print done_equal offset_mv dead_band_mv charge_fc leakage_na supply_na
.endc

.end
