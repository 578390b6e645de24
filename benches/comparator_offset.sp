* comparator offset bench
* ---------------------------------------------------------------------------
* comparator_offset.sp   input-referred offset of the comparator at the rail
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Stimulus buffer and loads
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
* Supplies and inputs
* ---------------------------------------------------------------------------

Vdut   vddc   0 {vdd}
Vbench vbench 0 {vdd}
Vss    vss    0 0

* The control section moves INP about INN, which stays at the rail.
Vinp inp_source 0 {vdd}
Vinn inn_source 0 {vdd}
Rinp inp_source inp 1k
Rinn inn_source inn 1k

* ---------------------------------------------------------------------------
* One reset and one strobe a run
* ---------------------------------------------------------------------------

Vstrobe strobe_source 0 pulse(0 {vdd} 8n 1n 1n 10n 100n)
Vreset  reset_source  0 pulse(0 {vdd} 1n 1n 1n 1n 100n)
Xstrobe strobe_source strobe vbench vss bench_buffer
Xreset  reset_source  reset  vbench vss bench_buffer

* ---------------------------------------------------------------------------
* Device under test and its loads
* ---------------------------------------------------------------------------

Xdut inp inn strobe reset early done vddc vss comparator

Xload_early early vbench vss logic_input
Xload_done  done  vbench vss logic_input
Cwire_early early 0 8f
Cwire_done  done  0 8f

.control
set num_threads=1

* Binary search on INP - INN over +-40 mV, one reset and strobe a run. The
* latch is read 9.5 ns after the strobe, where it has always resolved, so
* a decision inside the dead band, which gives no DONE, still counts.
let rail = 0
let low = -40m
let high = 40m
let middle = 0
let step = 0
while step < 12
  tran 20p 18n 0 100p
  if step eq 0
    let rail = v(vbench)[0]
  end
  meas tran oa_end find v(xdut.oa) at=17.5n > /dev/null
  meas tran ob_end find v(xdut.ob) at=17.5n > /dev/null
  if oa_end lt ob_end
    let high = middle
  else
    let low = middle
  end
  let middle = (low + high) / 2
  let level = rail + middle
  alter vinp dc = $&level
  let step = step + 1
end
let offset_mv = 1e3 * middle
print offset_mv
.endc

.end
