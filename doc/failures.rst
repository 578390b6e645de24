.. ---------------------------------------------------------------------------
.. failures.rst   design failures, their causes and fixes
.. ---------------------------------------------------------------------------

=======================
kaiboost design failures
=======================

Each failure met while building the converter is listed with its cause and
its fix. A figure names the run that showed it.

1. Power stage
==============

1.1 Drain capacitance read high at fast_hot
-------------------------------------------

The switch bench gave 4.2 pF of nFET drain capacitance at fast_hot against
2.3 pF at typical. The gate was held through 1 kOhm, so the drain edge
lifted it through the gate-drain capacitance and the channel conducted. The
gate is now held through 20 ohm and the settled leakage is subtracted.

1.2 nFET leakage rises with channel length
------------------------------------------

The sizing tool's sweep (``python3 -m kaiboost.sizing --corner fast_hot``)
showed the kit's lv nFET leaking more at longer L (1.65, 2.35 and
3.7 nA/um at 0.13, 0.15 and 0.18 um, ff, 70 C). Only the pFET is given a
longer channel to cut its leakage.

1.3 pFET wider than planned
---------------------------

The plan's 0.5 mm pFET left the conduction loss far above its share. The
sizing tool's optimum at typical is 2.38 mm at L = 0.22 um, and the fast_hot
leakage budget of 0.63 uA caps it at 1.81 mm. The array is 1.76 mm, which
uses 612 nA of the budget at fast_hot (switch bench, fast_hot).

2. Benches and simulator
========================

2.1 Kit model path
------------------

The shell's PDK variable names another kit, so the sizing tool's first runs
could not load the SG13G2 model libraries. The tool and the Makefile set
PDK=ihp-sg13g2 themselves.

2.2 Figures inside ngspice control blocks
-----------------------------------------

``.param vdd`` is not visible inside ``.control``, ``meas find`` on an
expression fails in ngspice 45, and ``>`` in a ``let`` is taken as output
redirection. The benches take half the rail from a node voltage, assign
every expression with ``let`` first, and compare with ``gt`` and ``lt``.

2.3 Two runs of one bench
-------------------------

Two ``signoff sim`` runs of the same bench at once overwrite each other,
because each run empties the bench's folder. Corners of one bench run one
after another.

2.4 Reset unseen by the logic
-----------------------------

The calibration logic in Icarus kept its code unknown when RST_N started
low, because no falling edge reached it at time zero. The boost bench
starts RST_N high and pulses it low from 1 to 4 us.

2.5 Input reservoir empty at the start
--------------------------------------

The first converter runs set the reservoir's ESR node to Voc / 2 as well
as its top plate, so the capacitor started empty and the generator node
fell to 1 mV within 3 us. The initial condition now holds the ESR node at
ground.

2.6 Bond-wire ringing
---------------------

With 1 nH in each supply wire and no damping on chip, the rails rang for
hundreds of nanoseconds after every edge, and the first 15 us of a converter
run took 7,800 time points. 50 pF of MIM in series with 4.5 ohm of rppd on
VDDC and on VOUT damp the ring, and the same 3 us took 1,827 points.

2.7 Lost time step in the logic and the converter
-------------------------------------------------

ngspice stopped with 'timestep too small' about 3 ns into a 10 ns input
edge, on a node with almost no capacitance (an unloaded inverter output, or
the inner node of a kit buffer). The time of the stop moved with the
maximum step and the tolerances, and no option removed it. The logic's
energy run drives its buffers with 1 ns edges, every internal net of the
leaf cells carries an estimated wire load. A converter run that stops is
not repeated. A sign-off run that repeated stopped runs with other time
grids had finished five of its nineteen converter runs after 53 minutes,
with repeats stopping as well, so it was on course for more than its two
hours. A stopped run now fails, and its rows stand in signoff/pending.

Since the time grid of 2.9 was added, the stops seen fell in two places at
fast_hot: in the dead time after the nFET opens, and about 4 ns into a
falling clock edge, where the logic's outputs change. Every one named the
kit's pnpMPA instance as the trouble. A copy of that model with IRB and RBM
at zero, run outside the project as a diagnostic, stopped at the same
falling edge, so the base-resistance term is not the cause. The bridges
into and out of the logic now have 2 ns of delay and 3 ns edges, which
moved the stop at the falling edge out of a 120 us fast_hot run. The cause
is not found, and the project keeps the kit's model.

2.8 Latch landing in its other state
------------------------------------

With a 1 us maximum step, ngspice took the fall of NON in a single 0.6 ns
step after a 275 ns one, and the ladder's arming latch settled in its other
state, so no pFET pulse followed the first nFET pulse. Inside a long step
no time point shows the slow ramps that start such events.

2.9 Time grid
-------------

The fix of 2.8 is a grid of breakpoints every 10 ns from 20 ns before each
rising clock edge to 2.5 us after it, around each falling edge and around
reset, set by a source that drives only a 1 GOhm resistor. The step stays
long in the idle part of each period.

2.10 Charge tolerance
---------------------

