# ---------------------------------------------------------------------------
# ladder_p.py   generator of the pFET on-time ladder
# ---------------------------------------------------------------------------

from schematic import GND, VDD, inverter, mim, nand, nmos, nor, pmos, transmission, wire, main

PORTS = [("in", "START")] + [("in", f"CODE{bit}") for bit in range(5)] + [
    ("in", "IBIAS"), ("in", "RDY"), ("out", "PON"), ("inout", "VDDC"), ("inout", "VSS")]

# ---------------------------------------------------------------------------
# Code map
# ---------------------------------------------------------------------------

# Each rung charges its own capacitor from its own 1 uA source to half the
# rail, so a rung adds C V / I. Side lengths of the MIM per rung, in um:
# rung 0 ends code 0 (tauP / tauN = 0.035), rungs 1 to 4 are coarse steps
# up to the fine segment, rungs 5 to 28 are the fine segment of one unit
# capacitor each (2.5 ns with the rung's own wiring and gate load), and
# rungs 29 to 31 are coarse steps out to tauP / tauN = 0.26.
RUNG_SIDES = (["5.83u"] + ["3.0u"] * 4 + ["1.39u"] * 24 + ["7.43u"] * 3)

# ---------------------------------------------------------------------------
# Start and output
# ---------------------------------------------------------------------------

# START high arms the chain and holds it empty. Its fall starts rung 0,
# and the end of the selected rung disarms the chain, which empties it
# again, so the chain never rests full and the DC state is unique.
control = (
    [pmos("MPB", "IBIAS", "IBIAS", VDD, "0.3u", "4u", note="reference side, 20 nA, long L for matching")]
    + inverter("ST", "STARTB", "START", note="minimum logic")
    + nor("CLR", "CLR", ["SEL", "START"], note="selected rung done, START low")
    + nor("ARM", "ARM", ["CLR", "ARMB"], note="arm latch")
    + nor("ARB", "ARMB", ["START", "ARM"], note="arm latch")
    + nand("GO", "A0", ["ARM", "STARTB", "RDY"], note="armed, START low, bias ready")
    + inverter("GO", "RUN", "A0", note="minimum logic")
    + nand("PON", "PONB", ["RUN", "SEL", "ARM"], note="ARM closes PON before the chain refills")
    + inverter("PON", "PON", "PONB", wn="0.6u", wp="1.2u", note="drives the dead-time gate")
)

# ---------------------------------------------------------------------------
# Rungs
# ---------------------------------------------------------------------------

# Rung k runs while A(k) is low: its source charges R(k), and B(k) falls
# once R(k) passes half the rail, which starts rung k + 1. A high A(k)
# empties R(k), so a reset ripples down the chain.
rungs = []
for rung, side in enumerate(RUNG_SIDES):
    go, ramp, done = f"A{rung}", f"R{rung}", f"A{rung + 1}"
    rungs += [
        pmos(f"MPI{rung}", f"S{rung}", "IBIAS", VDD, "3.75u", "1u", note="x50 of the reference, 1 uA"),
        pmos(f"MPS{rung}", ramp, go, f"S{rung}", "0.3u", "0.13u", note="runs while A is low"),
        nmos(f"MNR{rung}", ramp, go, GND, "0.3u", "0.13u", note="empties the rung"),
        mim(f"C{rung}", ramp, GND, side, note="rung delay, see the code map"),
    ] + inverter(f"D{rung}", done, ramp, wn="0.15u", wp="0.3u", l="0.13u", note="trip near half the rail")

# ---------------------------------------------------------------------------
# Tap select
# ---------------------------------------------------------------------------

# A binary tree of transmission gates passes A(k + 1), the end of rung k,
# for code k. CODE0 selects at the leaves.
select = []
for bit in range(5):
    select += inverter(f"C{bit}", f"CB{bit}", f"CODE{bit}", note="select complement")
level = [f"A{rung + 1}" for rung in range(32)]
for bit in range(5):
    merged = []
    for pair in range(len(level) // 2):
        out = "SEL" if len(level) == 2 else f"M{bit}_{pair}"
        select += transmission(f"L{bit}_{pair}_0", level[2 * pair], out, f"CB{bit}", f"CODE{bit}", note="code bit low")
        select += transmission(f"L{bit}_{pair}_1", level[2 * pair + 1], out, f"CODE{bit}", f"CB{bit}", note="code bit high")
        merged.append(out)
    level = merged

loads = ([wire(f"CWR{rung}", f"R{rung}", "1f") for rung in range(32)]
         + [wire(f"CWA{rung}", f"A{rung + 1}", "1f") for rung in range(32)]
         + [wire(f"CWM{index}", net, "0.5f") for index, net in enumerate(
             [f"M{bit}_{pair}" for bit in range(4) for pair in range(16 >> bit)]
             + ["SEL", "STARTB", "A0", "RUN", "PONB", "CLR", "ARM", "ARMB"] + [f"CB{bit}" for bit in range(5)])]
         + [wire("CWP", "PON", "1f")])

if __name__ == "__main__":
    sections = [("Start and output", control), ("Rungs", rungs), ("Tap select", select),
                ("Estimated wire loads", loads)]
    main("ladder_p", "pFET on-time ladder", PORTS, sections, "ladder_p.py", columns=8)
