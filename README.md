# kaiboost

kaiboost is a thermoelectric-harvesting boost converter for a self-powered sensor chip on IHP SG13G2, built in sg13_lv devices only. It moves the power of a 500 ohm generator at 60 to 400 mV open circuit into a 1 uF storage capacitor on the chip's 1.08 to 1.32 V rail, with one external 10 uH inductor, discontinuous conduction and a control that runs from the storage it fills. Zero-current switching of the pFET is reached by calibration: a comparator samples the switch node just after the pFET opens, and an up/down search moves the pFET on-time code until neither reverse nor residual inductor current is left. The design brings the zero-current-switching boost of "Efficient Energy Harvesting Interface for Implantable Biosensors" (Katic, KTH, 2015), Sections 4 and 5, to the 1.2 V thin-oxide rail.

## Block diagram

```
            10 uH
 generator ---UUU---+----------------------------------- LX
 500 ohm            |                                   |
 + reservoir        |     +-- driver_p -- power_pfet ---+--- VOUT -- storage 1 uF
                    |     |                             |
  CLK -- oneshot_n -+-NON-+-- deadtime -- driver_n -- power_nfet -- VSS
          |   TRIM        |     |  STROBE
         bias   ladder_p -+PON  +------ comparator (LX against VOUT) -- EARLY, DONE
          |      ^                                              |
          +------+ CODE[4:0] <---- kaiboost_cal (SystemVerilog) <+
```

The leaf cells are xschem schematics in cells/, each drawn with wires and the reason for each size beside its device. The top, spice/kaiboost.spice, wires them and holds the vertical PNP of the pFET drain, the damped supply decoupling, the metal resistance of the drawn switches and the estimated wire loads between blocks. The calibration logic is rtl/kaiboost_cal.sv.

The power stage and the comparator are drawn: power_nfet, power_pfet, driver_n, driver_p and the comparator each have a Magic Tcl script in layout/ and a sign-off configuration of their own (signoff/CELL.toml) with the locked row of that block. The converter runs simulate these five blocks from their extractions, with each unit's fingers merged into one multi-finger device and Magic's capacitance kept (kaiboost/extracted.py), and the other blocks from their schematics.

## Results

Every figure below names the run that made it, and says whether it comes from a schematic or from an extracted layout. The full list of what is unmet or not built is signoff/pending.

The whole-converter figures come from the boost runs of `signoff run signoff/kaiboost.toml` in a clean clone of this repository of commit 1ea83fa (8 cores), with the calibration logic in Icarus through d_cosim. These runs are extracted: power_nfet, power_pfet, driver_n, driver_p and the comparator are simulated from their merged extractions with the switches' metal in the top, and the one-shot, ladder, dead time and bias from their schematics.

The converter figures at 200 mV open circuit and 40 cycles are listed below for the three corners.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| efficiency | 89.33% | 88.74% | 80.99% |
| net storage power | 17.85 uW | 17.63 uW | 15.91 uW |
| residual after calibration (at code 16 before) | 1.84% (4.39%) | 3.04% (16.6%) | 1.55% (11.8%) |
| cycles to settle, dither | 8, 1 LSB | 7, 1 LSB | 18, 1 LSB |
| code at the end of the run | 18 | 20 | 17 |
| control and gate drive (logic share) | 0.478 uW (0.019 uW) | 0.331 uW (0.009 uW) | 1.312 uW (0.311 uW) |
| rail drift over the run | -0.33 mV | -0.12 mV | -1.16 mV |
| highest V(LX), time above 1.65 V a cycle | 1.61 V, 0 ns | 1.69 V, 0.25 ns | 1.46 V, 0 ns |
| CPU time of the run, a cycle | 761 s, 18.1 s | 867 s, 20.8 s | 1266 s, 30.7 s (two solver settings) |

