# ---------------------------------------------------------------------------
# power_nfet.py   generator of the nFET power switch
# ---------------------------------------------------------------------------

from schematic import nmos, main

PORTS = [("inout", "LX"), ("in", "GN"), ("inout", "VSS")]

# ---------------------------------------------------------------------------
# Unit fingers
# ---------------------------------------------------------------------------

# The sizing tool asks for 4.26 mm at typical from Eq. 4.50 with leakage
# added (Efficient Energy Harvesting Interface for Implantable Biosensors,
# Section 4.3). Sixteen units of 270 um give 4.32 mm in 5 um fingers.
UNITS = 16
UNIT_WIDTH = "270u"
FINGERS = 54
LENGTH = "0.13u"

units = [nmos(f"M{unit}", "LX", "GN", "VSS", UNIT_WIDTH, LENGTH, ng=FINGERS,
              note="4.32 mm in 16 units, Eq. 4.50 with leakage" if unit == 1 else "as M1")
         for unit in range(1, UNITS + 1)]

if __name__ == "__main__":
    main("power_nfet", "nFET power switch, unit finger array", PORTS, [("Unit fingers", units)],
          "power_nfet.py", columns=8)
