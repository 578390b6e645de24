# ---------------------------------------------------------------------------
# driver_n.py   generator of the nFET gate driver
# ---------------------------------------------------------------------------

import sys

from schematic import GND, VDD, nmos, pmos, wire, write

PORTS = [("in", "IN"), ("out", "GN"), ("inout", "VDDC"), ("inout", "VSS")]

# ---------------------------------------------------------------------------
# Tapered inverters
# ---------------------------------------------------------------------------

# Stages ahead of the last one taper by Eq. 5.2 of Efficient Energy
# Harvesting Interface for Implantable Biosensors, Section 5.1. The last
# stage is sized for the edge rather than the full taper to keep its off
# current at 70 C low. MP4 is drawn at L 0.15 um, which halves its off
# current while GN rests low.
#          wn      ln       ngn  wp     lp       ngp  note
STAGES = [("1u",  "0.13u", 1,   "2u",  "0.13u", 1,   "input 5.9 fF at typical"),
          ("3u",  "0.13u", 1,   "6u",  "0.13u", 1,   "taper 3.2, Eq. 5.2"),
          ("10u", "0.13u", 2,   "20u", "0.13u", 4,   "taper 3.2, Eq. 5.2"),
          ("28u", "0.13u", 4,   "70u", "0.15u", 8,   "edges under 1 ns at slow_cold")]
DEVICE_NOTES = {"MP4": "L 0.15 um halves the off current at 70 C"}

nets = ["IN"] + [f"stage{index}" for index in range(1, len(STAGES))] + ["GN"]
stages = []
for index, (wn, ln, ngn, wp, lp, ngp, note) in enumerate(STAGES):
    out, inp = nets[index + 1], nets[index]
    pname, nname = f"MP{index + 1}", f"MN{index + 1}"
    stages += [pmos(pname, out, inp, VDD, wp, lp, ng=ngp, note=DEVICE_NOTES.get(pname, note)),
               nmos(nname, out, inp, GND, wn, ln, ng=ngn, note=DEVICE_NOTES.get(nname, note))]

loads = [wire(f"CW{index}", net, "2f") for index, net in enumerate(nets[1:-1], start=1)]

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else None
    sections = [("Tapered inverters", stages), ("Estimated wire loads", loads)]
    options = {"folder": folder} if folder else {}
    write("driver_n", "nFET gate driver, four tapered inverters", PORTS, sections,
          "driver_n.py", columns=2, **options)
