.. ---------------------------------------------------------------------------
.. datasheet.rst   kaiboost datasheet
.. ---------------------------------------------------------------------------

==================
kaiboost datasheet
==================

1. Description
==============

kaiboost is a discontinuous-conduction boost converter that charges a 1 uF
storage capacitor on the 1.08 to 1.32 V rail of a sensor chip from a
thermoelectric generator of 500 ohm and 100 to 400 mV open circuit. 60 mV is
a stretch case, whose net charge is negative at fast_hot. It is built on
IHP SG13G2 in sg13_lv devices. An nFET switch charges the external 10 uH
inductor for a fixed time tauN, and after a fixed dead time a pFET switch
passes the inductor current to the output for a time tauP set by a 5-bit
code. A comparator samples the switch node 2 ns after the pFET opens, and
the calibration logic moves the code one step a cycle until the pFET opens at
zero inductor current within one fine step, where the zero-current point
lies in the fine segment of the code map. The residual row is held at
200 mV. Toward 100 mV and 60 mV the point falls among the coarse codes 0
to 4, and near 400 mV among the coarse codes 29 to 31, so the residual
there is a share of a coarse step. Every block is powered from the storage
rail.

Every figure in this datasheet is run with 1 uF of input reservoir and
10 mOhm of ESR at the generator terminals, which sets the input ripple, the
zero-current code and how the search settles, and with a 20 kHz clock of
50% duty cycle.

2. Pins
=======

The pins of the top subcircuit kaiboost are listed below.

========= ========= ==========================================================
Pin       Direction Function
========= ========= ==========================================================
LX        inout     switch node, to the inductor
VOUT      inout     power output, to the storage capacitor
VDDC      inout     control and gate-drive supply, to the storage capacitor
VSS       inout     ground
CLK       in        20 kHz clock, 50% duty in every figure; a cycle starts
                    at each rising edge. CLK must stay high until the
                    comparator has decided, because the code steps and the
                    one-shot re-arms at the falling edge
EN        in        high enables new cycles
RST_N     in        low resets the one-shot, the ladder arming and the logic
TRIM0..2  in        on-time trim of both ramps, set at test; 4 is the
                    middle code
CODE0..4  in        pFET on-time code from the calibration logic
EARLY     out       comparator decision: the pFET opened while current flowed
DONE      out       the decision has resolved
========= ========= ==========================================================

The calibration logic kaiboost_cal has the ports clk, rst_n, en, cal_en,
early, done, code_in[4:0] and code[4:0]. Reset sets the code to 16. At each
falling clock edge the code moves up when early is high and down otherwise,
if done is high and the cycle fired with en high, and it saturates at 0 and
31. With cal_en low the code follows code_in.

3. Operation
============

3.1 Cycle
---------

The one-shot fires on the rising clock edge if EN, RST_N and the bias-ready
flag are high. Its ramp is a 1.5 pF MIM capacitor charged from the shared
bias line (PB) by about 0.55 uA, 25 times the 22 nA reference, and the
pulse ends when the ramp passes the threshold of its trip inverter, near
half the rail. The charge source is a base of seven fingers and three trim
units of one, two and four fingers, each finger 10% of the current at the
middle code and each unit switched off by its TRIM bit, so tauN runs from
0.75 to 1.41 times its middle value over the eight codes. The ramp stays
full until the clock falls, which empties it and arms the next cycle, so a
cycle cannot fire twice. The ladder starts when NON falls. Its ramp is
charged from PB by a copy of the one-shot's charge source, trim units
included, up to a trip inverter of the same kind, and the code selects the
ramp capacitance from MIM units, so tauP / tauN is a ratio of capacitors at
every trim code and a trim set at test sets both times. Codes 0 to 4 are
coarse steps of 18 to 32% (0.0207, 0.0245, 0.0289, 0.0356 and 0.0453) that
reach below the 100 mV point, codes 5 to 28 step by 0.00219 from 0.0597 to
0.1101, and codes 29 to 31 reach 0.234 (ladder bench, typical). These
ratios are taken to the first pulse of the ladder bench's own one-shot,
1500 ns at typical against 1372 ns in the oneshot bench, and in the
converter the ratios at the fine codes are about 10% higher.

The dead-time block turns the pFET on a fixed delay after the nFET gate is
sensed low, gates each driver by the other switch's sensed gate,
and strobes the comparator 2 ns after the pFET gate rises. The comparator's
input stage is a common-gate pFET pair with its sources on LX and VOUT,
powered only while it is strobed, ahead of a StrongARM latch, because a
StrongARM alone with its inputs at the rail showed 15.8 mV of offset. Its
result is cleared only when the next cycle starts.

3.2 Power-up
------------

Until the bias reference has started, its ready flag holds the one-shot's
ramp empty and PON low, so the pFET cannot be left on while no timing
current flows. The IP has no overvoltage stop of its own: the sensor chip's
storage monitor must drop EN before the rail passes 1.32 V.

3.3 Node X stress
-----------------

