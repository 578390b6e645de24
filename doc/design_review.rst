.. ---------------------------------------------------------------------------
.. design_review.rst   review findings of the plan and their tests
.. ---------------------------------------------------------------------------

=====================
kaiboost design review
=====================

1. Findings
===========

The plan was read by reviewers who had no part in it, with the
requirements and the plan alone, and each finding below came with a case
that fails. The table gives the case, its severity, the fix and the test or
run that covers it, with its result so far. Runs are ``signoff sim`` runs of
signoff/kaiboost.toml on schematics, at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, result so far
   * - R1
     - A tauN 20% short at 1.08 V moves Vin at 200 mV to 122 mV and pins the
       code at 31, with 4.7% residual before any other term.
     - high
     - tauN within 10% of 1.35 us at the middle trim code at every corner,
       and the fine segment of the code map spans tauP / tauN of 0.07 to
       0.115.
     - oneshot bench at every trim code and corner (tauN at the middle trim
       1372 / 1577 / 1123 ns at typical / slow_cold / fast_hot, 1034 to 1929
       ns over the eight codes at typical, doc/crossings.rst); not within
       10% at fast_hot and the crossed corners (tauN_follows_rail)
   * - R2
     - A minimum input pair has 39 mV offset sigma, about 8% residual in the
       worst of 10 seeds, and the pFET's gate kick outweighs the ring at a
       1 ns strobe.
     - high
     - Offset sigma at most 5 mV, strobe 2 ns after the pFET gate, residual
       budgeted as LSB, half the strobe delay, offset and step error.
     - offset row of the drawn comparator and residual_mismatch (offset
       1.34 mV sigma over 10 samples, extracted; residual_mismatch 1.77 to
       3.84% over 10 samples, signoff run of commit 23cd8d3)
   * - R3
     - The logic runs in Icarus, so its power never leaves the storage
       capacitor in simulation.
     - medium
     - The boost bench simulates the synthesised logic in kit transistors at
       the same corner and charges its energy to efficiency, stored power,
       net charge and control power.
     - tests/test_boost.py (known-answer accounting); logic_uw of every boost
       run (logic_uw printed by every boost run)
   * - R4
     - At ten times the room-temperature pFET leakage, net charge at 100 mV,
       fast_hot, is about -40 pC a cycle.
     - high
     - pFET leakage budget 0.8 uW at ff, 1.32 V, 70 C, met by width and
       length in the sizing tool.
     - switch bench off current at fast_hot; net_charge_100mv at fast_hot
       (pFET off current 609 nA at fast_hot against 630 nA;
       net_charge_100mv +152.4 / +179.9 / +64.4 pC a cycle at typical /
       slow_cold / fast_hot, signoff run of commit 23cd8d3)
   * - R5
     - With the code pinned at 31 at 400 mV, the pFET drain-well junction
       conducts for tens of ns, X reaches 2 V and half of the current goes
       to the substrate through the vertical PNP.
     - high
     - A kit pnpMPA on LX, VOUT and VSS in the top, a code map reaching 0.26,
       dead time 1 to 2 ns, and the boost bench prints the highest and lowest
       V(LX) and the time above 1.65 V a cycle.
     - lx_max_v, lx_min_v and lx_above_ns of every boost run (1.61 / 1.69 /
       1.44 V and 0 / 0.25 / 0 ns a cycle at 200 mV, signoff run of commit 23cd8d3; 400 mV is not
       run)
   * - R6
     - A one-shot that powers up busy, or a decision that never resolves,
       stops every later cycle or steps the code on a stale decision.
     - high
     - One-shot armed by the falling clock edge and by reset, two-way
       interlock, DONE only on a resolved decision, code steps only with
       DONE.
     - powerup bench; comparator bench at INP = INN; deadtime bench under a
       NON glitch (first NON pulse 0.41 period after RDY with the ramp
       forced full; overlap 0 ns at every corner; done_equal is 0 on the
       drawn comparator at typical, slow_cold and fast_hot, within a band
       of about 0.4 to 1.2 mV, doc/failures.rst, 4.10)
   * - R7
     - 16 uW into 1 uF raises the rail 30 mV over 40 cycles, which moves
       tauP by 1.4 LSB.
     - high
     - A load across the storage sized by Voc, counted in the net storage
       power.
     - rail_drift_mv of every boost run (-0.34 / -0.12 / -1.20 mV at 200
       mV, signoff run of commit 23cd8d3)
   * - R8
     - A 3 ns LSB at 10 to 50 nA is 51 to 254 aF, below the smallest MIM
       unit.
     - high
     - One-shot and ladder run from a 0.4 to 1 uA mirror while active, so
       one LSB is one drawn unit capacitor, in a tapped chain with a 32:1
       select.
     - ladder bench over 32 codes (tauP / tauN step 0.00219, worst step
       0.014 LSB at typical; ratio at code 16 0.0795 to 0.0861 over 10
       samples, commit 10bdda9)
   * - R9
     - 24 whole-converter runs at 8 minutes each, and ngspice capping the
       step at the print step.
     - medium
     - An explicit maximum step in every converter run, 40 cycles only
       where calibration timing is judged.
     - cpu_s of every boost run (714 s for 40 cycles at typical, signoff run of commit 23cd8d3;
       see D2)

