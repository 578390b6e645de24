# ---------------------------------------------------------------------------
# boost.py   whole-converter bench on its board
# ---------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from kaiboost import measure, rawfile

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOGIC = ROOT / "build/logic/kaiboost_cal.spice"
RTL = ROOT / "rtl/kaiboost_cal.sv"

# ---------------------------------------------------------------------------
# Board and run
# ---------------------------------------------------------------------------

PERIOD        = 50e-6     # 20 kHz clock
FIRST_EDGE    = 20e-6     # first rising clock edge, after reset
WINDOW        = 8         # whole periods integrated at the end
SOURCE_OHM    = 500.0
EDGE          = 10e-9     # clock and control edges
LOGIC_EDGE    = 1e-9      # edges into the logic's input buffers
CODE_OHM      = 3e3       # output resistance of a kit buffer on a code line
STRESS_VOLTS  = 1.65      # thin-oxide rating on node X
MAX_STEP      = 1e-6      # explicit, as ngspice would cap it at the print step
FINE_STEP     = 10e-9     # time grid while the converter switches
MID_STEP      = 20e-9     # time grid where a trimmed tauN can end
COARSE_STEP   = 50e-9     # time grid along the one-shot's ramp
LOAD_GUESS    = 0.7       # efficiency assumed when sizing the load
LOAD_FLOOR_V  = 0.08      # no load below this open-circuit voltage
BAND_V        = 0.15      # lowest open-circuit voltage of the 200 mV band

# Share of the available power stored at 200 mV, from 40-cycle runs of the
# boost deck at each corner, so that the load holds the rail through a run
STORED_SHARE = {"typical": 0.89, "slow_cold": 0.89, "fast_hot": 0.81}


# Solver settings of the converter run, each tried only after the one
# before loses the time step (doc/failures.rst, 2.13 and 2.21)
TOLERANCES = ".option reltol=1e-3 chgtol=1e-15"
CONVERTER_OPTIONS = ["", "rshunt=1e12", "gmin=1e-10", "method=trap"]

# Solver settings of the logic's energy run, tried in turn
LOGIC_OPTIONS = ["", "rshunt=1e12", "method=trap", "reltol=1e-3"]

# Grid windows after each rising clock edge: start, stop, step. The 20 ns
# windows carry the nFET turn-off and the pFET pulse where tauN ends at
# 0.75 or 2.4 us, with the passives set against the transistors.
GRID = [
    (-20e-9,  200e-9,   FINE_STEP),     # rising edge and nFET turn-on
    (200e-9,  0.7e-6,   COARSE_STEP),   # one-shot ramp
    (0.7e-6,  1.05e-6,  MID_STEP),      # short tauN
    (1.05e-6, 2.0e-6,   FINE_STEP),     # nFET turn-off, pFET pulse, strobe
    (2.0e-6,  2.8e-6,   MID_STEP),      # long tauN
    (PERIOD / 2 - 20e-9, PERIOD / 2 + 100e-9, FINE_STEP),   # falling edge and code step
]


@dataclass
class Run:
    voc: float
    cycles: int
    vdd: float
    folder: Path
    header: Path
    netlist: Path
    calibrate: bool = True
    code: int = 16
    trim: int = 4
    corner: str = ""


def load_ohm(voc, vdd, corner=None):
    """Storage load that holds the rail within a few mV over a run."""
    if voc < LOAD_FLOOR_V:
        return None
    available = voc ** 2 / (4 * SOURCE_OHM)
    share = STORED_SHARE.get(corner, LOAD_GUESS) if voc >= BAND_V else LOAD_GUESS
    return vdd ** 2 / (share * available)


def _bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def time_grid(run):
    """Breakpoints wherever a block can switch, as a source that drives 1 GOhm.

    Inside a long step the one-shot's trip, the ladder and the latches can
    switch, and ngspice then takes the whole event in one step and may land
    a latch in its other state. Each breakpoint costs about four time
    points, so the grid is fine only around reset, the clock edges and the
    end of the nFET pulse, and coarse along the one-shot's ramp.
    """
    windows = [(0.5e-6, 5e-6, FINE_STEP)]
    for cycle in range(run.cycles):
        edge = FIRST_EDGE + cycle * PERIOD
        windows += [(edge + start, edge + stop, step) for start, stop, step in GRID]
    instants = sorted({round(start + index * step, 13) for start, stop, step in windows
                       for index in range(int(round((stop - start) / step)) + 1)})
    pairs = [f"{instant:.10g} {1e-3 * (index % 2):g}" for index, instant in enumerate(instants)]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "Vgrid grid 0 PWL(0 0 " + "\n+ ".join(rows) + ")\nRgrid grid 0 1G\n"


