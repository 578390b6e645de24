# ---------------------------------------------------------------------------
# oneshot_n.py   generator of the nFET on-time one-shot
# ---------------------------------------------------------------------------

from schematic import GND, VDD, inverter, mim, nand, nmos, nor, pmos, wire, main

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
    pmos("MPS", "T", "NONB", "CHG", "0.6u", "0.13u", note="charges only while NON is high"),
    nmos("MNR", "T", "NONB", GND, "0.6u", "0.13u", note="empties the ramp between pulses"),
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

# The long trip inverter limits its crowbar current while the ramp passes
# slowly through half the rail. The latch is re-armed two gates after the
# clock falls, so the pulse gate has closed before it opens again.
logic = (
    inverter("TRIP", "TRIPB", "T", wn="0.3u", wp="0.6u", l="0.5u", note="trip near half the rail")
    + inverter("SET", "SET", "TRIPB", note="minimum logic")
    + inverter("CK1", "CLKB", "CLK", note="clock input")
    + inverter("CK2", "CLKI", "CLKB", note="clock input")
    + inverter("CK3", "CLKX", "CLKI", note="re-arm delay")
    + inverter("CK4", "CLKD", "CLKX", note="re-arm delay")
    + nand("CLR", "CLR", ["CLKD", "RST_N"], note="clears the latch with the clock low or reset")
    + nor("DN", "DONE", ["CLR", "DONEB"], note="done latch")
    + nor("DB", "DONEB", ["SET", "DONE"], note="done latch")
    + nand("GO", "GOB", ["EN", "RDY", "RST_N"], note="enable, bias ready and reset")
    + inverter("GO", "GO", "GOB", note="minimum logic")
    + nand("FIRE", "NONB", ["CLKI", "GO", "DONEB"], note="high clock, armed and enabled")
    + inverter("OUT", "NON", "NONB", wn="1u", wp="2u", note="drives the ladder and the dead-time gate")
)

loads = [wire(f"CW{index}", net, "0.5f") for index, net in enumerate(
    ["CHG", "TRIPB", "SET", "CLKB", "CLKI", "CLKX", "CLKD", "CLR", "DONE", "DONEB", "GOB", "GO", "NONB",
     "TB0", "TB1", "TB2"])] + [wire("CWT", "T", "2f"), wire("CWN", "NON", "1f")]

if __name__ == "__main__":
    sections = [("Ramp", ramp), ("Trip and pulse logic", logic), ("Estimated wire loads", loads)]
    main("oneshot_n", "nFET on-time one-shot", PORTS, sections, "oneshot_n.py")
