# ---------------------------------------------------------------------------
# power_pfet.py   generator of the pFET power switch
# ---------------------------------------------------------------------------

from schematic import pmos, main

PORTS = [("inout", "LX"), ("in", "GP"), ("inout", "VOUT")]

# ---------------------------------------------------------------------------
# Unit fingers
# ---------------------------------------------------------------------------

# Eq. 4.51 with leakage added (Efficient Energy Harvesting Interface for
# Implantable Biosensors, Section 4.3) gives 1.81 mm at typical. The width
# is capped by the 0.63 uA off current allowed at fast_hot (VSD 1.27 V), and
# L is 0.22 um for the same reason. Sixteen units of 110 um give 1.76 mm in
# 5 um fingers. The n-well sits on VOUT.
UNITS = 16
UNIT_WIDTH = "110u"
FINGERS = 22
LENGTH = "0.22u"

units = [pmos(f"M{unit}", "LX", "GP", "VOUT", UNIT_WIDTH, LENGTH, ng=FINGERS, body="VOUT",
              note="1.76 mm in 16 units, capped by off current at fast_hot" if unit == 1 else "as M1")
         for unit in range(1, UNITS + 1)]

if __name__ == "__main__":
    main("power_pfet", "pFET power switch, unit finger array", PORTS, [("Unit fingers", units)],
          "power_pfet.py", columns=8)