The figures at low input and over mismatch are listed below.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| net charge, 100 mV, 24 cycles | +166.0 pC a cycle | +189.4 pC | +81.0 pC |
| efficiency, 100 mV | 79.8% | 82.1% | 43.8% |
| codes at 100 mV at the end of the run | 3 and 4 | 3 and 4 | 3 and 4 |
| residual at 100 mV | 18.3% | 23.3% | 15.7% |
| net charge, 60 mV, 24 cycles (stretch) | +44.3 pC a cycle | +56.5 pC | -25.9 pC |
| codes at 60 mV at the end of the run | 1 and 2 | 1 and 2 | 0 and 1 |
| residual over 10 mismatch samples, 16 cycles | 2.25 to 3.65% | | |

Codes 0 to 4 are coarse steps of 17 to 29% below the fine segment. At 100 mV the code walks down one step a cycle from code 16 and dithers between codes 3 and 4 at every corner, so the zero-current point lies three codes above code 0 at 1.32 V, and the residual there is 16 to 23% because of the coarse step. At 60 mV it dithers between codes 1 and 2, or between 0 and 1 at fast_hot. The 60 mV row is a stretch goal, and at fast_hot its net charge is negative. Over the 10 mismatch samples the efficiency is 88.4 to 89.4% and the code ends at 16 to 19. Every run finished at its first solver settings except the 200 mV and 60 mV runs at fast_hot, which lost the time step at the nFET's turn-off and ran through at the second (doc/failures.rst, 2.21).

The commutation bench runs the whole top on the converter's board for six cycles at the fixed codes 6, 10, 14, 17, 20 and 26, with no calibration logic, on the same merged extractions. For each code it prints the residual at pFET turn-off, the turn-off error in ns (positive while current still flows forward), EARLY and DONE before the falling clock edge, the switch overlap, the VDDC dip at turn-off and the highest V(LX). A decision counts as wrong where the residual exceeds 3% of the peak and EARLY disagrees with the current's sign, and the row commutation_decisions allows none. The figures of the same signoff run are listed below.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| wrong decisions | 0 | 0 | 0 |
| residual at codes 6, 10, 14, 17, 20, 26 | 22.4, 14.6, 6.9, 0.7, -4.6, -16.8% | 32.6, 24.5, 16.3, 10.2, 4.1, -7.9% | 8.3, 1.5, -5.5, -10.6, -14.9, -26.0% |
| zero-current code | 17.4 | 22.1 | 10.8 |
| switch overlap, VDDC dip at pFET turn-off | 0 ns, 26.1 mV | 0 ns, 15.7 mV | 0 ns, 39.6 mV |
| highest V(LX), time above 1.65 V a cycle | 1.59 V, 0 ns | 1.68 V, 0.26 ns | 1.54 V, 0 ns |

The drawn blocks' own rows, from `signoff run signoff/CELL.toml` on Magic's extraction (commit 23cd8d3 through `.ci/run`, and commit 1ea83fa for the comparator), are listed below. Each passed drc in the kit's deck and lvs, and the dropped well tap planted in the pFET layout script was caught by lvs.

| Block | Row | typical | slow_cold | fast_hot | Area, wiring |
|---|---|---|---|---|---|
| power_nfet | on-resistance with metal (at most 300 mOhm) | 251.0 mOhm | 279.7 mOhm | 250.1 mOhm | 6505 um2, 1503 fF |
| power_pfet | on-resistance with metal (at most 3000 mOhm) | 2136 mOhm | 2487 mOhm | 1873 mOhm | 2964 um2, 562 fF |
| driver_n | slower GN edge into the drawn switch (at most 1.5 ns) | 0.726 ns | 0.966 ns | 0.572 ns | 368 um2, 40 fF |
| driver_p | slower GP edge into the drawn switch (at most 1.5 ns) | 0.678 ns | 0.914 ns | 0.540 ns | 183 um2, 17 fF |
| comparator | offset sigma over 10 samples (at most 5 mV) | 1.62 mV | | | 10387 um2, 360 fF |

The metal of the drawn switches in the top is 28 and 24 mOhm on LX and VSS for the nFET and 68 and 67 mOhm on LX and VOUT for the pFET, computed from the layouts' geometry and the kit's sheet and cut resistances (`python3 -m kaiboost.metal` and doc/failures.rst, 5.2). Pictures of the five layouts are doc/layout_*.png, written by kaiboost/layout_png.py (`make pictures`).