2. Second review
================

A second reading of the plan and the requirements found the cases below.
Each is kept as a row of the project's own, or stands in signoff/pending
while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result so far
   * - S1
     - Enabled before the bias has started, the one-shot fires, the ladder
       never ends tauP, and the pFET drains the storage into the reservoir.
     - high
     - A bias-ready output (RDY) of the bias cell blocks the one-shot and
       holds PON low.
     - powerup bench: a rising clock edge arrives while RDY is low, NON and PON stay under 2 mV until RDY rises, and the first nFET pulse follows 0.41 period after RDY (typical)
   * - S2
     - Without wire capacitance on its 2 fF internal nodes, the ladder's LSB
       is 1.5 times the simulated one and the residual budget reaches 5.7%.
     - high
     - Estimated wire loads on the internal nets of every undrawn leaf, and
       the LSB sized with them.
     - ladder bench (1 fF on every rung, ramp and tap net; LSB 2.33 ns with them, typical)
   * - S3
     - Capacitance-only extraction leaves the switch finger and bus
       resistance out, and 0.3 ohm costs 2.5 points of efficiency.
     - high
     - The drawn switches' metal resistance, from geometry and sheet
       resistance, in series with LX, VSS and VOUT in the extracted runs.
     - 28 and 24 mOhm on LX and VSS of the nFET and 68 and 67 mOhm on LX
       and VOUT of the pFET in the top, from the layouts' geometry; Magic's
       rc extraction reads about twice as much (doc/failures.rst, 5.2)
   * - S4
     - Net charge at 100 mV counts the storage alone, while the logic takes
       about 11 pC a cycle at fast_hot.
     - medium
     - The logic's charge is subtracted from net charge, and its power from
       the stored power.
     - tests/test_boost.py; net_charge_pc of every boost run (known-answer cases pass)

3. Review of the first build
============================

