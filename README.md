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

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, xschem, Icarus Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

Two commands do all the set-up and work on a fresh machine of that kind:

| Command | What it does |
|---|---|
| `make boost` | installs the Python packages, netlists the cells, synthesises the logic and runs the converter at 200 mV, typical, 40 cycles, printing its figures |
| `make test` | the same set-up, then the pytest cases and `signoff run signoff/kaiboost.toml` |

Block benches run one at a time with `make bench-NAME` (switches, drivers, oneshot, ladder, bias, powerup, comparator, deadtime, startup), and the switch sizing with `python3 -m kaiboost.sizing --corner typical`.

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