The block figures are listed below. Those marked crossings come from `make crossings` and are recorded in full, for the three corners and five crossed corners, in doc/crossings.rst.

| Figure | Value | Run |
|---|---|---|
| tauN at the middle trim code | 1364 / 1481 / 1204 ns; 798 to 1807 ns over trim codes 0 to 7 at typical | oneshot, typical / slow_cold / fast_hot, schematic, crossings |
| tauN at the middle trim code against the rail | 1235 / 1364 / 1492 ns at 1.08 / 1.20 / 1.32 V, typical devices | oneshot, schematic, outside CI (doc/failures.rst, 3.15) |
| ladder tauP / tauN at codes 0, 2, 5, 16, 28, 31 | 0.0199, 0.0285, 0.0596, 0.0777, 0.0974, 0.2245 | ladder, typical, schematic, crossings |
| ladder fine step (codes 5 to 28), worst step error | tauP / tauN 0.00164, 0.016 / 0.024 / 0.051 LSB | ladder, typical / slow_cold / fast_hot, crossings |
| ladder over mismatch | ratio at code 16 0.0756 to 0.0798 (sigma 1.83%), tauN sigma 2.0% | ladder, typical, 10 samples, schematic (signoff sim --samples 10) |
| bias charge current over mismatch | 494.2 nA mean, sigma 1.74% | bias, typical, 10 samples, schematic (signoff sim --samples 10) |
| comparator offset | 1.62 / 1.45 / 1.83 mV sigma | comparator's offset bench, 10 samples each, extracted (signoff run and signoff sim signoff/comparator.toml, commit 1ea83fa) |
| comparator decision, 10 mV | 3.71 / 5.80 / 2.80 ns | comparator, typical / slow_cold / fast_hot, extracted, crossings |
| dead time, gate to gate | 1.34 / 1.90 / 1.09 ns | deadtime, typical / slow_cold / fast_hot, schematic, crossings |
| switch on-resistance without metal | 144 mOhm (nFET), 1.94 Ohm (pFET) | switches, typical, merged extraction, crossings |
| pFET off current | 15.8 nA, 609 nA | switches, typical, fast_hot, merged extraction, crossings |
| bias start-up | 100% of the forced current | startup, typical / slow_cold / fast_hot, signoff run of commit 1ea83fa |
| bias loop phase margin | 73.8 / 73.8 / 75.3 degrees, unity gain at 46 / 49 / 39 kHz | bias_loop, typical / slow_cold / fast_hot, signoff run of commit 1ea83fa |
| power-up with the ramp forced full | NON and PON under 1.3 mV through a rising clock edge before RDY, first nFET pulse 0.41 period after RDY | powerup, typical, schematic, crossings |

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

The commands below do all the set-up and work on a fresh machine of that kind.

| Command | What it does |
|---|---|
| `make boost` | installs the Python packages, netlists the cells, synthesises the logic, draws and extracts the five drawn blocks, and runs the converter at 200 mV, typical, 40 cycles, printing its figures |
| `make test` | the same set-up, then the pytest cases, `signoff run` of each drawn block's configuration, and `signoff run signoff/kaiboost.toml`, whose verdict is the last line |
| `make crossings` | every block bench at the three corners and five crossed corners of signoff/crossings.toml, and the converter at two review cases, written to doc/crossings.rst (outside CI) |

Block benches run one at a time with `make bench-NAME` (switches, drivers, oneshot, ladder, bias, bias_loop, powerup, comparator, deadtime, startup, commutation), and the switch sizing with `python3 -m kaiboost.sizing --corner typical`.

## Repository

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics and symbols |
| layout | Magic Tcl scripts of the five drawn blocks |
| spice | kaiboost.spice, the top |
| rtl | kaiboost_cal.sv, the calibration search |
| benches | ngspice block benches |
| kaiboost | Python tools: converter bench, waveform measurements, switch sizing, logic netlist, finger merging, switch metal resistance, crossed corners |
| tests | pytest cases, tests/cases, tests/faults (planted faults) |
| signoff | kaiboost.toml, the drawn blocks' configurations, crossings.toml, the locked limits copies, pending |
| doc | datasheet, design review, design failure notes, crossed-corner record |
