# ---------------------------------------------------------------------------
# sizing.py   power switch widths from measured SG13G2 devices
# ---------------------------------------------------------------------------

"""Size the nFET and pFET power switches of the converter.

The device figures per unit width come from ngspice runs of the kit's
sg13_lv devices. The widths follow the optimal-width expressions of
"Efficient Energy Harvesting Interface for Implantable Biosensors"
(Katic), Section 4.3, Eq. 4.47 to 4.52, with an off-state leakage term
added to the capacitive term, since both rise with the width.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass

# ---------------------------------------------------------------------------
# Corners and converter constants
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "typical":   Corner("typical",   "tt", 1.20, 27.0),
    "slow_cold": Corner("slow_cold", "ss", 1.08, 0.0),
    "fast_hot":  Corner("fast_hot",  "ff", 1.32, 70.0),
}

VOC_SIZING        = 0.200      # V, open circuit of the sizing point
SOURCE_RESISTANCE = 500.0      # ohm
INDUCTANCE        = 10e-6      # H
FREQUENCY         = 20e3       # Hz

# The pFET off current is taken at Vin of the 100 mV row, the smallest
# input that the leakage budget has to protect.
VDS_OFF_N   = 0.100            # V, nFET off at Vin of the sizing point
VIN_LEAK_P  = 0.050            # V, pFET off at VSD = VOUT - VIN_LEAK_P

LEAK_BUDGET_N = 0.45e-6        # W at fast_hot, over VDS_OFF_N
LEAK_BUDGET_P = 0.80e-6        # W at fast_hot, over 1.32 V - VIN_LEAK_P

NFET_LENGTH   = 0.13e-6
PFET_LENGTHS  = (0.13e-6, 0.15e-6, 0.18e-6, 0.22e-6, 0.26e-6, 0.30e-6)

# Test devices carry the finger width of the drawn arrays, so that
# narrow-width and junction-sharing effects match the layout.
FINGER_WIDTH  = 5e-6
TEST_FINGERS  = 8
ARRAY_UNITS   = 16

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class OperatingPoint:
    vin: float
    vout: float
    tau_n: float
    tau_p: float
    ipeak: float
    frequency: float


def operating_point(voc, vout, source_resistance=SOURCE_RESISTANCE,
                    inductance=INDUCTANCE, frequency=FREQUENCY):
    """Matched cycle for Rin = 2 L T / (tauN (tauN + tauP)) = Rs."""
    vin = voc / 2
    period = 1 / frequency
    ratio = vin / (vout - vin)
    tau_n = math.sqrt(2 * inductance * period / (source_resistance * (1 + ratio)))
    tau_p = tau_n * ratio
    ipeak = vin * tau_n / inductance
    return OperatingPoint(vin, vout, tau_n, tau_p, ipeak, frequency)


# ---------------------------------------------------------------------------
# Loss terms of one switch
# ---------------------------------------------------------------------------


def conduction_loss(ipeak, r_on, width, on_time, frequency):
    """Eq. 4.18 and 4.19 with R = r_on / W (r_on in ohm m)."""
    return ipeak ** 2 / 3 * (r_on / width) * on_time * frequency


def gate_loss(q_gate, width, vdd, frequency):
    """Gate charge drawn from the rail once a cycle (q_gate in C/m)."""
    return q_gate * width * vdd * frequency


def node_loss(c_drain, width, vout, frequency):
    """Share of the node X loss of Eq. 4.26 (c_drain in F/m)."""
    return 0.5 * c_drain * width * vout ** 2 * frequency


def leakage_loss(i_off, width, v_off):
    """Off-state loss over the whole period (i_off in A/m)."""
    return i_off * width * v_off


@dataclass(frozen=True)
class LossCoefficients:
    """P(W) = k1 / W + (k2 + k3) W."""
    k1: float
    k2: float
    k3: float


def coefficients(figures, on_time, v_off, point, vdd):
    k1 = conduction_loss(point.ipeak, figures.r_on, 1.0, on_time, point.frequency)
    k2 = (gate_loss(figures.q_gate, 1.0, vdd, point.frequency)
          + node_loss(figures.c_drain, 1.0, point.vout, point.frequency))
    k3 = leakage_loss(figures.i_off, 1.0, v_off)
    return LossCoefficients(k1, k2, k3)


def optimal_width(k):
    """Eq. 4.50 and 4.51, dP/dW = 0, with the leakage term in k3."""
    return math.sqrt(k.k1 / (k.k2 + k.k3))


def total_loss(k, width):
    return k.k1 / width + (k.k2 + k.k3) * width


def leakage_width_limit(i_off, v_off, budget):
    """Widest switch whose off-state loss stays within budget."""
    return budget / (i_off * v_off)


def bounded_width(k, width_limit):
    return min(optimal_width(k), width_limit)


def array_fingers(width, finger_width=FINGER_WIDTH, units=ARRAY_UNITS):
    """Even finger count of one unit, nearest to the width."""
    fingers = 2 * round(width / (finger_width * units * 2))
    return max(fingers, 2)


def taper(c_load, c_in, stages):
    """Eq. 5.1 stage count and Eq. 5.2 stage ratio for a given count."""
    ratio = c_load / c_in
    return math.log(ratio), ratio ** (1 / stages)


# ---------------------------------------------------------------------------
# Device measurement in ngspice
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class DeviceFigures:
    """Per unit width: ohm m, C/m, F/m, A/m."""
    r_on: float
    q_gate: float
    c_drain: float
    i_off: float


class MeasureError(RuntimeError):
    pass


MEASURES = ("i_on", "q_gate", "q_drain", "i_off")

_FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def parse_measures(text, names=MEASURES):
    """Values of the named measures in ngspice output.

    A failed, missing, garbled or non-finite measure raises MeasureError.
    """
    failed = [line.strip() for line in text.splitlines() if "failed" in line.lower()]
    if failed:
        raise MeasureError("ngspice measure failed: " + "; ".join(failed))

    values = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"garbled measure: {line.strip()}") from None

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("missing measure: " + ", ".join(missing))
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"measure {name} is not finite: {value}")
    return values


def device_deck(kind, length, corner, vds_on=0.050):
    """Four test devices of one kind, all in one transient.

    Every source here is a test fixture of the measurement, not part of
    the converter.
    """
    width = FINGER_WIDTH * TEST_FINGERS
    vdd = corner.vdd
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    size = f"w={width:.4g} l={length:.4g} ng={TEST_FINGERS} m=1"
    ramp = "pwl(0 {a} 10n {a} 30n {b})"

    if kind == "n":
        # The gate charge is taken while the drain falls from the rail to
        # ground, the drain charge with the gate off.
        devices = f"""