At ngspice's default charge tolerance of 10 fC, latches of a few fF flipped
between time points in the block benches, and bias nodes stopped the time
step. Every converter run and block bench sets chgtol to 1 fC, which ran
two fast_hot cases through that had stopped before, at about 25% more CPU
time.

2.11 Run ending on an unmeasured clock edge
-------------------------------------------

The converter's .tran ran 2 us past its last measured window, and those
2 us held one more rising clock edge. The time grid covered only the
measured cycles, so ngspice crossed the next one-shot ramp in 95 to 180 ns
steps and Newton failed at its trip, which stopped every typical and
slow_cold run after its last window had already been simulated. The run
now ends at the end of its last window, which is that next rising edge
(tests/test_boost.py checks the deck).

2.12 Cost of a converter cycle
------------------------------

A converter cycle of the first build cost about 80 CPU s at typical
against a budget of 20 s. A four-cycle run of the boost deck at typical,
200 mV, outside signoff, measured each step below.

============================================ ============ ===============
Change                                        CPU s         time points
============================================ ============ ===============
first build, trtol 1, 10 ns grid               349           23066
trtol 7 (``set xtrtol=7``)                     168           12695
coarse grid along the one-shot's ramp          145           10663
============================================ ============ ===============

Each breakpoint of the grid costs about four time points, because ngspice
restarts its step at a tenth of the spacing after each one. The first
build's ladder switched one rung every 2.5 ns through the pFET pulse and
held 325 of the 576 transistors. The single-ramp ladder of 44 transistors
brought an eight-cycle run at typical to 82 CPU s at trtol 7 (1880 time
points a cycle at 4.7 ms each), and a 40-cycle run at trtol 1 to 868 CPU s.
trtol 7 and trtol 1 gave tauP within 0.1 ns and stored energy within 0.2%
over those eight cycles. trtol 7 could not be kept (2.13), so a 40-cycle
run at typical costs 870 CPU s, 21.0 s a cycle (signoff run of commit
c80065b), against the budget of 20 s.

2.13 Lost time step at the slow trips
-------------------------------------

With trtol 7, whole-converter runs stopped with 'timestep too small' after
0 to 17 cycles at every corner, and with trtol 1 a slow_cold run stopped in
its third cycle. Every stop named the pnpMPA, which has a convergence test
of its own. Probes that saved every node up to the stop showed the same
moment each time: a ramp passing slowly through the threshold of its
0.5 um trip inverter, in the one-shot (while that slow edge set the done
latch, or the clock edge cleared it) or in the ladder. Newton then failed
down to the smallest step, so no time step would have crossed the point.
A run with the calibration logic and its bridges removed stopped as well.

Tolerances only moved the stops. Method trap, KLU, trtol 3 and 4, more
Newton iterations, gmin 0.1 nA/V, abstol 100 pA, vntol 10 uV, reltol 1e-4,
backward Euler, 3 fF more on the latch nodes, positive feedback on the
trip, and a trip inverter of L 0.13 um each left a stop within 40 cycles
at one corner or more.

The one-shot now ends its pulse on the tripped ramp itself: the ramp stays
full until the clock falls, which also arms the next cycle, and the done
latch is gone (33 transistors instead of 47). With that one-shot and
trtol 1, 40-cycle runs finished at typical and slow_cold; with the old
one-shot at trtol 1 they finished at typical and fast_hot. trtol 7 still
stopped at the ladder's trip and at pFET edges, so the runs keep trtol 1.
With the feedback pFET of 2.16 a fast_hot run stopped once more, in its
35th cycle, and the same deck with rshunt at 1e12 ran through, so a run
that loses the time step is repeated once with that setting. Every run of
the signoff run of commit c80065b finished at its first settings. The
cause inside the device models is not found.

2.14 Operating point of the top at fixed codes
----------------------------------------------

The commutation bench's operating point failed to converge at some codes
(typical code 22, fast_hot at several), and ngspice went on from a
transient start with the storage near 0.25 V and no switching. Extra shunt
resistance, nodesets on the top nets and longer iteration limits did not
help. The bench holds every code bit low through the operating point, which
converged at every corner, and applies the first code at 100 ns. A rail
that starts low leaves the bench without figures, so its row fails.

2.15 Power-up gating never exercised
------------------------------------

RDY rose 1 ns into the power-up bench, so PON held low until RDY was never
shown. Ramped from half the rail, the operating point did not converge and
the transient start dropped the .ic. The rail now rests at 0.25 V, where
the logic holds its state and the bias start-up cannot finish, so a rising
clock edge arrives with RDY low. At 50 to 100 ns maximum step the first
ladder's arming latch flipped within one step and stray PON pulses
appeared, so the bench keeps a 20 ns maximum step and prints pon_stray_ns.

2.16 NON fired again after the trip
-----------------------------------

Without its done latch the one-shot's ramp is only a few mV past the trip
when the nFET turns off 2 ns later, and the turn-off edge pulled TRIPB back
for about 1 ns. NON then fired again, the pFET gate fell, rose and fell,
and the residual read 97% (5 of 10 mismatch samples, and fast_hot at
200 mV with 31.9% efficiency and the code run down to 0, in a signoff run
before the fix). A 0.15 um pFET from the rail to the ramp, gated by TRIPB,
now fills the ramp once the trip starts, which gives the trip hysteresis.
tauN at the middle trim code moved from 1367.3 to 1353.6 ns (oneshot bench,
typical).

