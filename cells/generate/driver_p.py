# ---------------------------------------------------------------------------
# driver_p.py   generator of the pFET gate driver
# ---------------------------------------------------------------------------

from schematic import main, tapered_chain, wire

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
stages = tapered_chain(STAGES, nets, DEVICE_NOTES)

loads = [wire(f"CW{index}", net, "2f") for index, net in enumerate(nets[1:-1], start=1)]

if __name__ == "__main__":
    sections = [("Tapered inverters", stages), ("Estimated wire loads", loads)]
    main("driver_p", "pFET gate driver, three tapered inverters", PORTS, sections,
          "driver_p.py", columns=2)
