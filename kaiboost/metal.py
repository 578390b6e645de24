# ---------------------------------------------------------------------------
# metal.py   metal resistance of the drawn nFET switch
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "power_nfet.tcl"

# Sheet resistance in ohm/sq and resistance of one cut in ohm, from the
# kit's Magic extraction rules (typical and high-end corner resistances),
# which agree with the kit's typical interconnect technology file.
KIT = {
    "typical":  {"m1": 0.110, "mx": 0.088, "tm1": 0.018,
                 "cont": 17.0, "via": 9.0, "topvia1": 2.2},
    "high":     {"m1": 0.135, "mx": 0.103, "tm1": 0.021,
                 "cont": 22.0, "via": 20.0, "topvia1": 4.0},
}

# Cut size and spacing of the kit's GDS output rules, um
CONT = (0.16, 0.18)
VIA = (0.19, 0.22)
TOPVIA1 = (0.42, 0.42)

NETS = 2


class LayoutError(ValueError):
    """A layout script whose dimensions cannot be read."""


def dimensions(text):
    """Plain numeric 'set name value' lines of a Magic Tcl script."""
    found = {}
    for name, number in re.findall(r"^set\s+(\w+)\s+([-+]?\d+(?:\.\d+)?)\s*$", text, re.MULTILINE):
        found[name] = float(number)
    needed = ("fingers", "width", "pitch", "columns", "rows", "cell_width", "cell_height",
              "active_y", "stripe_count", "stripe_width", "bus_width", "bus_gap")
    missing = [name for name in needed if name not in found]
    if missing:
        raise LayoutError(f"the layout script sets no {', '.join(missing)}")
    return found