2.17 Logic energy run losing the time step
------------------------------------------

In one mismatch sample the logic's energy run lost the time step at a
falling clock edge inside a kit buffer, and the converter run had no
figures. rshunt at 1e12 and method trap each ran that sample through but
stopped other samples, and reltol 1e-3 ran it through as well. The short logic run now tries those
settings in turn until one finishes (tests/test_boost.py).

2.18 trtol 7 on the latch-free one-shot
--------------------------------------

With the one-shot of 2.16, 40-cycle runs at 200 mV were started once more
with ``set xtrtol=7`` (signoff sim boost at each corner, outside CI). Each
lost the time step in its first three cycles at the nFET turn-off, typical
and fast_hot at 71.35 us and slow_cold at 21.29 us, and each stop named
the pnpMPA. The runs keep trtol 1, under which the same decks ran through
at 19.7, 21.8 and 17.2 CPU s a cycle (typical, slow_cold, fast_hot) on a
machine shared with other runs.

2.19 Cost of a cycle with the drawn switches
--------------------------------------------

With the merged extractions of the drawn switches and drivers, a 16-cycle
run at 200 mV, typical, cost 20.2 CPU s a cycle (signoff sim boost,
outside CI). A time grid of 20 ns in place of 10 ns around the rising
edge and the nFET turn-off took 4.8% of the time points and 2.6% of the
CPU time away (19.4 s a cycle) and was not kept. The logic's five input
nets crossed into Icarus through kit buffers, 20 transistors that only
present a pin's load. They are now 3 fF capacitors with the bridges on the
nets themselves, and the same run cost 18.5 s a cycle with the same
figures (efficiency 88.91% against 88.91%, residual 1.75% against 1.76%).
With the drawn comparator, the five kit buffers on the code lines gave way
to 3 kOhm, a kit buffer's output resistance, and a cycle went from 18.8
to 16.8 CPU s, again with the same figures (efficiency 88.98% against
88.97%, residual 3.11% against 3.11%, 16 cycles, typical).

2.20 PON pulse missed at ff, 1.32 V, 0 C
----------------------------------------

At the crossed corner ff_high_cold the power-up bench printed no
first_pulse_periods, because PON crossed half the rail a few picoseconds
before NON did, and the bench looked for PON's rise only after NON's fall.
One failed figure voided the whole print line. PON is now sought from the
start of the nFET pulse and the figures are printed on two lines. The
first pulse comes 0.75 period after RDY there (signoff sim
signoff/crossings.toml powerup --corner ff_high_cold).

2.21 Lost time step at 60 and 100 mV, fast_hot
----------------------------------------------

In the first signoff run with the drawn switches (CI, commit 754cd69) the
24-cycle runs at 60 and 100 mV, fast_hot, lost the time step in both
solver settings, each time 1.186 us after a rising clock edge, where the
nFET turns off, and each stop named the pnpMPA. The PNP then sat on the
pFET's inner nodes, behind 68 and 67 mOhm of metal. The 60 mV deck, cut to
12 cycles, stopped at the same instant (471.186 us) and ran through with
the PNP on LX and VOUT, with method trap, or with gmin at 1e-11. With the
PNP on LX and VOUT the whole 60 mV deck ran through at its first settings,
but the 100 mV deck still stopped at 821.186 us, and ran through with
rshunt at 1e12 and with gmin at 1e-11. The PNP now sits on LX and VOUT,
and gmin at 1e-11 is a third solver setting. The 40-cycle run at 200 mV at
ff, 1.08 V, 70 C (make crossings) had stopped the same way, in both
settings. The cause inside the PNP model is not found.

