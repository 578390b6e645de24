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

The leaf cells are xschem schematics in cells/, written by the generators in cells/generate/. The top, spice/kaiboost.spice, wires them and holds the vertical PNP of the pFET drain, the damped supply decoupling and the estimated wire loads between blocks. The calibration logic is rtl/kaiboost_cal.sv.

## Results

Every figure below is from the schematics (no block is drawn yet) and names the run that made it. The full list of rows, with what is unmet, is signoff/pending.

The whole-converter figures come from the boost runs of `signoff run signoff/kaiboost.toml` at fast_hot (ff, 1.32 V, 70 C), the only corner at which ngspice finished them; at typical and slow_cold the runs stop with 'timestep too small' (doc/failures.rst, 2.7), so those rows have no figure and stand in signoff/pending. The block figures come from `signoff sim signoff/kaiboost.toml BENCH --corner C`.

The commutation bench runs the whole top on the converter's board for five cycles at the fixed codes 6, 16, 17, 18 and 20, with no calibration logic. For each code it prints the residual at pFET turn-off, the turn-off error in ns (positive while current still flows forward), EARLY and DONE before the falling clock edge, the switch overlap, the VDDC dip at turn-off and the highest V(LX). A decision counts as wrong where the residual exceeds 3% of the peak and EARLY disagrees with the current's sign, and the row commutation_decisions allows none. The boundary is the turn-off error at which the decision flips, the midpoint of the two codes that bracket it.

| Figure | Value | Run |
|---|---|---|
| efficiency, 200 mV | 79.5% | boost, fast_hot, 40 cycles, schematic |
| net storage power, 200 mV | 15.9 uW of 19.9 uW drawn | boost, fast_hot, 40 cycles, schematic |
| residual after calibration, 200 mV | 3.25% (23.5% at code 16 before) | boost, fast_hot, 40 cycles, schematic |
| calibration | code 16 to 8 in 10 cycles, then a 1 LSB dither | boost, fast_hot, 40 cycles, schematic |
| control and gate drive | 1.62 uW, of which logic 0.31 uW | boost, fast_hot, 40 cycles, schematic |
| net charge, 100 mV | +82.6 pC a cycle | boost, fast_hot, 24 cycles, schematic |
| net charge, 60 mV (stretch) | -31.6 pC a cycle | boost, fast_hot, 24 cycles, schematic |
| highest V(LX), time above 1.65 V | 1.71 V, 0 ns a cycle | boost, fast_hot, 40 cycles, schematic |
| CPU time of a 40-cycle run | 1960 s | boost, fast_hot, schematic |
| tauN at the middle trim code | 1364 ns, trim steps 10.4 to 12.2% | oneshot, typical, schematic |
| ladder fine LSB | 2.33 ns on average, single steps 1.2 to 3.8 ns | ladder, typical, schematic |
| comparator offset | 3.42 mV sigma over 10 samples | comparator, typical, schematic |
| comparator decision, 10 mV | 2.61 / 3.84 / 2.22 ns | comparator, typical / slow_cold / fast_hot, schematic |
| dead time, gate to gate | 1.33 / 1.89 / 1.08 ns | deadtime, typical / slow_cold / fast_hot, schematic |
| switch on-resistance | 144 mOhm (nFET), 1.94 Ohm (pFET) | switches, typical, schematic |
| pFET off current | 16.4 nA, 612 nA | switches, typical, fast_hot, schematic |
| bias start-up | 100% of the forced current | startup, typical, slow_cold and fast_hot, schematic |
| bias loop phase margin | 61.3 / 61.1 / 62.7 degrees, unity gain at 96 / 110 / 87 kHz | bias_loop, typical / slow_cold / fast_hot, schematic |
| first nFET pulse from a set done latch | 0.41 period after RDY, with NON and PON under 2 mV through one rising clock edge before RDY | powerup, typical, schematic |
| wrong zero-current decisions at fixed codes | 0 / 0 / 0 | commutation, typical / slow_cold / fast_hot, schematic |
| decision boundary, turn-off error | 0.25 ns, bracket 2.34 ns wide (codes 17 and 18) | commutation, typical, schematic |
| zero-current code, 200 mV | 17.6 / below 16 / about 8 (the list brackets it closely at typical only) | commutation, typical / slow_cold / fast_hot, schematic |
| switch overlap, VDDC dip at pFET turn-off | 0 ns; 25.6 / 15.2 / 39.2 mV | commutation, typical / slow_cold / fast_hot, schematic |
| highest V(LX), time above 1.65 V | 1.72 V, 0.17 ns a cycle / 1.69 V, 0.30 ns / 1.54 V, 0 ns | commutation, typical / slow_cold / fast_hot, schematic |
| CPU time of a commutation run | 346 / 386 / 318 s | commutation, typical / slow_cold / fast_hot, schematic |

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, xschem, Icarus Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

Two commands do all the set-up and work on a fresh machine of that kind:

| Command | What it does |
|---|---|
| `make boost` | installs the Python packages, netlists the cells, synthesises the logic and runs the converter at 200 mV, typical, 40 cycles, printing its figures |
| `make test` | the same set-up, then the pytest cases and `signoff run signoff/kaiboost.toml` |

Block benches run one at a time with `make bench-NAME` (switches, drivers, oneshot, ladder, bias, bias_loop, powerup, comparator, deadtime, startup, commutation), and the switch sizing with `python3 -m kaiboost.sizing --corner typical`.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics and symbols, and their generators in cells/generate |
| spice | kaiboost.spice, the top |
| rtl | kaiboost_cal.sv, the calibration search |
| benches | ngspice block benches |
| kaiboost | Python tools: converter bench, waveform measurements, switch sizing, logic netlist |
| tests | pytest cases, tests/cases, tests/faults (planted faults) |
| signoff | kaiboost.toml, the locked limits copy, pending |
| doc | datasheet, design review, design failure notes |
