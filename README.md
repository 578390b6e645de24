# kaiboost

kaiboost is a thermoelectric-harvesting boost converter for a self-powered sensor chip on IHP SG13G2, built in sg13_lv devices only. It moves the power of a 500 ohm generator at 100 to 400 mV open circuit into a 1 uF storage capacitor on the chip's 1.08 to 1.32 V rail, with one external 10 uH inductor, discontinuous conduction and a control that runs from the storage it fills. Zero-current switching of the pFET is reached by calibration: a comparator samples the switch node just after the pFET opens, and an up/down search moves the pFET on-time code until neither reverse nor residual inductor current is left, within one fine step of the code map at 200 mV, where the residual row is held. Toward 100 mV and near 400 mV the zero-current point falls among the coarse codes (0 to 4 and 29 to 31), and the residual there is a share of a coarse step. 60 mV is a stretch case, whose net charge is negative at fast_hot. The design brings the zero-current-switching boost of "Efficient Energy Harvesting Interface for Implantable Biosensors" (Katic, KTH, 2015), Sections 4 and 5, to the 1.2 V thin-oxide rail.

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

The one-shot and the ladder charge their ramps from one bias line through the same kind of current source, and the trim pins switch units of that current in both, so a trim set at test to match the source also sets the pFET's times. The leaf cells are xschem schematics in cells/, each drawn with wires and the reason for each size beside its device. The top, spice/kaiboost.spice, wires them and holds the vertical PNP of the pFET drain, the damped supply decoupling, the metal resistance of the drawn switches and the estimated wire loads between blocks. The calibration logic is rtl/kaiboost_cal.sv.

The power stage and the comparator are drawn: power_nfet, power_pfet, driver_n, driver_p and the comparator each have a Magic Tcl script in layout/ and a sign-off configuration of their own (signoff/CELL.toml) with the locked row of that block. The converter runs simulate these five blocks from their extractions, with each unit's fingers merged into one multi-finger device and Magic's capacitance kept (kaiboost/extracted.py), and the other blocks from their schematics.

## Results

Every figure below names the run that made it, and says whether it comes from a schematic or from an extracted layout. The full list of what is unmet or not built is signoff/pending.

The whole-converter figures come from the boost runs of `signoff run signoff/kaiboost.toml` through `.ci/run` in a clean clone of this repository at commit 10bdda9 (8 cores), with the calibration logic in Icarus through d_cosim. These runs are extracted: power_nfet, power_pfet, driver_n, driver_p and the comparator are simulated from their merged extractions with the switches' metal in the top, and the one-shot, ladder, dead time and bias from their schematics. Every figure is run on the boost bench's board: 1 uF with 10 mOhm ESR at the generator terminals, a 20 kHz clock of 50% duty, the pad ESD (1.5 pF with 3 ohm), and the inductor's winding capacitance (2 pF with 10 ohm) and core loss (20 kOhm) on LX.

The converter figures at 200 mV open circuit and 40 cycles, trim 4, are listed below for the three corners, with the row of the specification that binds each.

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| efficiency | at least 60%, 70% at typical | 89.33% | 88.39% | 80.96% |
| net storage power | at least 12 uW, 14 uW at typical | 17.85 uW | 17.39 uW | 15.48 uW |
| residual after calibration (at code 16 before) | at most 5% | 4.31% (6.86%) | 4.09% (6.62%) | 3.25% (24.1%) |
| cycles to settle, dither | at most 32, 1 LSB | 2, 1 LSB | 10, 1 LSB | 12, 1 LSB |
| codes at the end of the run | | 13 and 14 | 13 and 14 | 14 and 15 |
| control and gate drive (logic share) | at most 1.5 uW at typical | 0.479 uW (0.019 uW) | 0.331 uW (0.009 uW) | 1.301 uW (0.311 uW) |
| rail drift over the run | | -0.39 mV | -0.15 mV | -2.27 mV |
| highest V(LX), time above 1.65 V a cycle | | 1.61 V, 0 ns | 1.69 V, 0.24 ns | 1.46 V, 0 ns |
| CPU time of the run, a cycle | 15 s a cycle at typical | 930 s, 22.4 s | 1058 s, 25.6 s | 785 s, 18.8 s |