With the second split of the ladder's coarse codes (3.16) the 24-cycle run at 100 mV,
fast_hot, lost the time step in all three settings, at 271.187, 821.186
and 471.187 us, each 1.187 us after a rising clock edge, where the nFET
turns off. The same deck ran through its 24 cycles with method=trap, and
failed with maxord=2 and with rshunt and gmin together (outside CI, deck
of signoff sim boost --corner fast_hot --at voc=0.1 --at cycles=24).
method=trap became the fourth solver setting. With five coarse codes the
same run lost the time step in all four settings (at 321.187, 371.187,
771.187 and 521.186 us, again at the nFET's turn-off), and with itl4 at 100
it stalled there. With gmin at 1e-10 in place of 1e-11 the first setting's
deck ran through, so the third setting is now gmin=1e-10. At 100 mV a
gmin of 1e-10 on every junction can bear on about 1% of the stored power,
and each run prints the setting it needed (solver_attempt).

2.22 Time grid at a short or a long tauN
----------------------------------------

With the trims that a test sets for ss devices with bcs passives and for
ff devices with wcs passives, tauN in the converter is about 0.8 and
2.3 us, and the 24-cycle runs lost the time step in all four solver
settings at 220.8 and 572.4 us, 0.81 and 2.40 us after a rising edge,
where the nFET turns off outside the fine window of the time grid (1.05 to
2.0 us). The grid now steps by 20 ns from 0.7 to 1.05 us and from 2.0 to
2.8 us, and both runs finish at their first settings. A 24-cycle run at
typical cost 17.5 against 16.7 CPU s a cycle, with the same codes and
residual.

3. Timing blocks
================

3.1 Bias reference oscillating
------------------------------

With 37 fF on node X, the bias core oscillated: the 16 MOhm rhigh resistor's
0.25 pF of parasitic capacitance put a pole at VR below the local loop's
unity gain. 0.6 pF of MIM on X makes it the dominant pole (bias bench,
typical).

3.2 Start-up pulse too short
----------------------------

The first start-up pulse charged its timing node through a full-size mirror
and ended before the core could sustain itself. An eighth-size mirror
(MP4), 0.2 pF on S and positive feedback through MPF1 and MPF2 fixed it
(startup bench, reached_pct = 100 at typical, slow_cold and fast_hot).

3.3 Ladder too large to simulate
--------------------------------

The first ladder held 560 transistors with a weak pull-up on every rung, and
with the bias and one-shot of the same style it stopped ngspice with
'timestep too small' at the end of tauN at reltol 1e-3. A 40-cycle
converter run at reltol 1e-4 would have taken hours. The ladder was redrawn
as 32 rungs of five transistors and one MIM each (own source, switch, reset
and trip inverter) with a tree of transmission gates for the tap select,
325 transistors in all, and the one-shot as a ramp with a trip inverter and
a done latch, 47 transistors.

3.4 DC operating point of a full chain
--------------------------------------

With START low at time zero the redrawn chain rested full, and the
operating point of the converter did not converge (gmin and source stepping
both failed). That ladder was given an arming latch that START set and the
end of the selected rung cleared, so the chain was empty between pulses and
its DC state unique. The single-ramp ladder of 3.7 has no chain.

3.5 NON pulse at the falling clock edge
---------------------------------------

The one-shot's done latch was cleared by the same clock buffer that gates
the pulse, and a 2 ns NON pulse followed each falling edge, which a pFET
pulse of a full tauP followed in turn. The latch was then cleared two gates
after the clock fell. The one-shot has had no done latch since 2.13.

3.6 xschem exit code 10
-----------------------

xschem netlisted the generated one-shot and ladder but exited with code 10,
because xschem's own symbol drawing marked IBIAS inout while the schematic
pin is an input. The generator now gives every symbol pin its port's
direction.

3.7 Ladder step from junction charge
-----------------------------------

The rung chain's fine step was a difference of junction charges and of
kicks on its bias line, from 1.2 to 3.8 ns at typical. The ladder is now
one ramp charged by a mirror of the one-shot's kind (7.5 by 4 um, 25 times
a 0.3 by 4 um diode, 1 pF of MIM on the gate line) up to the one-shot's
kind of trip inverter, and the code switches binary banks of 2.68 fF MIM
units onto the ramp, so a step is one drawn unit. Coarse capacitors at
first hung from series switches gated by CODE2 to CODE4, whose channel and
junction charge joined the floating plates and gave 0.4 LSB steps at codes
16, 24 and 28. A decoded switch beside each plate brought the worst step
to 0.013 LSB (ladder bench, typical). The ladder has 44 transistors.

3.8 tauP set by the previous code
---------------------------------

With 0.5 us between ladder pulses, four pulses at code 16 read 146.2 to
155.7 ns, because the charge source's channel charge kicks its gate line
by about 8 mV each time START empties the ramp. The 1 pF on the gate line
and slots of 16 us in the ladder bench fixed it. The converter rests
48 us between pulses.

3.9 Ratio spread from two reference diodes
-----------------------------------------

The one-shot and the ladder each mirrored their charge current from a
0.3 by 4 um pFET diode fed by its own 0.3 by 8 um nFET sink. At 20 nA
these small devices run in weak inversion and set tauP / tauN, which
spread from 0.086 to 0.111 at code 16 over six seeds, and in one
whole-converter mismatch sample the zero-current code lay below code 1
(residual 23.8%). The bias cell now holds one pFET diode of 1.65 by 20 um
whose gate line PB feeds both charge sources, so only the two 7.5 by 4 um
sources are left to mismatch. Over 10 samples of the ladder bench at
typical, ratio_code16 spreads from 0.0821 to 0.0859.

3.10 tauN spread over mismatch
------------------------------

With the shared diode, tauN at the middle trim code still spread from
1130 to 1894 ns over the 10 ladder samples, and the bias bench's charge
current had 13.6% sigma over its mean (10 samples, typical). In
whole-converter sample 5 (16 cycles, 200 mV, typical) tauN was long, the
input sat below its maximum power point, the zero-current ratio fell under
code 1 and the code stayed at 1 with 13.8% residual, while the other
samples stayed at 1.9 to 2.9%. Runs of the bias bench with one group of
devices enlarged at a time put about 8.6% on the 0.15 by 0.13 um M1, whose
Vgs over R1 sets the current, and most of the rest on the weak-inversion
mirrors MP3, MZ and MO1. PB is now fed by M3 and R2, a copy of the M2 and
R1 branch, so no mirror sits between the core and the diode, and M1 is
0.15 by 15 um. The charge current spreads 1.74% and tauN 2.0% (bias and
ladder benches, 10 samples, typical).

