* commutation bench
* ---------------------------------------------------------------------------
* commutation.sp   zero-current decisions of the top at fixed codes
* ---------------------------------------------------------------------------

.include $ROOT/spice/kaiboost.spice

.param first  = 1u
.param period = 50u
.param edge   = 10n

.csparam first  = {first}
.csparam period = {period}
.csparam rail   = {vdd}

* ---------------------------------------------------------------------------
* Generator, inductor and pads
* ---------------------------------------------------------------------------

Vgen    gen_oc 0     0.2
Rgen    gen_oc gen_r 500
Vsource gen_r  gen   0
Cres    gen    res_e 1u
Rres    res_e  0     10m

Vind    gen    ind_a 0
Lind    ind_a  ind_b 10u
Rind    ind_b  lx_b  0.3
Cwind   gen    wind  2p
Rwind   wind   lx_b  10
Rcore   gen    lx_b  20k

Llx     lx_b   lx_p  1n
Rlx     lx_p   lx    50m
Clx     lx     esd   1.5p
Resd    esd    vss   3
Lvout   store  vo_p  1n
Rvout   vo_p   vout  50m
Lvddc   store  vc_p  1n
Rvddc   vc_p   vddc  50m
Lvss    0      vs_p  1n
Rvss    vs_p   vss   50m

* ---------------------------------------------------------------------------
* Storage and sensor load
* ---------------------------------------------------------------------------

* The load takes 14 uW, a little less than the converter stores at 200 mV.
Cstore  store  sto_e 1u
Rstore  sto_e  0     10m
Rload   store  0     {vdd * vdd / 14u}

* ---------------------------------------------------------------------------
* Clock, enable, reset and trim
* ---------------------------------------------------------------------------

Vclk    clk_s  0     PULSE(0 {vdd} {first} {edge} {edge} {period / 2 - edge} {period})
Rclk    clk_s  clk   1k
Ven     en_s   0     {vdd}
Ren     en_s   en    1k
Vrst    rst_s  0     PWL(0 {vdd} 0.2u {vdd} {0.2u + edge} 0 0.5u 0 {0.5u + edge} {vdd})
Rrst    rst_s  rst_n 1k

* middle trim code, 4
Vlow    low    0     0
Vhigh   high   0     {vdd}
Xtrim0  trim0  low   vddc vss sg13g2_buf_1
Xtrim1  trim1  low   vddc vss sg13g2_buf_1
Xtrim2  trim2  high  vddc vss sg13g2_buf_1

* ---------------------------------------------------------------------------
* Code, one value a cycle
* ---------------------------------------------------------------------------

* The control section writes these waveforms from its list of codes.
Vcode0  code0_s 0    PWL(0 0 1 0)
Vcode1  code1_s 0    PWL(0 0 1 0)
Vcode2  code2_s 0    PWL(0 0 1 0)
Vcode3  code3_s 0    PWL(0 0 1 0)
Vcode4  code4_s 0    PWL(0 0 1 0)
Xcode0  code0  code0_s vddc vss sg13g2_buf_1
Xcode1  code1  code1_s vddc vss sg13g2_buf_1
Xcode2  code2  code2_s vddc vss sg13g2_buf_1
Xcode3  code3  code3_s vddc vss sg13g2_buf_1
Xcode4  code4  code4_s vddc vss sg13g2_buf_1

* ---------------------------------------------------------------------------
* Converter and the logic's input load
* ---------------------------------------------------------------------------

XDUT lx vout vddc vss clk en rst_n trim0 trim1 trim2
+ code0 code1 code2 code3 code4 early done kaiboost

Xload_early early_b early vddc vss sg13g2_buf_1
Xload_done  done_b  done  vddc vss sg13g2_buf_1

* ---------------------------------------------------------------------------
* Time grid
* ---------------------------------------------------------------------------

* Breakpoints every 10 ns while the converter switches, written by the
* control section. Without them the step grows past 100 ns on the one-shot's
* ramp and ngspice stops with 'timestep too small' when the trip inverter
* switches.
Vgrid   grid   0     PWL(0 0 1 0)
Rgrid   grid   0     1G

.ic v(store)={vdd} v(gen)=0.1 v(res_e)=0 v(sto_e)=0
.option chgtol=1e-15

.control
set num_threads=1

* codes in the order run, one a cycle, at least two
compose codes values 6 10 14 17 20 26

