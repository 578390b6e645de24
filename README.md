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

Every figure below is from the schematics (no block is drawn yet) and names the run that made it. The full list of what is unmet or not built is signoff/pending.

The whole-converter figures come from the boost runs of `signoff run signoff/kaiboost.toml` in a clean clone of this repository through `.ci/run` (commit c80065b, 8 cores), with every leaf as transistors and the calibration logic in Icarus through d_cosim. The block figures come from `signoff sim signoff/kaiboost.toml BENCH --corner C`.

The converter figures at 200 mV open circuit and 40 cycles are listed below for the three corners.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| efficiency | 89.15% | 89.40% | 80.16% |
| net storage power | 17.82 uW | 17.84 uW | 16.02 uW |
| residual after calibration (at code 16 before) | 1.91% (9.38%) | 1.69% (4.17%) | 1.71% (28.4%) |
| cycles to settle, dither | 4, 1 LSB | 22, 1 LSB | 11, 1 LSB |
| codes of the dither | 11 and 12 | 20 and 21 | 4 and 5 |
| control and gate drive (logic share) | 0.598 uW (0.019 uW) | 0.419 uW (0.009 uW) | 1.545 uW (0.311 uW) |
| rail drift over the run | -0.33 mV | -0.68 mV | -0.38 mV |
| highest V(LX), time above 1.65 V a cycle | 1.73 V, 0.18 ns | 1.70 V, 0.32 ns | 1.40 V, 0 ns |
| CPU time of the run, a cycle | 870 s, 21.0 s | 962 s, 23.3 s | 735 s, 17.7 s |

The figures at low input and over mismatch are listed below.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| net charge, 100 mV, 24 cycles | +141.7 pC a cycle | +177.7 pC | +39.4 pC |
| efficiency, 100 mV | 68.1% | 77.2% | 20.9% |
| code at 100 mV after 16 cycles | 0 and 1 | 0 and 1 | 0 and 1 |
| net charge, 60 mV, 24 cycles (stretch) | +42.7 pC a cycle | +57.8 pC | -35.0 pC |
| residual over 10 mismatch samples, 16 cycles | 1.49 to 2.90% in eight, 4.92% and 23.8% in two | | |

At 100 and 60 mV the code runs down to 0 and the residual stays at 28 to 76%, because the zero-current point there lies at or below code 0. In mismatch sample 5 the zero-current code lies below code 1, so the code has not arrived by cycle 15 (signoff/pending). Every run above finished at its first solver settings.

The commutation bench runs the whole top on the converter's board for six cycles at the fixed codes 2, 6, 10, 13, 16 and 22, with no calibration logic. For each code it prints the residual at pFET turn-off, the turn-off error in ns (positive while current still flows forward), EARLY and DONE before the falling clock edge, the switch overlap, the VDDC dip at turn-off and the highest V(LX). A decision counts as wrong where the residual exceeds 3% of the peak and EARLY disagrees with the current's sign, and the row commutation_decisions allows none.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| wrong decisions | 0 | 0 | 0 |
| residual at codes 2, 6, 10, 13, 16, 22 | 17.0, 9.0, 1.1, -5.1, -10.5, -22.7% | 27.5, 20.9, 14.5, 9.9, 5.3, -4.8% | 1.2, -7.7, -16.2, -22.9, -29.5, -42.6% |
| zero-current code | 10.5 | 19.2 | 2.5 |
| switch overlap, VDDC dip at pFET turn-off | 0 ns, 25.8 mV | 0 ns, 15.2 mV | 0 ns, 39.3 mV |
| highest V(LX), time above 1.65 V a cycle | 1.72 V, 0.17 ns | 1.69 V, 0.30 ns | 1.39 V, 0 ns |

The block figures are listed below.

| Figure | Value | Run |
|---|---|---|
| tauN at the middle trim code | 1353.6 ns; 725 to 1852 ns over trim codes 0 to 7 | oneshot, typical, schematic |
| ladder tauP at codes 0, 1, 16, 28, 31 | 47.7, 91.4, 128.9, 159.0, 352.7 ns | ladder, typical, schematic |
| ladder fine step, worst step error | 2.50 ns (tauP / tauN 0.00185), 0.0097 LSB | ladder, typical, schematic |
| ladder tauP / tauN at codes 0, 1, 28, 31 | 0.0353, 0.0676, 0.1175, 0.2607 | ladder, typical, schematic |
| comparator offset | 3.42 mV sigma over 10 samples | comparator, typical, schematic |
| comparator decision, 10 mV | 2.61 / 3.84 / 2.22 ns | comparator, typical / slow_cold / fast_hot, schematic |
| dead time, gate to gate | 1.33 / 1.89 / 1.08 ns | deadtime, typical / slow_cold / fast_hot, schematic |
| switch on-resistance | 144 mOhm (nFET), 1.94 Ohm (pFET) | switches, typical, schematic |
| pFET off current | 16.4 nA, 612 nA | switches, typical, fast_hot, schematic |
| bias start-up | 100% of the forced current | startup, typical / slow_cold / fast_hot, in the same signoff run |
| bias loop phase margin | 61.3 / 61.1 / 62.7 degrees, unity gain at 96 / 110 / 87 kHz | bias_loop, typical / slow_cold / fast_hot, schematic |
| power-up with the ramp forced full | NON and PON under 1.3 mV through a rising clock edge before RDY, first nFET pulse 0.41 period after RDY | powerup, typical, schematic |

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