3.11 Lost step at the bias mirror node
--------------------------------------

A first shared diode of 1.5 by 20 um ran nine of ten ladder samples, and
sample 6 lost the time step at 26.5 us at node Z of the bias cell. The
diode widened to 1.65 um, which restores tauN (1355.1 ns at the middle
trim code, oneshot bench, typical), ran all ten. The cause was not found.

3.12 Code 0 under the 100 mV point
----------------------------------

At 100 mV the zero-current ratio lay between code 0 (tauP / tauN 0.031
in the ladder bench) and code 1 (0.060), so the code dithered between them
with 28 to 76% residual. The base capacitor CB grew from 3.62 to 4.51 um
square and the jump capacitor CJ shrank from 5.17 to 4.41 um, which puts
code 0 at 0.0386 and leaves codes 1 to 31 in place (ladder bench,
typical). A 24-cycle run at 100 mV, typical, then stored 3.63 uW at 72.8%
efficiency against 68.1% before, but the code still dithers between 0 and
1 with 41.4% residual, because the zero-current point lies inside the
jump from code 0 to code 1.

3.13 Long M1 and the kit's threshold
------------------------------------

A wider M1 of the same aspect ratio (1.5 by 1.3 um) left the core near
zero current, because its Vgs at 20 nA is 0.16 V against 0.33 V for the
short device. A 0.3 by 40 um M1 matched well but raised the current by 33%
at fast_hot, since its Vgs fell less than the rhigh resistance. The narrow
0.15 by 15 um device tracks R1 and holds 21.5 to 22.9 nA over the corners.

3.14 PB settling after start-up
-------------------------------

With M3 limited by R2, PB fell from the rail at about 22 nA into the
one-shot's and ladder's gate lines, and the ladder bench read 2028 ns at
the first one-shot pulse. Pulling PB itself low during start-up made the
start-up fault read over 10,000%, because the startup bench reads the
current through a copy of the PB diode. MstartR2 shorts R2 during start-up
instead, so PB settles from below and stays at the rail when the core does
not start. A 0.15 by 2 um device leaked 2.9 nA into PB at fast_hot, and
the 0.15 by 0.13 um one leaks about 0.25 nA.

3.15 tauN against the rail
-------------------------

The one-shot trips where its ramp crosses the threshold of an inverter,
about half the rail, so tauN at the middle trim code follows the rail:
1235, 1364 and 1492 ns at 1.08, 1.20 and 1.32 V with typical devices, and
1007 ns at ff, 1.08 V, 70 C with the passives at bcs. At the three corners
of the specification it holds 1364 / 1481 / 1204 ns, because those corners
tie the low rail to the slow devices and the high-resistance passives, and
the rail term then cancels most of the spread of the rhigh resistance and
of M1's threshold. Two trips free of the rail were tried on the one-shot's
netlist, each run through the oneshot bench outside CI at typical (1.08,
1.20 and 1.32 V), slow_cold, fast_hot and ff, 1.08 V, 70 C.

* A trip stage starved by a copy of the 0.5 uA charge current (a 7.5 by
  4 um pFET on PB in series with the trip pFET), so that the ramp ends at
  the Vgs of the trip nFET at that current. tauN at the middle trim code was
  916, 908 and 900 ns across the rail, but 1307 ns at slow_cold and 551 and
  567 ns at fast_hot and at ff, 1.08 V, 70 C, 1.44 and 0.61 times typical.
* The ramp charged from the rail through a 1.3 MOhm rhigh resistor, with the
  inverter trip kept. tauN was 1881, 1780 and 1703 ns across the rail,
  because the inverter's threshold is not a fixed share of the rail, and
  3254 and 917 ns at slow_cold and fast_hot.

Once the rail drops out, tauN is the product of the rhigh resistance
(1020 to 1700 ohm a square over its corners, -2300 ppm/K) and the MIM
capacitance (10% over its corners), because M1's threshold sets both the
charge current and any bias-derived reference. No reference made from this
bias holds tauN within 10% at the middle trim code at every corner, and the
three trim bits span 0.58 to 1.32 times the middle code, short of the 2.4:1
such a design would need. The landed one-shot is kept, and its tauN at the
middle trim code is the best figure (signoff pending, tauN_follows_rail).
A rail-free trip needs a wider trim set at test for each die.

3.16 Coarse codes below the fine segment
----------------------------------------

With code 0 alone below the fine segment, the 100 mV point fell inside the
jump from code 0 to code 1 at every corner. The single jump capacitor was
split into jump capacitors, each grounded once the code reaches its step by
one to five minimum switches on the code bits. The first split, four steps
of about 20% from code 0 at 0.0315, moved the 24-cycle runs at 100 mV into
a dither between codes 1 and 2 at every corner, with 11.2 / 16.7 / 17.0%
residual at typical / slow_cold / fast_hot against 34 to 52% before. The
second, with CB 2.35 um square and code 0 at 0.0254, dithered between codes
2 and 3 at typical and slow_cold, but still between 1 and 2 at fast_hot, one
code short of the two to spare at 1.32 V. Five jumps (J1 to J5, 1.57 to
3.57 um square) with no base capacitor now put codes 0 to 4 at 0.0199,
0.0239, 0.0284, 0.0354 and 0.0455, code 0 being the ramp's own
capacitance, and code 5, the first fine code, at 0.0596 (ladder bench,
typical). The fine segment steps by 0.00164 up to code 28 at 0.0974, worst
step 0.016 LSB, and holds its ratios four codes higher than before, so its
top moved from 0.1045 to 0.0974. The ladder has 60 transistors.