let cycles = length(codes)
let sample = period / 2 - 20n
let stop = first + (cycles - 1) * period + period / 2 - 10n
let half = rail / 2

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* Code bits are low through the operating point and take the first code at
* 100 ns. At some other codes the operating point failed to converge, and
* ngspice went on from a transient start with the rail near 0.25 V.
* After that each code holds from one falling clock edge to the next.
let span = 4 + 4 * cycles
let wave = vector(5 * span)
let weight = 1
let bit = 0
while bit < 5
  let wave[bit * span] = 0
  let wave[bit * span + 1] = 0
  let wave[bit * span + 2] = 100n
  let wave[bit * span + 3] = 0
  let n = 0
  while n < cycles
    let level = rail * (floor(codes[n] / weight) - 2 * floor(codes[n] / (2 * weight)))
    let at = bit * span + 4 + 4 * n
    let wave[at] = first + (n - 0.5) * period + 3n
    let wave[at + 1] = level
    let wave[at + 2] = first + (n + 0.5) * period
    let wave[at + 3] = level
    let n = n + 1
  end
  let wave[bit * span + 4] = 103n
  let weight = 2 * weight
  let bit = bit + 1
end
let wave0 = wave[0, span - 1]
let wave1 = wave[span, 2 * span - 1]
let wave2 = wave[2 * span, 3 * span - 1]
let wave3 = wave[3 * span, 4 * span - 1]
let wave4 = wave[4 * span, 5 * span - 1]
alter @vcode0[pwl] = wave0
alter @vcode1[pwl] = wave1
alter @vcode2[pwl] = wave2
alter @vcode3[pwl] = wave3
alter @vcode4[pwl] = wave4

* grid from 20 ns before each rising edge to 2 us after it, and around
* each falling edge but the last
let active = 203
let falling = 13
let grid = vector(2 * cycles * (active + falling))
let count = 0
let n = 0
while n < cycles
  let k = 0
  while k < active + falling
    let tick = first + n * period - 20n + 10n * k
    if k ge active
      let tick = first + (n + 0.5) * period - 20n + 10n * (k - active)
    end
    if tick lt stop
      let grid[2 * count] = tick
      let grid[2 * count + 1] = 1m * (count - 2 * floor(count / 2))
      let count = count + 1
    end
    let k = k + 1
  end
  let n = n + 1
end
let grid = grid[0, 2 * count - 1]
alter @vgrid[pwl] = grid

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

save v(vddc) v(lx) i(Vind) v(xdut.gp) v(xdut.gn) v(early) v(done)
+ v(code0) v(code1) v(code2) v(code3) v(code4)
tran 1n $&stop 0 1u

* A lost operating point leaves no figure, so the row fails.
let rail_start = v(vddc)[0]
if rail_start lt 0.95 * rail
  echo the operating point was lost: VDDC starts at $&rail_start V
  quit
end

* ---------------------------------------------------------------------------
* Figures of each cycle
* ---------------------------------------------------------------------------

* Every measure is deleted before it is taken again, because a failed
* measure keeps the value of the cycle before. Measures print nothing, so
* that only the figures below read as "name = number".
let both_on = (v(xdut.gn) gt half) * (v(xdut.gp) lt half)
let lx_high = v(lx) gt 1.65
let results = vector(cycles)
let applied = results
let residual = results
let error = results
let early_high = results
let done_high = results
let t_off = 0
let i_off = 0
let i_before = 0
let i_peak = 0
let v_early = 0
let v_done = 0
let overlap = 0
let vddc_before = 0
let vddc_low = 0
let lx_top = 0
let lx_above = 0
let bit_level = 0