The control and gate-drive figures read the merged extraction of power_nfet, whose gate charge is 6.39 pC against 9.43 pC in Magic's flat netlist (signoff/pending, merged_gate_charge), so they read the gate drive about 73 nW low at 1.2 V and 20 kHz. The highest V(LX) holds on the board above; with less capacitance on LX the spike in the dead time rises higher. The CPU times were taken while the runs of `make crossings` shared the machine, and lighter-loaded 24-cycle runs at typical cost 17.2 to 17.5 s a cycle (doc/failures.rst, 2.22).

With typical devices at the low end of the rail (1.08 V, 27 C, the row residual_low_rail) the code settles between 22 and 23 with 2.95% residual after calibration and 89.93% efficiency in the same run.

The figures at low input and over mismatch are listed below.

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| net charge, 100 mV, 24 cycles | positive | +166.7 pC a cycle | +188.3 pC | +76.9 pC |
| efficiency, 100 mV | | 80.2% | 82.2% | 42.9% |
| codes at 100 mV at the end of the run | | 3 and 4 | 3 and 4 | 3 and 4 |
| residual at 100 mV | | 17.9% | 18.3% | 15.4% |
| net charge, 60 mV, 24 cycles (stretch) | positive | +45.0 pC a cycle | +57.0 pC | -27.6 pC |
| codes at 60 mV at the end of the run | | 1 and 2 | 1 and 2 | 1 and 2 |
| residual over 10 mismatch samples, 16 cycles | at most 5% | 2.04 to 4.52% | | |

Codes 0 to 4 are coarse steps of 18 to 32% below the fine segment, and codes 29 to 31 coarse steps above it. At 100 mV the code walks down one step a cycle from code 16 and dithers between codes 3 and 4 at every corner, and the residual there is 15 to 18% because of the coarse step. At 60 mV it dithers between codes 1 and 2. The 60 mV row is a stretch goal, and at fast_hot its net charge is negative. Over the 10 mismatch samples the efficiency is 88.3 to 89.4% and the code ends at 13 to 15. Every run finished at its first solver settings.

The code map covers the pFET time for zero current over the rail and temperature. `make crossings` ran the converter at 200 mV for 40 cycles at 1.08 and 1.32 V and 0 and 70 C, with typical devices at trim 4 and with the devices and passives of slow_cold and fast_hot at the trims that a test at 1.2 V and 27 C sets for them (1 and 6). Every case settles inside the fine segment with at most 5% residual, the highest being 4.98% with typical devices at 1.32 V and 70 C (doc/crossings.rst). A die must be trimmed at test: fast devices at 1.08 V and 70 C at the middle trim code, 31% short of 1.35 us, lost the time step in that run, and with a fine step of 0.00195 they dithered between codes 28 and 29 with 20.8% residual. With the passives set against the transistors (signoff/mixed.toml, ss at 1.08 V, 0 C with bcs passives and ff at 1.32 V, 70 C with wcs passives) the trim cannot reach 1.35 us, and the residual is 24.2% and 27.3% at 82.5% and 71.6% efficiency (signoff run of the same commit, listed in signoff/pending).

The commutation bench runs the whole top on the converter's board for six cycles at the fixed codes 6, 10, 14, 17, 20 and 26, with no calibration logic, on the same merged extractions. For each code it prints the residual at pFET turn-off, the turn-off error in ns (positive while current still flows forward), EARLY and DONE before the falling clock edge, the switch overlap, the VDDC dip at turn-off and the highest V(LX). A decision counts as wrong where the residual exceeds 3% of the peak and EARLY disagrees with the current's sign, and the row commutation_decisions allows none. The figures of the same signoff run are listed below. The bench starts the reservoir at 100 mV and runs six cycles, so its zero-current code lies a few codes below the settled code of the boost runs.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| wrong decisions | 0 | 0 | 0 |
| residual at codes 6, 10, 14, 17, 20, 26 | 19.6, 8.4, -2.5, -11.0, -18.8, -35.8% | 30.2, 18.0, 5.6, -4.0, -13.5, -31.0% | 5.4, -4.1, -13.4, -20.1, -25.8, -41.7% |
| zero-current code | 13.1 | 15.7 | 8.3 |
| switch overlap, VDDC dip at pFET turn-off | 0 ns, 26.1 mV | 0 ns, 15.7 mV | 0 ns, 39.5 mV |
| highest V(LX), time above 1.65 V a cycle | 1.58 V, 0 ns | 1.69 V, 0.30 ns | 1.46 V, 0 ns |