def cuts(length, size_space):
    """Cuts that fit in a contact area of this length, as Magic places them."""
    size, space = size_space
    return max(int((length + space + 1e-9) // (size + space)), 0)


# ---------------------------------------------------------------------------
# Resistance of one path
# ---------------------------------------------------------------------------

def ladder(length, ohm_per_um, inject, sinks, steps=400):
    """Power-weighted resistance of a line with current injected evenly.

    inject is (start, end) along the line, and sinks a list of (start,
    end, siemens per um) or (position, siemens) to the far side, which is
    taken as one node.
    """
    step = length / steps
    positions = [(index + 0.5) * step for index in range(steps)]
    link = 1.0 / (ohm_per_um * step)
    diagonal = [0.0] * steps
    for index in range(steps - 1):
        diagonal[index] += link
        diagonal[index + 1] += link
    for sink in sinks:
        if len(sink) == 3:
            start, end, per_um = sink
            for index, position in enumerate(positions):
                if start <= position <= end:
                    diagonal[index] += per_um * step
        else:
            position, siemens = sink
            diagonal[min(int(position / step), steps - 1)] += siemens
    current = [1.0 if inject[0] <= position <= inject[1] else 0.0 for position in positions]
    total = sum(current)
    current = [share / total for share in current]

    # Tridiagonal solve, every off-diagonal term being -link
    upper, rhs = [0.0] * steps, [0.0] * steps
    upper[0], rhs[0] = -link / diagonal[0], current[0] / diagonal[0]
    for index in range(1, steps):
        pivot = diagonal[index] + link * upper[index - 1]
        upper[index] = -link / pivot
        rhs[index] = (current[index] + link * rhs[index - 1]) / pivot
    voltage = [0.0] * steps
    voltage[-1] = rhs[-1]
    for index in range(steps - 2, -1, -1):
        voltage[index] = rhs[index] - upper[index] * voltage[index + 1]
    return sum(share * volts for share, volts in zip(current, voltage))


def sections(ohm_per_um, lengths, shares):
    """Power-weighted resistance of a line whose sections carry given shares."""
    return sum(ohm_per_um * length * share ** 2 for length, share in zip(lengths, shares))


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


# ---------------------------------------------------------------------------
# Switch
# ---------------------------------------------------------------------------

def switch(layout, kit):
    """Series resistance of each part, ohm, in the LX and in the VSS path."""
    units = layout["columns"] * layout["rows"]
    half_fingers = layout["fingers"] / 2
    stripes = units * half_fingers
    width = layout["width"]
    active_y = layout["active_y"]
    middle = width / 2.0
    contact_length = width - 0.14
    stack = 1.0 / (3.0 / kit["mx"])
    bus_stack = 1.0 / (3.0 / kit["mx"] + 1.0 / kit["tm1"])
    lx, vss = {}, {}

    # Diffusion contacts, one stripe for every two fingers
    contact = kit["cont"] / cuts(contact_length, CONT)
    lx["diffusion contacts"] = contact / stripes
    vss["diffusion contacts"] = contact / stripes

    # Metal1 finger stripes into Via1, 0.26 um wide
    m1_per_um = kit["m1"] / 0.26
    via1_per_um = cuts(1.0, VIA) / kit["via"]
    drain = ladder(width, m1_per_um, (0.07, width - 0.07),
                   [(middle + 0.2, width - 0.1, via1_per_um)])
    bus_cuts = cuts(layout["pitch"] * 2, VIA)
    source = ladder(width + 0.4, m1_per_um, (0.47, width + 0.33),
                    [(0.5, middle + 0.2, via1_per_um), (0.0, bus_cuts / kit["via"])])
    lx["Metal1 fingers and Via1"] = drain / stripes
    vss["Metal1 fingers and Via1"] = source / stripes

    # Metal2 plates across to the Via2 under each stripe
    gap = 2 * layout["cell_width"] / layout["stripe_count"] - layout["stripe_width"]
    plates = units * layout["stripe_count"] / NETS
    lx["Metal2 plates"] = kit["mx"] * gap / (width / 2 - 0.15) / 12 / plates
    vss["Metal2 plates"] = kit["mx"] * gap / (active_y + width / 2 - 0.15) / 12 / plates

    # Via2 under each stripe, in every unit
    across = cuts(layout["stripe_width"] - 0.2, VIA)
    lx["Via2"] = kit["via"] / (across * cuts(width / 2 - 0.35, VIA)) / plates
    vss["Via2"] = kit["via"] / (across * cuts(active_y + width / 2 - 0.4, VIA)) / plates

    # Metal3 to Metal5 stripes along the columns
    stripes_per_net = layout["columns"] * layout["stripe_count"] / NETS
    stripe_per_um = stack / layout["stripe_width"]
    rows = int(layout["rows"])
    pitch = layout["cell_height"]
    lx_entry = active_y + 0.75 * width
    vss_entry = (active_y + width / 2) / 2
    lx_lengths = [pitch - lx_entry + layout["bus_gap"]] + [pitch] * (rows - 1)
    vss_lengths = [vss_entry + layout["bus_gap"]] + [pitch] * (rows - 1)
    shares = [(rows - index) / rows for index in range(rows)]
    lx["Metal3 to Metal5 stripes"] = sections(stripe_per_um, lx_lengths, shares) / stripes_per_net
    vss["Metal3 to Metal5 stripes"] = sections(stripe_per_um, vss_lengths, shares) / stripes_per_net

    # Bus, Metal3 to TopMetal1, with the port at its middle
    bus_length = layout["columns"] * layout["cell_width"]
    bus = bus_stack / layout["bus_width"] * bus_length / 12
    top = kit["topvia1"] / (cuts(bus_length - 0.8, TOPVIA1) * cuts(layout["bus_width"] - 0.8, TOPVIA1))
    lx["bus and TopVia1"] = bus + top
    vss["bus and TopVia1"] = bus + top
    return lx, vss


def main(argv):
    layout = dimensions(SCRIPT.read_text() if len(argv) < 2 else Path(argv[1]).read_text())
    for corner, kit in KIT.items():
        lx, vss = switch(layout, kit)
        print(f"{corner} resistances, mOhm")
        print(f"  {'part':<28}{'LX':>8}{'VSS':>8}")
        for part in lx:
            print(f"  {part:<28}{lx[part] * 1e3:8.2f}{vss[part] * 1e3:8.2f}")
        print(f"  {'total':<28}{sum(lx.values()) * 1e3:8.2f}{sum(vss.values()) * 1e3:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