let n = 0
while n < cycles
  let start = first + n * period
  let read_at = start + sample
  let before_at = 0
  let after_at = 0

  * code on the pins
  let code = 0
  unlet bit_level
  meas tran bit_level find v(code0) at=$&read_at > /dev/null
  let code = code + 1 * (bit_level gt half)
  unlet bit_level
  meas tran bit_level find v(code1) at=$&read_at > /dev/null
  let code = code + 2 * (bit_level gt half)
  unlet bit_level
  meas tran bit_level find v(code2) at=$&read_at > /dev/null
  let code = code + 4 * (bit_level gt half)
  unlet bit_level
  meas tran bit_level find v(code3) at=$&read_at > /dev/null
  let code = code + 8 * (bit_level gt half)
  unlet bit_level
  meas tran bit_level find v(code4) at=$&read_at > /dev/null
  let code = code + 16 * (bit_level gt half)
  let applied[n] = code

  * current at pFET turn-off, and its slope just before
  unlet t_off
  meas tran t_off when v(xdut.gp)=$&half rise=1 td=$&start > /dev/null
  let before_at = t_off - 20n
  let after_at = t_off + 50n
  unlet i_off
  meas tran i_off find i(Vind) at=$&t_off > /dev/null
  unlet i_before
  meas tran i_before find i(Vind) at=$&before_at > /dev/null
  unlet i_peak
  meas tran i_peak max i(Vind) from=$&start to=$&t_off > /dev/null
  let slope = (i_before - i_off) / 20
  let residual_pct = 100 * i_off / i_peak
  let error_ns = i_off / slope
  let residual[n] = residual_pct
  let error[n] = error_ns

  * decision held for the logic
  unlet v_early
  meas tran v_early find v(early) at=$&read_at > /dev/null
  unlet v_done
  meas tran v_done find v(done) at=$&read_at > /dev/null
  let decision = v_early gt half
  let decided = v_done gt half
  let early_high[n] = decision
  let done_high[n] = decided
  let correct = decided * (decision eq (i_off gt 0))

  * switches, supply and node X
  unlet overlap
  meas tran overlap integ both_on from=$&start to=$&read_at > /dev/null
  unlet vddc_before
  meas tran vddc_before find v(vddc) at=$&before_at > /dev/null
  unlet vddc_low
  meas tran vddc_low min v(vddc) from=$&before_at to=$&after_at > /dev/null
  unlet lx_top
  meas tran lx_top max v(lx) from=$&start to=$&read_at > /dev/null
  unlet lx_above
  meas tran lx_above integ lx_high from=$&start to=$&read_at > /dev/null
  let peak_ma = 1e3 * i_peak
  let overlap_ns = 1e9 * overlap
  let vddc_dip_mv = 1e3 * (vddc_before - vddc_low)
  let lx_max_v = lx_top
  let lx_above_ns = 1e9 * lx_above

  echo peak_ma_$&code = $&peak_ma
  echo residual_pct_$&code = $&residual_pct
  echo error_ns_$&code = $&error_ns
  echo early_$&code = $&decision
  echo done_$&code = $&decided
  echo correct_$&code = $&correct
  echo overlap_ns_$&code = $&overlap_ns
  echo vddc_dip_mv_$&code = $&vddc_dip_mv
  echo lx_max_v_$&code = $&lx_max_v
  echo lx_above_ns_$&code = $&lx_above_ns
  if n eq 0
    let overlap_worst = overlap_ns
    let dip_worst = vddc_dip_mv
    let lx_worst = lx_max_v
    let above_worst = lx_above_ns
  end
  if overlap_ns gt overlap_worst
    let overlap_worst = overlap_ns
  end
  if vddc_dip_mv gt dip_worst
    let dip_worst = vddc_dip_mv
  end
  if lx_max_v gt lx_worst
    let lx_worst = lx_max_v
  end
  if lx_above_ns gt above_worst
    let above_worst = lx_above_ns
  end
  let n = n + 1
end

* ---------------------------------------------------------------------------
* Summary
* ---------------------------------------------------------------------------

* A decision is wrong where the residual exceeds 3 percent of the peak and
* EARLY disagrees with the current's sign, or DONE is low.
let wrong = 0
let late_error = -1e9
let early_error = 1e9
let n = 0
while n < cycles
  let forward = residual[n] gt 0
  let agrees = done_high[n] * (early_high[n] eq forward)
  if abs(residual[n]) gt 3
    let wrong = wrong + 1 - agrees
  end
  if done_high[n] * early_high[n] * (error[n] lt early_error)
    let early_error = error[n]
  end
  if done_high[n] * (1 - early_high[n]) * (error[n] gt late_error)
    let late_error = error[n]
  end
  let n = n + 1
end

* zero current between neighbouring codes of the list
let zero_code = -1
let n = 0
while n < cycles - 1
  if (residual[n] gt 0) * (residual[n + 1] le 0)
    let zero_code = applied[n] + (applied[n + 1] - applied[n]) * residual[n] / (residual[n] - residual[n + 1])
  end
  let n = n + 1
end

echo wrong_decisions = $&wrong
echo overlap_ns = $&overlap_worst
echo vddc_dip_mv = $&dip_worst
echo lx_max_v = $&lx_worst
echo lx_above_ns = $&above_worst
if zero_code ge 0
  echo zero_code = $&zero_code
else
  echo no neighbouring codes of the list bracket zero current
end

* The decision flips between the latest turn-off still read as early and
* the earliest read as late. The boundary is their midpoint, and the span
* between them is its uncertainty.
if (early_error lt 1e8) * (late_error gt -1e8) * (early_error gt late_error)
  let boundary_ns = (early_error + late_error) / 2
  let boundary_span_ns = early_error - late_error
  echo boundary_ns = $&boundary_ns
  echo boundary_span_ns = $&boundary_span_ns
else
  echo no single boundary separates the decisions
end
.endc

.end