The first build was reviewed by reading every leaf, the top, the benches
and the measurements, and by rerunning its benches. Each finding below came
with a failing case. Rows marked open stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, result so far
   * - D1
     - The converter run ended 2 us after its last window, on a rising edge
       outside the time grid, and Newton failed on the one-shot's ramp.
     - high
     - The run ends where its last window ends.
     - tests/test_boost.py; every boost run of the signoff run of commit 1ea83fa finished, the
       200 and 60 mV runs at fast_hot at their second solver setting
   * - D2
     - A converter cycle cost about 80 CPU s at typical, 325 of its 576
       transistors in the ladder.
     - high
     - A single-ramp ladder of 60 transistors, a coarse grid along the
       one-shot's ramp, the logic's pins as their load, the comparator
       fault on the short commutation bench. trtol stays at 1
       (doc/failures.rst, 2.13, 2.18 and 2.19).
     - cpu_per_cycle_s: 18.1 / 20.8 / 30.7 s at typical / slow_cold /
       fast_hot, 40 cycles, signoff run of commit 1ea83fa (fast_hot
       counts a first solver setting that lost the time step)
   * - D3
     - tauN follows the rail, 12% short at ff, 1.08 V, 70 C.
     - high
     - None that holds tauN within 10% at the middle trim code. A trip free
       of the rail leaves tauN the product of the rhigh resistance and the
       MIM capacitance, 0.61 to 1.44 times typical over the corners, beyond
       the trim's range (doc/failures.rst, 3.15). The rail-bound trip is
       kept, and a die is trimmed at test.
     - open (tauN_follows_rail): oneshot bench, tauN at the middle trim
       code 1239 / 1372 / 1504 ns at 1.08 / 1.20 / 1.32 V, typical
       devices, and 936 ns at ff, 1.08 V, 70 C; boost there at its test
       trim settles between codes 25 and 26 with 1.6% residual
       (doc/crossings.rst)
   * - D4
     - The comparator's preamplifier is in triode at a common mode at the
       rail.
     - medium
     - An input stage made for the rail.
     - common-gate pFET input stage, drawn as mirror halves; offset 1.62 /
       1.45 / 1.83 mV sigma at typical / slow_cold / fast_hot (extracted,
       10 samples, commit 1ea83fa); 10 mV decision 5.80 ns at slow_cold,
       over the plan's 5 ns (comparator_decision_slow_cold)
   * - D5
     - The ladder's fine step was a difference of junction charges, 1.2 to
       3.8 ns.
     - high
     - One ramp whose capacitance the code selects from drawn MIM units, a
       1 pF MIM on its bias gate line, the one-shot's kind of mirror and trip.
     - ladder bench: tauP / tauN step 0.00219 and worst step 0.014 / 0.021
       / 0.042 LSB at typical / slow_cold / fast_hot; ratio at code 16
       sigma 2.68% over 10 samples; zero-current code 13.1 / 15.7 / 8.3
       (commutation, signoff run of commit 10bdda9, 3 LSB or more inside
       the fine segment of codes 5 to 28)
   * - D6
     - No bench drove node X with real inductor current.
     - medium to high
     - The commutation bench runs the top on its board at fixed codes and
       counts wrong decisions; the comparator fault aims at its row.
     - commutation_decisions: 0 wrong decisions at every corner, signoff run of commit 1ea83fa;
       the fault comparator_inputs_exchanged aims at this row
   * - D7
     - RDY was high 1 ns into the power-up bench, so its gating was never
       exercised.
     - medium
     - The rail rests at 0.25 V through a rising clock edge before RDY.
     - powerup, typical: NON and PON below 1.3 mV before RDY, first pulse
       0.41 period after RDY
   * - D8
     - README figures that no run printed, and failure note 4.2 wrong on
       rhigh mismatch.
     - low
     - Figures taken as the benches print them.
     - the README and datasheet figures name their runs; note 4.2
       corrected
   * - D9
     - The schematics are generated grids of labels.
     - medium
     - Schematics drawn with wires as the source.
     - every leaf is drawn with wires and cells/generate is removed
   * - D10
     - The pnpMPA counts the pFET drain junction twice.
     - low
     - The stress figures are quoted from the higher of the two settings.
     - not done yet
   * - D11
     - The load was sized for 70% efficiency, so the rail drifted 6 mV and
       the dither band walked.
     - medium
     - The load holds the power stored at each corner.
     - rail_drift_mv: -0.33 / -0.12 / -1.16 mV at typical / slow_cold /
       fast_hot, signoff run of commit 1ea83fa
   * - D12
     - The code map's low end missed the 100 mV point.
     - medium
     - Four coarse codes below the fine segment (tauP / tauN 0.0254,
       0.0315, 0.0393, 0.0494), each a jump capacitor grounded once the
       code reaches it, with the fine codes moved three codes up.
     - ladder bench, typical; boost at 100 mV, 24 cycles, signoff run of
       commit 1ea83fa: the code dithers between codes 3 and 4 at every
       corner, three codes above code 0, with 16 to 23% residual
   * - D13
     - The bias core's loop stability was not shown.
     - medium
     - A bench that opens the loop at the gate of M2 with its DC path kept.
     - bias_stability: 73.8 / 73.8 / 75.3 degrees at typical / slow_cold /
       fast_hot, signoff run of commit 23cd8d3