def run_end(run):
    """End of the last measured window, which is the next rising edge.

    The run stops there. A rising edge inside the run but outside the time
    grid starts an nFET pulse that ngspice steps across in 100 ns steps, and
    Newton then fails on the one-shot's ramp.
    """
    return FIRST_EDGE + run.cycles * PERIOD


def board(run):
    """The converter's surroundings as SPICE lines."""
    vdd, stop = run.vdd, run_end(run)
    load = load_ohm(run.voc, vdd, run.corner)
    trims = " ".join("store" if bit else "0" for bit in _bits(run.trim, 3))
    lines = f"""
* generator and input reservoir
Vgen    gen_oc 0     {run.voc}
Rgen    gen_oc gen_r {SOURCE_OHM}
Vsource gen_r  gen   0
Cres    gen    res_e 1u
Rres    res_e  0     10m

* inductor with winding capacitance and core loss
Vind    gen    ind_a 0
Lind    ind_a  ind_b 10u
Rind    ind_b  lx_b  0.3
Cwind   gen    wind  2p
Rwind   wind   lx_b  10
Rcore   gen    lx_b  20k

* pads and bond wires
Llx     lx_b   lx_p  1n
Rlx     lx_p   lx    50m
Clx     lx     esd   1.5p
Resd    esd    vss   3
Lvout   store  vo_p  1n
Rvout   vo_p   vout  50m
Vctrl   store  vc_a  0
Lvddc   vc_a   vc_p  1n
Rvddc   vc_p   vddc  50m
Lvss    0      vs_p  1n
Rvss    vs_p   vss   50m

* storage and sensor load
Vstore  store  sto_a 0
Cstore  sto_a  sto_e 1u
Rstore  sto_e  0     10m
{f"Rload   store  0     {load:.6g}" if load else "* no load at this input"}

* clock, enable and reset
Vclk    clk_s  0     PULSE(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Rclk    clk_s  clk   1k
Ven     en_s   0     {vdd}
Ren     en_s   en    1k
Vrst    rst_s  0     PWL(0 {vdd} 1u {vdd} {1e-6 + EDGE} 0 4u 0 {4e-6 + EDGE} {vdd})
Rrst    rst_s  rst_n 1k

* converter
XDUT lx vout vddc vss clk en rst_n {trims}
+ code0 code1 code2 code3 code4 early done kaiboost

* calibration logic in Icarus, with a kit buffer's pin capacitance on its
* inputs and a kit buffer's output resistance on its outputs. Kit buffers
* in their place cost about 18% of a cycle and changed no figure.
Cin_clk    clk   vss 3f
Cin_rst    rst_n vss 3f
Cin_en     en    vss 3f
Cin_early  early vss 3f
Cin_done   done  vss 3f
Vcal    cal_a  0     {vdd if run.calibrate else 0}
Vcode   cin_a  0     0
Vcode1  cin_b  0     {vdd}
Aadc [clk rst_n en cal_a early done {" ".join("cin_b" if bit else "cin_a" for bit in reversed(_bits(run.code, 5)))}]
+ [d_clk d_rst d_en d_cal d_early d_done d_ci4 d_ci3 d_ci2 d_ci1 d_ci0] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=2n fall_delay=2n
Acal [d_clk d_rst d_en d_cal d_early d_done d_ci4 d_ci3 d_ci2 d_ci1 d_ci0]
+ [d_c4 d_c3 d_c2 d_c1 d_c0] null calibration
.model calibration d_cosim simulation="ivlng" sim_args=["kaiboost_cal.vvp"]
Adac [d_c4 d_c3 d_c2 d_c1 d_c0] [c4_a c3_a c2_a c1_a c0_a] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n
""" + "\n".join(f"Rcode{bit}   c{bit}_a code{bit} {CODE_OHM:g}" for bit in range(5)) + f"""

* time grid
{time_grid(run)}
.ic v(store)={vdd} v(sto_a)={vdd} v(gen)={run.voc / 2} v(res_e)=0 v(sto_e)=0
.tran 1n {stop:.9g} 0 {MAX_STEP:.3g}
.save v(gen) i(Vsource) v(store) i(Vstore) i(Vctrl) i(Vind) v(lx) v(xdut.gp) v(clk)
.save v(code0) v(code1) v(code2) v(code3) v(code4)
"""
    return lines, load