When the pFET opens late, or in the dead time, the pFET drain-well junction
conducts and X rises above VOUT. The vertical PNP of that junction sends
part of the current to the substrate, and the off nFET sees X from gate to
drain. The boost bench prints the highest V(LX) and the time above 1.65 V a
cycle. Its figures hold on the boost bench's board, which puts the pad ESD
(1.5 pF with 3 ohm), the inductor's winding capacitance (2 pF with
10 ohm) and its core loss (20 kOhm) on LX. With less capacitance on LX the
spike in the dead time rises higher.

4. Performance
==============

The converter figures below come from the boost runs of ``signoff run
signoff/kaiboost.toml`` through ``.ci/run`` on commit 10bdda9, at 200 mV
open circuit, 40 cycles and trim 4 unless stated, with the calibration
logic in Icarus. power_nfet, power_pfet, driver_n, driver_p and the
comparator are simulated from their merged layout extractions with the
switches' metal in series, and the one-shot, ladder, dead time and bias
from their schematics. The table gives typical, slow_cold and fast_hot in
that order.

============================================ ===================== ===================== =====================
Figure                                       typical               slow_cold             fast_hot
============================================ ===================== ===================== =====================
efficiency                                   89.33%                88.39%                80.96%
net storage power                            17.85 uW              17.39 uW              15.48 uW
residual after calibration                   4.31%                 4.09%                 3.25%
residual at code 16, before calibration      6.86%                 6.62%                 24.1%
cycles to settle, dither                     2, 1 LSB              10, 1 LSB             12, 1 LSB
control and gate drive                       0.479 uW              0.331 uW              1.301 uW
of which calibration logic                   0.019 uW              0.009 uW              0.311 uW
highest V(LX)                                1.61 V                1.69 V                1.46 V
time above 1.65 V a cycle                    0 ns                  0.24 ns               0 ns
net charge, 100 mV, 24 cycles                +166.7 pC             +188.3 pC             +76.9 pC
residual at 100 mV, codes 3 and 4            17.9%                 18.3%                 15.4%
net charge, 60 mV, 24 cycles                 +45.0 pC              +57.0 pC              -27.6 pC
tauN, middle trim code                       1372 ns               1577 ns               1123 ns
============================================ ===================== ===================== =====================

The control and gate-drive figures read the merged extraction of
power_nfet, whose gate charge is 6.39 pC against 9.43 pC in Magic's flat
netlist, so they read the gate drive about 73 nW low at 1.2 V and 20 kHz.
The highest V(LX) holds on the boost bench's board of Section 3.3. The
residual after calibration over 10 mismatch samples at typical is 2.04 to
4.52% in the same run, and with typical devices at 1.08 V and 27 C it is
2.95% at 89.93% efficiency. The tauN figures come from the oneshot bench
(doc/crossings.rst). tauN follows the rail and the bias current, so a die
is trimmed at test. With the trim that a test at 1.2 V and 27 C sets, the
converter settles inside the fine segment of the code map with at most
4.98% residual at 1.08 and 1.32 V and 0 and 70 C, for typical devices and
for the devices and passives of slow_cold and fast_hot (make crossings,
doc/crossings.rst). At the middle trim code fast devices at 1.08 V and
70 C are 31% short of 1.35 us and give no usable run. With the
passives set against the transistors the trim cannot reach 1.35 us
(signoff/mixed.toml, listed in signoff/pending). The highest V(LX) is
quoted with the kit's pnpMPA on the pFET drain, which counts the drain
junction a second time.

The drawn blocks meet their own rows on Magic's extraction (``signoff run
signoff/CELL.toml``, through ``.ci/run`` on commit 10bdda9), as listed
below.

========== ================================ ============ ============ ============
Block      Row                              typical      slow_cold    fast_hot
========== ================================ ============ ============ ============
power_nfet on-resistance with metal          251.0 mOhm   279.7 mOhm   250.1 mOhm
power_pfet on-resistance with metal          2136 mOhm    2487 mOhm    1873 mOhm
driver_n   slower GN edge                    0.726 ns     0.966 ns     0.572 ns
driver_p   slower GP edge                    0.678 ns     0.914 ns     0.540 ns
comparator offset sigma, 10 samples          1.62 mV      1.45 mV      1.83 mV
========== ================================ ============ ============ ============

The comparator's offset at slow_cold and fast_hot comes from ``signoff sim
signoff/comparator.toml offset --samples 10`` at those corners. The other
block figures are listed in the README with their runs.

5. Porting note
===============

The reference design ran at a 2 V output in a 0.18 um process. kaiboost moves
the output to the 1.2 V thin-oxide rail of SG13G2. The switches were resized
from the optimal-width expressions of the reference (Katic, Section 4.3) with
an off-state leakage term added, using on-resistance, gate charge and off
current per width that ngspice measures on the kit's devices
(``python3 -m kaiboost.sizing``). The nFET is 4.32 mm at L = 0.13 um. The pFET
is 1.76 mm at L = 0.22 um, wider than the plan's first cut, and its width is
capped by the 0.63 uA off-current budget at ff, 1.32 V, 70 C. The dead time
stays fixed, at 1 to 2 ns from gate to gate.