4. Review of the revised plan
=============================

The revised plan was read once more against the requirement, the plan and
the review of the first build. Each case below was worked through the
plan's numbers, and the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result so far
   * - F1
     - A ladder that ends at half the rail reads a rail-independent tauN
       wrongly, so at 1.08 V the first coarse code turns off 23 ns late.
     - high
     - One ramp whose capacitance the code selects, fed from the one-shot's
       own bias line and ending at the one-shot's kind of trip, so tauP /
       tauN is a capacitor ratio at every rail.
     - ladder bench against the real one-shot at the eight corners of
       signoff/crossings.toml: ratio_code16 0.0822 to 0.0898 while tauN at
       its first pulse runs from 909 to 2183 ns (doc/crossings.rst); boost
       at slow_cold with the trim one step short in doc/crossings.rst
   * - F2
     - The planned measures alone leave a cycle at about 25 CPU s.
     - high
     - A ladder of 60 transistors, a sparse grid, the logic's inputs as pin
       capacitance, and a whole run timed before the cycle counts settle.
     - cpu_per_cycle_s 18.1 s at typical, signoff run of commit 1ea83fa; each attempt in
       doc/failures.rst, 2.12, 2.13, 2.18 and 2.19
   * - F3
     - A flat extraction of the drawn switches adds about 1,200 devices to
       every run.
     - high
     - The converter runs use the project's own netlist, each unit's
       fingers merged into one device and Magic's capacitance kept
       (kaiboost/extracted.py, make merged).
     - power_nfet 16 devices from 864 and power_pfet 16 from 352, all
       capacitance kept; the commutation bench on the merged and the flat
       nFET gave the same decisions and residuals within 0.7 points, at
       4.2 times less wall time (typical)
   * - F4
     - A load sized by the open-circuit voltage alone lets the rail drift
       8.8 mV in 2 ms at slow_cold.
     - medium
     - The load is sized for each corner as vdd squared over the power
       stored there.
     - rail_drift_mv -0.33 / -0.12 / -1.16 mV at typical / slow_cold /
       fast_hot, signoff run of commit 1ea83fa
   * - F5
     - A pFET follower of an input at the rail has no headroom for its
       current source.
     - medium
     - A common-gate pFET pair with its sources on LX and VOUT, its gates
       on a diode replica from VDDC, powered only while STROBE is high.
     - comparator_offset bench, extracted, 10 samples: 1.34 / 1.19 / 1.56
       mV sigma at typical / slow_cold / fast_hot and 1.40 mV at ff, 1.32 V,
       0 C; commutation_decisions 0 at every corner

5. Review of the drawn build
============================

The drawn and extracted converter was reviewed away from the three
sign-off corners, over process, passives, rail and temperature. The rows
below are the findings that changed the design since.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, result so far
   * - E1
     - Typical devices at 1.08 V dither between codes 28 and 29, 36.2% residual.
     - high
     - The trim sets both ramps' charge current, and the fine step grows to 0.00219.
     - residual_low_rail 2.95% (commit 10bdda9); grid under 5% in doc/crossings.rst
   * - E2
     - ss with bcs passives and ff with wcs: tauN beyond the trim's reach, residual over 14%.
     - high
     - None kept; three attempts in doc/failures.rst, 3.18.
     - residual_mixed 24.2% and 27.3%, signoff/mixed.toml (open)
   * - E9
     - Control and gate-drive figures read the merged nFET's 6.39 pC against 9.43 pC flat.
     - medium
     - Figures carry the 73 nW that the gate drive reads low.
     - README and datasheet, Section 4
