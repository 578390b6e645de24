# ---------------------------------------------------------------------------
# driver_n.py   generator of the nFET gate driver
# ---------------------------------------------------------------------------

from schematic import main, tapered_chain, wire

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
stages = tapered_chain(STAGES, nets, DEVICE_NOTES)

loads = [wire(f"CW{index}", net, "2f") for index, net in enumerate(nets[1:-1], start=1)]

if __name__ == "__main__":
    sections = [("Tapered inverters", stages), ("Estimated wire loads", loads)]
    main("driver_n", "nFET gate driver, four tapered inverters", PORTS, sections,
          "driver_n.py", columns=2)
