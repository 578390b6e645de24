# ---------------------------------------------------------------------------
# driver_p.py   generator of the pFET gate driver
# ---------------------------------------------------------------------------

import sys

from schematic import GND, VDD, nmos, pmos, wire, write

PORTS = [("in", "IN"), ("out", "GP"), ("inout", "VDDC"), ("inout", "VSS")]

# ---------------------------------------------------------------------------
# Tapered inverters
# ---------------------------------------------------------------------------

# Stages ahead of the last one taper by Eq. 5.2 of Efficient Energy
# Harvesting Interface for Implantable Biosensors, Section 5.1. MN3 is kept
# narrow because it leaks while GP rests high.
#          wn      ln       ngn  wp     lp       ngp  note
STAGES = [("1u",  "0.13u", 1,   "2u",  "0.13u", 1,   "input 5.9 fF at typical"),
          ("4u",  "0.13u", 1,   "8u",  "0.13u", 2,   "taper 4, Eq. 5.2"),
          ("16u", "0.13u", 4,   "32u", "0.13u", 4,   "edges under 1.1 ns at slow_cold")]
DEVICE_NOTES = {"MN3": "kept narrow, leaks while GP rests high"}

nets = ["IN"] + [f"stage{index}" for index in range(1, len(STAGES))] + ["GP"]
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
    write("driver_p", "pFET gate driver, three tapered inverters", PORTS, sections,
          "driver_p.py", columns=2, **options)