def deck(run, options=""):
    # reltol 1e-3 takes about a seventh of the time points of 1e-4. A charge
    # tolerance of 1 fC keeps latches of a few fF from flipping between time
    # points, which the default 10 fC allowed. ngspice drops trtol to 1 when
    # the deck holds XSPICE devices. Setting it back to 7 halves the time
    # points of a cycle, but runs then lost the time step at the slow trips
    # of the ramps within a few cycles, so trtol stays at 1.
    lines, load = board(run)
    text = f"""* kaiboost whole-converter run
.include {run.header}
{TOLERANCES} {options}
.include {run.netlist}
.include {ROOT / "spice/kaiboost.spice"}
{lines}
.control
set num_threads=1
set filetype=binary
run
write converter.raw
.endc
.end
"""
    return text, load


def logic_deck(run, options=""):
    """The synthesised logic in kit transistors, dithering at 20 kHz.

    Its sources have 1 ns edges, because 10 ns edges into the kit buffers
    stopped ngspice with 'timestep too small' at random input edges.
    """
    vdd = run.vdd
    periods = 4
    return f"""* kaiboost calibration logic energy
.include {run.header}
.option chgtol=1e-15 {options}
.include {STDCELLS}
.include {LOGIC}

Vlogic  vlogic 0 {vdd}
Vdrive  vdrive 0 {vdd}
Vclk    clk_s  0 PULSE(0 {vdd} 10u {LOGIC_EDGE} {LOGIC_EDGE} {PERIOD / 2 - LOGIC_EDGE} {PERIOD})
Vrst    rst_s  0 PWL(0 {vdd} 1u {vdd} {1e-6 + LOGIC_EDGE} 0 4u 0 {4e-6 + LOGIC_EDGE} {vdd})
Vearly  early_s 0 PULSE(0 {vdd} 12u {LOGIC_EDGE} {LOGIC_EDGE} {PERIOD - LOGIC_EDGE} {2 * PERIOD})
Xb1 clk   clk_s   vdrive 0 sg13g2_buf_1
Xb2 rst_n rst_s   vdrive 0 sg13g2_buf_1
Xb3 early early_s vdrive 0 sg13g2_buf_1
Xlogic clk rst_n vdrive vdrive early vdrive 0 0 0 0 0
+ code0 code1 code2 code3 code4 vlogic 0 kaiboost_cal
Cload0 code0 0 5f
Cload1 code1 0 5f
Cload2 code2 0 5f
Cload3 code3 0 5f
Cload4 code4 0 5f

.tran 1n {10e-6 + periods * PERIOD:.9g} 0 1u
.control
set num_threads=1
run
meas tran logic_avg avg i(Vlogic) from={10e-6 + 2 * PERIOD:.9g} to={10e-6 + periods * PERIOD:.9g}
let logic_uw = -logic_avg * {vdd} * 1e6
print logic_uw
.endc
.end
"""


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

class LostStep(RuntimeError):
    """ngspice stopped with 'timestep too small'."""

    def __init__(self, text, seconds):
        super().__init__(text)
        self.seconds = seconds


def _spice(folder, name, text):
    path = folder / name
    path.write_text(text)
    log = path.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = log.read_text(errors="replace")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if "timestep too small" in output.lower():
        raise LostStep(f"ngspice lost the time step on {path}; see {log}", seconds)
    if result.returncode != 0 or "simulation interrupted" in output.lower():
        raise RuntimeError(f"ngspice failed on {path}; see {log}")
    return output, seconds


def _spice_in_turn(folder, stem, text_of, settings):
    """The first run of text_of(options) that keeps its time step.

    Returns its output, the CPU seconds of every attempt, the attempt's
    number from 1 and its deck's name. A lost step on the last settings
    fails.
    """
    seconds = 0.0
    for attempt, options in enumerate(settings, start=1):
        name = f"{stem}{attempt if attempt > 1 else ''}.sp"
        try:
            output, spent = _spice(folder, name, text_of(options))
        except LostStep as lost:
            seconds += lost.seconds
            if attempt == len(settings):
                raise
            continue
        return output, seconds + spent, attempt, name


def logic_power_uw(run):
    """The logic's power and the CPU seconds of every attempt.

    The kit cells lose the time step at a clock edge in some mismatch
    samples, each under other solver settings, so the short run is repeated
    with the next settings of LOGIC_OPTIONS until one finishes.
    """
    output, seconds, _, name = _spice_in_turn(run.folder, "logic", lambda options: logic_deck(run, options),
                                              LOGIC_OPTIONS)
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "logic_uw" and words[1] == "=":
            try:
                return float(words[2]), seconds
            except ValueError:
                break
    raise RuntimeError(f"the logic run printed no power; see {run.folder / name}")