The drawn blocks' own rows, from `signoff run signoff/CELL.toml` on Magic's extraction (through `.ci/run` at commit 10bdda9), are listed below. Each passed drc in the kit's deck and lvs, and the dropped well tap planted in the pFET layout script was caught by lvs.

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
| tauN at the middle trim code | 1372 / 1577 / 1123 ns; 1034 to 1929 ns over trim codes 0 to 7 at typical | oneshot, typical / slow_cold / fast_hot, schematic, crossings |
| tauN at the middle trim code against the rail | 1239 / 1372 / 1504 ns at 1.08 / 1.20 / 1.32 V, typical devices | oneshot, schematic, `signoff sim signoff/crossings.toml oneshot --corner typical --at vdd=1.08,1.32` at commit 85859a6 |
| ladder tauP / tauN at codes 0, 2, 5, 16, 28, 31 | 0.0207, 0.0289, 0.0597, 0.0838, 0.1101, 0.234, to the ladder bench's own first nFET pulse (1500 ns), so about 10% below the ratios in the converter | ladder, typical, schematic, crossings |
| ladder fine step (codes 5 to 28), worst step error | tauP / tauN 0.00219, 0.014 / 0.021 / 0.042 LSB | ladder, typical / slow_cold / fast_hot, crossings |
| ladder over mismatch | ratio at code 16 0.0795 to 0.0861 (sigma 2.68%), tauN sigma 2.37% | ladder, typical, 10 samples, schematic (signoff sim --samples 10, commit 10bdda9) |
| bias charge current over mismatch | 494.2 nA mean, sigma 1.74% | bias, typical, 10 samples, schematic (signoff sim --samples 10) |
| comparator offset | 1.62 / 1.45 / 1.83 mV sigma | comparator's offset bench, 10 samples each, extracted (signoff run and signoff sim signoff/comparator.toml, commit 1ea83fa) |
| comparator decision, 10 mV | 3.71 / 5.80 / 2.80 ns | comparator, typical / slow_cold / fast_hot, extracted, crossings |
| dead time, gate to gate | 1.22 / 1.76 / 0.95 ns | deadtime, typical / slow_cold / fast_hot, schematic, crossings |
| switch on-resistance without metal | 144 mOhm (nFET), 1.94 Ohm (pFET) | switches, typical, merged extraction, crossings |
| pFET off current | 15.8 nA, 609 nA | switches, typical, fast_hot, merged extraction, crossings |
| bias start-up | 100% of the forced current | startup, typical / slow_cold / fast_hot, signoff run of commit 10bdda9 |
| bias loop phase margin | 73.8 / 73.8 / 75.3 degrees, unity gain at 46 / 49 / 39 kHz | bias_loop, typical / slow_cold / fast_hot, signoff run of commit 10bdda9 |
| power-up with the ramp forced full | NON and PON under 1.3 mV through a rising clock edge before RDY, first nFET pulse 0.41 period after RDY | powerup, typical, schematic, crossings |

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

The commands below do all the set-up and work on a fresh machine of that kind.

| Command | What it does |
|---|---|
| `make boost` | installs the Python packages, netlists the cells, synthesises the logic, draws and extracts the five drawn blocks, and runs the converter at 200 mV, typical, 40 cycles, printing its figures |
| `make test` | the same set-up, then the pytest cases, `signoff run` of each drawn block's configuration and of signoff/mixed.toml (the converter with the passives set against the transistors), and `signoff run signoff/kaiboost.toml`, whose verdict is the last line |
| `make crossings` | every block bench at the three corners and five crossed corners of signoff/crossings.toml, and the converter over the rail and temperature grid and at two review cases, written to doc/crossings.rst (outside CI) |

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
| signoff | kaiboost.toml, the drawn blocks' configurations, mixed.toml, crossings.toml, the locked limits copies, pending |
| doc | datasheet, design review, design failure notes, crossed-corner record |