Xon   don  vdd  0    0    {model} {size}
Vdon  don  0    {vds_on}
Xq    dq   gq   0    0    {model} {size}
Vgq   gq   0    {ramp.format(a=0, b=vdd)}
Vdq   dq   0    {ramp.format(a=vdd, b=0)}
Xc    dc   0    0    0    {model} {size}
Vdc   dc   0    {ramp.format(a=0, b=vdd)}
Xoff  doff 0    0    0    {model} {size}
Vdoff doff 0    {VDS_OFF_N}
"""
    else:
        # Source and well sit on the rail and LX is the drain. The on test
        # puts LX above the rail, as when the pFET carries inductor current.
        devices = f"""
Xon   don  0    vdd  vdd  {model} {size}
Vdon  don  0    {vdd + vds_on}
Xq    dq   gq   vdd  vdd  {model} {size}
Vgq   gq   0    {ramp.format(a=0, b=vdd)}
Vdq   dq   0    {ramp.format(a=vdd, b=0)}
Xc    dc   vdd  vdd  vdd  {model} {size}
Vdc   dc   0    {ramp.format(a=vdd, b=0)}
Xoff  doff vdd  vdd  vdd  {model} {size}
Vdoff doff 0    {VIN_LEAK_P}
"""

    deck = f"""{model} per-width figures, {corner.name}
