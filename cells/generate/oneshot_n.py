# ---------------------------------------------------------------------------
# oneshot_n.py   generator of the nFET on-time one-shot
# ---------------------------------------------------------------------------

from schematic import GND, VDD, inverter, mim, nand, nmos, pmos, wire, main

PORTS = [("in", "CLK"), ("in", "EN"), ("in", "RST_N"), ("in", "TRIM0"), ("in", "TRIM1"),
         ("in", "TRIM2"), ("in", "IBIAS"), ("in", "RDY"), ("out", "NON"),
         ("inout", "VDDC"), ("inout", "VSS")]

# ---------------------------------------------------------------------------
# Ramp
# ---------------------------------------------------------------------------

# tauN = C V / I with I = 25 x 20 nA = 0.5 uA and V near half the rail.
# The base capacitor sets 0.6 of the middle-code capacitance and the trim
# bits add 0.1, 0.2 and 0.4 of it, so TRIM = 4 gives 1.35 us and every
# step is about 10%.
BASE_SIDE = "24.6u"
TRIM_SIDES = ("10.07u", "14.24u", "20.08u")

ramp = [
    pmos("MPB", "IBIAS", "IBIAS", VDD, "0.3u", "4u", note="reference side, 20 nA, long L for matching"),
    pmos("MPC", "CHG", "IBIAS", VDD, "7.5u", "4u", ng=5, note="x25 of the reference, 0.5 uA"),
    pmos("MPS", "T", "RSTT", "CHG", "0.6u", "0.13u", note="charges while the clock is high"),
    nmos("MNR", "T", "RSTT", GND, "0.6u", "0.13u", note="empties the ramp while the clock is low"),
    mim("CT", "T", GND, BASE_SIDE, note="0.6 of the middle-code ramp, 910 fF"),
] + [
    item for bit, side in enumerate(TRIM_SIDES) for item in (
        mim(f"CT{bit}", "T", f"TB{bit}", side, note=f"trim bit {bit}, {0.1 * 2 ** bit:.1f} of the ramp"),
        nmos(f"MNT{bit}", f"TB{bit}", f"TRIM{bit}", GND, "1u", "0.13u", note="trim switch"),
    )
]

# ---------------------------------------------------------------------------
# Trip and pulse logic
# ---------------------------------------------------------------------------

# The ramp itself holds the end of the pulse: it stays full until the clock
# falls, so NON cannot fire twice in one period and no latch is needed. A
# done latch set by the slowly tripping ramp stopped the converter runs with
# 'timestep too small' at its set and at its clear. Once the trip starts,
# MPFB fills the ramp, because the ramp alone is then only a few mV past the
# trip and the nFET's turn-off edge 2 ns later pulled NON high again.
logic = (
    [pmos("MPFB", "T", "TRIPB", VDD, "0.15u", "0.13u", note="hysteresis, fills the tripped ramp")]
    + inverter("TRIP", "TRIPB", "T", wn="0.3u", wp="0.6u", l="0.5u", note="trip near half the rail")
    + inverter("CK1", "CLKB", "CLK", note="clock input")
    + inverter("CK2", "CLKI", "CLKB", note="clock input")
    + nand("GO", "GOB", ["EN", "RDY", "RST_N"], note="enable, bias ready and reset")
    + inverter("GO", "GO", "GOB", note="minimum logic")
    + nand("RS", "RSTT", ["CLKI", "GO"], note="ramp runs with the clock high and enabled")
    + nand("FIRE", "NONB", ["CLKI", "GO", "TRIPB"], note="high clock, enabled, ramp not tripped")
    + inverter("OUT", "NON", "NONB", wn="1u", wp="2u", note="drives the ladder and the dead-time gate")
)

loads = [wire(f"CW{index}", net, "0.5f") for index, net in enumerate(
    ["CHG", "TRIPB", "CLKB", "CLKI", "RSTT", "GOB", "GO", "NONB", "TB0", "TB1", "TB2"])] + [wire("CWT", "T", "2f"), wire("CWN", "NON", "1f")]

if __name__ == "__main__":
    sections = [("Ramp", ramp), ("Trip and pulse logic", logic), ("Estimated wire loads", loads)]
    main("oneshot_n", "nFET on-time one-shot", PORTS, sections, "oneshot_n.py")