3.17 Code map short of the low rail
-----------------------------------

With typical devices at 1.08 V and 27 C the code walked from 16 to 28, the
top of the fine segment, and dithered between 28 and 29 with 36.2%
residual (signoff sim signoff/kaiboost.toml boost --corner typical --at
vdd=1.08, 40 cycles). Code 28 still turned the pFET off with 3% forward
current and code 29, a coarse step, 41% in reverse. The pFET time for zero
current is close to an absolute 139 ns V over the rail, about 130 ns at
1.08 V and 105 ns at 1.32 V, whatever the devices and tauN (24-cycle runs
at 200 mV, signoff sim signoff/crossings.toml boost with --at vdd and
temp). The ladder's time grew with the rail, because its ramp trips near
half the rail, and followed the bias current, because the trim acted only
on the one-shot's capacitor. At the middle trim code the settled code ran
from 4/5 (ss with wcs passives at 1.32 V, 0 C, 22.5% residual) to 28/29
(typical and ff devices at 1.08 V), past both ends of the 24 fine codes.

A wider fine segment alone, with the unit grown from 1.285 to 1.42 um
square (tauP / tauN step 0.00203 against 0.00164, ladder bench, typical),
brought typical devices at 1.08 V to codes 24/25 with 2.59% residual. ss
with wcs passives at 1.32 V, 0 C stayed at codes 4/5 (24.5%) and ff with
bcs passives at 1.08 V, 70 C at 28/29 (26.2%), each with the trim that a
test sets, because that trim did not move the ladder.

The trim now switches units of the charge current in both ramps, so tauP
follows the trimmed tauN. Each charge source is a base of seven fingers and
units of one, two and four fingers behind source switches that the TRIM
bits turn off, and the one-shot's ramp is a single MIM. Fingers of
0.75 by 4 um gave 22% more current than the five 1.5 um fingers of before
(tauN 1117 ns at the middle code, oneshot bench, typical). Ten fingers of
1.5 by 10.3 um kept the old spread over the corners but lost the time step
at the bias node Y in the oneshot bench at typical, and 0.62 by 4 um
fingers give 1372 ns against 1364 ns. The same fingers ran the ladder 5.5%
slower than its old source, and its units and jump plates were scaled to
put the fine segment back.

Over the rail and temperature grid (make crossings, 40 cycles, each family
of devices and passives at the trim that a test sets) that map left ss
devices with wcs passives at 1.08 V and 70 C dithering between 28 and 29
with 29.3% residual, 1.5 codes short, while the lowest case, typical and
fast devices at 1.32 V and 0 C, sat at codes 7 and 8. The fine unit grew
to 1.46 um square, a step of 0.00219 (ladder bench, typical), with the jump
plates cut by the same charge, so codes 0 to 5 keep their times and the
top of the fine segment rises by three steps. Every case of the grid then
settles inside the fine segment with 1.4 to 4.98% residual, ss with wcs
passives at 1.08 V and 70 C between codes 26 and 27 with 4.60%, and fast
devices at 1.08 V and 70 C with their test trim (6) between 22 and 23
with 3.15% (make crossings, doc/crossings.rst). The larger step costs
margin at the sign-off corners: residual after calibration 4.31 / 4.09 /
3.25% at typical / slow_cold / fast_hot and 2.04 to 4.52% over the 10
mismatch samples, against 1.76 / 4.11 / 1.22% and 2.42 to 4.03% with the
step of 0.00195 (signoff runs of commits 10bdda9 and 7f551a0).

3.18 Passives against transistors
---------------------------------

With ss devices at 1.08 V and 0 C and bcs passives, and with ff devices at
1.32 V and 70 C and wcs passives, the bias current (a gate-source voltage
over rhigh) and the MIM corners add instead of cancelling. tauN at 1.2 V
and 27 C is then 666 and 2924 ns at the middle trim code, and the trims
nearest 1.35 us give 913 ns (trim 7) and 2140 ns (trim 0) (oneshot bench,
signoff/mixed.toml corners). The boost bench's time grid first lost the
time step at both, because the nFET turned off outside its fine window
(2.22). Three designs were run at the two corners, 200 mV, 24 cycles,
each with the trims nearest 1.35 us (signoff sim signoff/mixed.toml boost),
and the landed design once more in the signoff run of commit 10bdda9.