.lib cornerMOSlv.lib mos_{corner.process}
.temp {corner.temp}
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
{devices}
.tran 0.1n 60n 0 0.2n
.control
set num_threads=1
run
meas tran i_on    find i(vdon)  at=5n
meas tran q_gate  integ i(vgq)  from=5n to=55n
meas tran q_drain integ i(vdc)  from=5n to=55n
meas tran i_off   find i(vdoff) at=55n
print i_on
print q_gate
print q_drain
print i_off
.endc
.end
"""
    return deck, width


def figures_from_measures(values, width, vds_on, vdd):
    """Convert raw source currents and charges into per-width figures."""
    i_on = abs(values["i_on"])
    if i_on == 0:
        raise MeasureError("zero on-current")
    return DeviceFigures(
        r_on=vds_on / i_on * width,
        q_gate=abs(values["q_gate"]) / width,
        c_drain=abs(values["q_drain"]) / vdd / width,
        i_off=abs(values["i_off"]) / width,
    )


def run_ngspice(deck, name="device"):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    with tempfile.TemporaryDirectory(prefix="kaiboost_sizing_") as folder:
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
        path = os.path.join(folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=env,
                                capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode}: {result.stderr[-500:]}")
    return result.stdout + result.stderr


def measure_device(kind, length, corner, vds_on=0.050):
    deck, width = device_deck(kind, length, corner, vds_on)
    output = run_ngspice(deck, f"{kind}fet")
    # An error line (e.g. a missing vector) also voids the run.
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if errors:
        raise MeasureError("ngspice error: " + "; ".join(errors))
    return figures_from_measures(parse_measures(output), width, vds_on, corner.vdd)


# ---------------------------------------------------------------------------
# Sizing of both switches
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class SwitchChoice:
    kind: str
    length: float
    figures: DeviceFigures
    coefficients: LossCoefficients
    optimum: float
    limit: float
    width: float
    loss: float


def size_nfet(corner, point, measure=measure_device):
    figures = measure("n", NFET_LENGTH, corner)
    leak_ff = measure("n", NFET_LENGTH, CORNERS["fast_hot"])
    k = coefficients(figures, point.tau_n, VDS_OFF_N, point, corner.vdd)
    limit = leakage_width_limit(leak_ff.i_off, VDS_OFF_N, LEAK_BUDGET_N)
    width = bounded_width(k, limit)
    return SwitchChoice("n", NFET_LENGTH, figures, k, optimal_width(k), limit,
                        width, total_loss(k, width))


def size_pfet(corner, point, measure=measure_device):
    """Sweep the length and keep the one with the least loss in bound."""
    fast_hot = CORNERS["fast_hot"]
    v_off_ff = fast_hot.vdd - VIN_LEAK_P
    candidates = []
    for length in PFET_LENGTHS:
        figures = measure("p", length, corner)
        leak_ff = measure("p", length, fast_hot)
        k = coefficients(figures, point.tau_p, corner.vdd - VIN_LEAK_P, point, corner.vdd)
        limit = leakage_width_limit(leak_ff.i_off, v_off_ff, LEAK_BUDGET_P)
        width = bounded_width(k, limit)
        candidates.append(SwitchChoice("p", length, figures, k, optimal_width(k),
                                       limit, width, total_loss(k, width)))
    return candidates, min(candidates, key=lambda choice: choice.loss)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------


def format_row(choice, chosen):
    f = choice.figures
    return (f"{choice.kind}FET    {choice.length * 1e6:5.2f}  {f.r_on * 1e6:8.1f}  "
            f"{f.q_gate * 1e9:6.3f}  {f.c_drain * 1e9:6.3f}  {f.i_off * 1e6:9.2f}  "
            f"{choice.optimum * 1e3:6.3f}  {choice.limit * 1e3:6.3f}  "
            f"{choice.width * 1e3:6.3f}  {choice.loss * 1e6:5.3f}"
            + ("  *" if chosen else ""))


def format_array(choice):
    fingers = array_fingers(choice.width)
    drawn = ARRAY_UNITS * fingers * FINGER_WIDTH
    return (f"{choice.kind}FET: W {choice.width * 1e3:.3f} mm, L {choice.length * 1e6:.2f} um, "
            f"drawn {ARRAY_UNITS} x ng={fingers} x {FINGER_WIDTH * 1e6:g} um = "
            f"{drawn * 1e3:.3f} mm")


def report(corner, point, nfet, pfet_candidates, pfet):
    lines = [
        f"corner {corner.name}: {corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C",
        f"Voc {VOC_SIZING * 1e3:.0f} mV, Vin {point.vin * 1e3:.0f} mV, "
        f"tauN {point.tau_n * 1e6:.3f} us, tauP {point.tau_p * 1e9:.1f} ns, "
        f"Ipeak {point.ipeak * 1e3:.2f} mA, f {point.frequency / 1e3:.0f} kHz",
        "",
        "switch   L      Ron       Qg      Cd      Ioff       Wopt    Wleak   W       P",
        "         um     ohm um    fC/um   fF/um   pA/um      mm      mm      mm      uW",
        format_row(nfet, True),
    ]
    lines += [format_row(c, c is pfet) for c in pfet_candidates]
    lines += [
        "",
        f"Ioff is taken at the corner, nFET at VDS {VDS_OFF_N * 1e3:.0f} mV and pFET at "
        f"VSD = vdd - {VIN_LEAK_P * 1e3:.0f} mV.",
        "Wleak is the widest switch within its leakage budget at fast_hot.",
        "",
        format_array(nfet),
        format_array(pfet),
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the power switches.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical")
    args = parser.parse_args(argv)

    corner = CORNERS[args.corner]
    point = operating_point(VOC_SIZING, corner.vdd)
    nfet = size_nfet(corner, point)
    candidates, pfet = size_pfet(corner, point)
    print(report(corner, point, nfet, candidates, pfet))
    return 0


if __name__ == "__main__":
    sys.exit(main())