def compile_logic(folder):
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "kaiboost_cal.vvp"), str(RTL)], check=True)


def figures(run, waves, load, logic_uw):
    """Every printed figure of one whole-converter run."""
    time = waves["time"]
    vdd = run.vdd
    starts = [FIRST_EDGE + cycle * PERIOD for cycle in range(run.cycles)]
    begin, end = starts[-WINDOW], starts[-1] + PERIOD
    span = end - begin
    if time[-1] < end:
        raise measure.MeasureError(f"the run stopped at {time[-1]:.6g} s, before the window's end")

    store = waves["v(store)"]
    into_store = waves["i(vstore)"] + (store / load if load else 0.0)
    store_energy = measure.integral(time, store * into_store, begin, end)
    store_charge = measure.integral(time, into_store, begin, end)
    source_energy = measure.integral(time, waves["v(gen)"] * waves["i(vsource)"], begin, end)
    control_energy = measure.integral(time, store * waves["i(vctrl)"], begin, end)
    logic_energy = logic_uw * 1e-6 * span

    residuals = measure.residuals_pct(time, waves["i(vind)"], waves["v(xdut.gp)"], vdd, starts)
    bits = [waves[f"v(code{bit})"] for bit in range(5)]
    words = measure.codes(time, bits, vdd, [start + 1e-6 for start in starts])
    lx = waves["v(lx)"]

    return words, {
        "efficiency_pct":      measure.efficiency_pct(store_energy, logic_energy, source_energy),
        "p_store_uw":          1e6 * (store_energy - logic_energy) / span,
        "p_source_uw":         1e6 * source_energy / span,
        "net_charge_pc":       measure.net_charge_pc(store_charge, logic_energy, vdd, WINDOW),
        "residual_pct":        max(residuals[-WINDOW:]),
        "residual_before_pct": residuals[0],
        "settle_cycles":       measure.settle_cycles(words, WINDOW),
        "dither_lsb":          measure.dither_lsb(words, WINDOW),
        "code_first":          words[0],
        "code_last":           words[-1],
        "control_uw":          1e6 * (control_energy + logic_energy) / span,
        "logic_uw":            logic_uw,
        "rail_drift_mv":       1e3 * (store[-1] - store[0]),
        "lx_max_v":            float(lx.max()),
        "lx_min_v":            float(lx.min()),
        "lx_above_ns":         1e9 * measure.time_above(time, lx, STRESS_VOLTS, begin, end) / WINDOW,
    }


def simulate(run):
    compile_logic(run.folder)
    logic_uw, logic_seconds = logic_power_uw(run)
    # A run that loses the time step is repeated with the next settings, and
    # fails after the last, so every run has a bounded time.
    load = load_ohm(run.voc, run.vdd, run.corner)
    _, seconds, attempt, _ = _spice_in_turn(run.folder, "converter", lambda options: deck(run, options)[0],
                                            CONVERTER_OPTIONS)
    waves = rawfile.read(run.folder / "converter.raw")
    words, result = figures(run, waves, load, logic_uw)
    result["solver_attempt"] = attempt
    result["cpu_s"] = seconds + logic_seconds
    result["cpu_per_cycle_s"] = seconds / run.cycles
    return result, words


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    environment = os.environ
    try:
        run = Run(voc=float(environment["SIGNOFF_VOC"]), cycles=int(float(environment["SIGNOFF_CYCLES"])),
                  vdd=float(environment["SIGNOFF_VDD"]), folder=Path(environment["SIGNOFF_DIR"]),
                  header=Path(environment["SIGNOFF_HEADER"]), netlist=Path(environment["SIGNOFF_NETLIST"]),
                  trim=int(float(environment.get("SIGNOFF_TRIM", 4))),
                  corner=environment.get("SIGNOFF_CORNER", ""))
    except KeyError as missing:
        print(f"boost: the environment lacks {missing}", file=sys.stderr)
        return 2
    if run.cycles < 2 * WINDOW:
        print(f"boost: a run needs at least {2 * WINDOW} cycles", file=sys.stderr)
        return 2

    # open loop with the code as a pin
    if "SIGNOFF_CODE" in environment:
        run.calibrate, run.code = False, int(float(environment["SIGNOFF_CODE"]))

    result, words = simulate(run)
    print("code by cycle: " + " ".join(map(str, words)))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