================================================ ================ ================
Design                                           ss, bcs          ff, wcs
================================================ ================ ================
trim on both ramps, fine step 0.00195            19.2%, 28/29     27.4%, 2/3
trim on both ramps, fine step 0.00219 (landed)   24.2%, 28/29     27.4%, 2/3
trim units doubled, 0.62 to 2.6 times the middle 2.26%, 13/14     15.5%, 4/5
fine step doubled to 0.00385                     4.75%, 18/19     16.2%, 2/3
================================================ ================ ================

Each entry is the residual after calibration and the codes at the end of
the run. Efficiency was 71.6 to 89.3% in every run, over the 60% row. The
doubled trim units reach ss with bcs passives, but their steps near the
middle code are 20 to 50% of tauN, so the trim a test sets at fast_hot's
devices and passives lands 11% off 1.35 us, and ff with wcs passives still
needs tauN at 0.46 times its middle value. The doubled fine step reaches
neither corner fully and raises the residual at slow_cold to 4.32% (24
cycles). The two corners need a trim span of 4.4:1 with steps of about
10%, more than three bits give, or a bias current that does not follow
rhigh, so the landed design stays and the case is listed
(mixed:spec:residual_mixed).

4. Comparator and dead time
===========================

4.1 Decision at equal inputs
----------------------------

An exactly symmetric StrongARM still resolved at INP = INN, seeded by the
simulator's tolerance, and the set nodes of the two result latches were
loaded unevenly. Mirrored result latches and a decision deadline about 1 ns
after the latch clock fixed it: a decision slower than the deadline gives no
DONE, and the logic holds the code (comparator bench, done_equal = 0).

4.2 Offset of the plain StrongARM
---------------------------------

With its input common mode at the rail, the StrongARM's input pair went into
triode once the latch nFETs conducted, and latch mismatch reached the input
at twice its size or more: 15.8 mV sigma over 10 seeds against 5 mV. A weak
tail, larger latch devices and two double-tail variants did not help. Two
resistor-loaded preamplifier stages, powered only while STROBE is high, bring
the latch's input to about 0.6 V, and the offset to 3.42 mV sigma
(comparator bench, typical, 10 samples). An earlier version of this note
said that the kit has no rhigh mismatch. That was wrong: a probe of 20
rhigh of 0.5 by 10 um, run in the review of the first build, gave 2.6%
sigma. The comparator bench's samples draw it, because signoff loads the
kit's resistor mismatch library.

4.3 Dead time spread over corners
---------------------------------

An inverter chain loaded by MIM spread the dead time from 0.81 to 2.23 ns
over the corners. The delay is now an rppd-MIM RC after a balanced GN sense
inverter, and the dead time is 1.33, 1.89 and 1.08 ns at typical, slow_cold
and fast_hot with the real drivers and switches (deadtime bench).

4.4 Preamplifier in triode at the rail
--------------------------------------

With its gates at VOUT, the nFET preamplifier's input pair sat in triode
and its gain fell to 0.9 at ff, 1.32 V, 0 C. The input stage is now a
common-gate pFET pair with its sources on LX and VOUT, its gates on a
half-width diode replica from VDDC, and rhigh loads that put XA and XB near
0.55 V. Offset is 1.48 mV sigma on the schematic and 1.34 mV on the layout
(10 samples, typical).

4.5 Magic's rhigh not read back
-------------------------------

Magic wrote rhigh without EXTBlock, and its own GDS input then did not find
the resistor. The comparator's resistors are the kit's KLayout PCell, read
read-only.

4.6 Gate contacts of narrow generated devices
---------------------------------------------

Magic's generated devices under 0.5 um width put the gate via within
0.18 um of the drain and source vias (V1.b, M2.b), and the 0.15 um device
failed M1.b. The gate leaves on Metal1 without a via, and M24 and M26 are
0.3 by 1 um in place of 0.15 by 0.5 um.

4.7 Wiring of the first comparator layout
-----------------------------------------

The first layout carried every net on long tracks to one spine, 870 fF in
all. The latch then fired 4.7 ns after the strobe, and the offset samples
read -17 mV in the mean. Rows now face each other in pairs of channels
joined by local bridges (452 fF). The set pull-ups are 1 um wide, and the
offset bench reads the latch 9.5 ns after a 10 ns strobe. The drawn
comparator still decided 10 mV in 6.85 ns at slow_cold, over the 5 ns of
the plan, and its layout added about 2 mV of systematic offset. A later
layout (4.10) cuts the wiring to 360 fF, and the comparator decides 10 mV
in 5.80 ns at slow_cold, still over the 5 ns of the plan (signoff
pending).

4.8 Pull-up on the replica gate
-------------------------------

A pFET holding BIAS at VDDC between strobes cut the idle current at
fast_hot. BIAS then had to fall 0.5 V at typical, and on the layout the
input stage settled 2 ns late. The pull-up was removed.

4.9 Comparator bench reading DONE from time zero
------------------------------------------------

DONE can start high from the operating point, and the comparator bench
counted its rises from time zero, so delay_30mv_ns read -15.3 ns on the
drawn comparator. The rises are now counted from 200 ns, just before the
first strobe (4.73 ns at typical).

4.10 Systematic offset of the drawn comparator
----------------------------------------------

The layout of 4.7 decided at INP = INN at every corner (comparator bench,
done_equal = 1), because its two halves were wired unevenly. Rows were
placed left to right and tracks taken in order of appearance, so XA coupled
5.7 fF to BIAS where XB coupled 0.6 fF, and XB 2.8 fF to SETA where XA
coupled 0.1 fF to SETB. Making only the XA and XB couplings of the merged
extraction equal moved the trip point from 2.6 to 0.01 mV (outside CI).
Each row is now drawn as two mirror halves about one centre line. Twins
that cross it are nested on adjacent tracks between two tracks of one
supply, and their straps run on to the far side of the group. The timing
chain sits at the row ends behind a shield of its own, and the latch inputs
take their gates straight off the XA and XB tracks of the input channel.
Three layouts were tried after that of 4.7 (comparator bench on the merged
extraction, offset sigma from the offset bench, 10 samples, typical).

================================================= ====== ============= ========= =======
Layout                                            Wiring done_equal    Delay     Offset
                                                         typ/slow/fast slow_cold sigma
================================================= ====== ============= ========= =======
rows left to right (4.7)                          452 fF 1 / 1 / 1     6.85 ns   1.34 mV
mirror halves, nested tracks                      463 fF 1 / 0 / 0     6.61 ns   1.50 mV
timing chain at the latch rows, mirrored bridges  376 fF 0 / none / 0  no DONE   1.10 mV
resistors beside the input row, C2 4.5 um         360 fF 0 / 0 / 0     5.80 ns   1.62 mV
================================================= ====== ============= ========= =======

done_equal is now 0 at typical, slow_cold and fast_hot, but the band of
inputs that gives no decision is only about 0.4 mV wide on each side at
typical and 1.2 mV at the other corners, against 1.45 to 1.83 mV of random
offset sigma, so most mismatched parts still decide at equal inputs.

4.11 Decision deadline on the drawn latch
-----------------------------------------

With the wiring cut to 376 fF, CLOSED rose 2.5 ns after the latch clock at
slow_cold, before SETA had set the result latch, and DONE never rose there.
The extra wiring of the earlier layout on W3 had hidden this. C2 was grown
from 4 by 4 um to 4.5 by 4.5 um (30 fF), and the comparator now decides
10 mV in 5.80 ns at slow_cold. On the schematic this narrows the band of
no decision at typical from 2.4 to 0.8 mV.

5. Layout
=========

5.1 nFET switch metal over its budget
-------------------------------------

The first power_nfet layout read 356.8 mOhm from LX to VSS at slow_cold
and 327.9 mOhm at typical (signoff run signoff/power_nfet.toml), against
the specification's 300 mOhm and 172.5 mOhm of schematic. Its sources
reached Metal2 only through one Via2 row a stripe, its stripes were Metal3
alone and its buses Metal3 to Metal5. The sources now also go through Via1
into a lower Metal2 plate under half of each unit, the stripes stack
Metal3 to Metal5, and the buses add TopMetal1. The same run gives
279.7 mOhm at slow_cold and 251.0 mOhm at typical.

5.2 Magic's resistance extraction reads twice the hand figure
-------------------------------------------------------------

Magic's rc extraction puts about 107 mOhm of metal in series with the nFET
switch (251.0 against 144.1 mOhm without resistance, typical), while
python3 -m kaiboost.metal gives 52 mOhm from the layout's geometry and the
kit's sheet and cut resistances. For the pFET the two read 196 and
136 mOhm. Even the nearest finger sees about 40 mOhm on each side in
Magic's netlist, so it may lump each contact array as one cut; this was
not proven. The rows are signed off on Magic's figures, and the top takes
the hand figures.

5.3 Extraction replaced by the project's own netlist
----------------------------------------------------

With extracted set for a cell, signoff extract of that configuration
writes the project's netlist to build/extracted instead of Magic's. The
merged netlist is kept in build/merged and is made through a configuration
without that key. The switches' own configurations extract with
resistance, which puts every finger on nodes of its own, so each switch is
extracted through its driver's configuration.

5.4 Operating point printing every node
---------------------------------------

The nFET on-resistance deck first held .op beside the control block's op,
and ngspice printed every node of the rc netlist, 25 MB of log a corner.
The deck now runs op from the control block only.

5.5 Cut arrays written twice
----------------------------

The first pFET layout painted Via3 along the whole length of each comb
finger, over the Via2 landings, and KLayout reported 1908 Via3 width and
space errors, because Magic wrote a cut grid for each of the two
overlapping regions. Via3 now fills only the gaps between Via2 rows, and
in the bars Via3 and Via4 each take one half.

5.6 On-resistance set by the label's shape
------------------------------------------

With LX and VOUT labelled over their whole bars, the rc extraction put
each port node at one point of its label, and the series resistance read
86 mOhm on LX against 144 mOhm on VOUT. The labels now sit at the outer
edge of each bar's centre, where the level above connects, and the sides
read 99 and 97 mOhm (on_resistance, typical, 2136.0 mOhm in all).

5.7 Devices drawn at the origin
-------------------------------

The kit's Magic generator draws about the origin whatever the box, so the
first driver layout stacked its six devices on one spot, and getcell
places a cell by its lower-left corner. Each device is now its own cell,
placed with getcell's child and parent reference points.
