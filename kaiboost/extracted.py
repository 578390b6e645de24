# ---------------------------------------------------------------------------
# extracted.py   merge the fingers of an extracted cell
# ---------------------------------------------------------------------------

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$",
                    re.IGNORECASE)


class ExtractedError(ValueError):
    """A netlist that cannot be merged."""


def value(text):
    """A SPICE number with its suffix, in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractedError(f"'{text}' is not a number")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def _scaled(number, unit, scale):
    return f"{round(number / scale, 6):g}{unit}"


def _lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def parse_mos(line):
    """A kit MOS instance as a dict, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ExtractedError(f"'{word}' in '{line}' is not a parameter")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    if "w" not in params or "l" not in params:
        raise ExtractedError(f"'{line}' has no w or l")
    return {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
            "model": words[5], "params": params}


def read_subckt(text):
    """Name, ports and body lines of the one subcircuit in a netlist."""
    lines = _lines(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ExtractedError(f"expected one .subckt, found {len(heads)}")
    head = heads[0]
    words = lines[head].split()
    if len(words) < 2:
        raise ExtractedError("the .subckt line has no name")
    name = words[1]
    ports = [word for word in words[2:] if "=" not in word]
    ends = [index for index, line in enumerate(lines)
            if index > head and line.lower().startswith(".ends")]
    if not ends:
        raise ExtractedError(f"subcircuit {name} has no .ends")
    return name, ports, lines[:head], lines[head + 1:ends[0]]


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

def _group_key(device):
    params = device["params"]
    if value(params.get("m", "1")) != 1 or value(params.get("ng", "1")) != 1:
        return None
    ends = tuple(sorted((device["d"], device["s"])))
    return (device["model"], device["g"], device["b"], ends,
            round(value(params["l"]) * 1e9, 3), round(value(params["w"]) * 1e9, 3))


def _flipped(device, drain):
    """Device turned so that its drain is the given net."""
    if device["d"] == drain:
        return device
    params = dict(device["params"])
    for first, second in (("ad", "as"), ("pd", "ps")):
        params[first], params[second] = device["params"].get(second), device["params"].get(first)
    params = {key: text for key, text in params.items() if text is not None}
    return dict(device, d=device["s"], s=device["d"], params=params)


def _merged(name, fingers, drain):
    fingers = [_flipped(finger, drain) for finger in fingers]
    first = fingers[0]
    width = sum(value(finger["params"]["w"]) for finger in fingers)
    words = [name, first["d"], first["g"], first["s"], first["b"], first["model"],
             f"w={_scaled(width, 'u', 1e-6)}", f"l={first['params']['l']}", f"ng={len(fingers)}"]
    for key, unit, scale in (("ad", "p", 1e-12), ("as", "p", 1e-12),
                             ("pd", "u", 1e-6), ("ps", "u", 1e-6)):
        if all(key in finger["params"] for finger in fingers):
            total = sum(value(finger["params"][key]) for finger in fingers)
            words.append(f"{key}={_scaled(total, unit, scale)}")
    others = [key for key in first["params"] if key not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps")]
    for key in others:
        if all(finger["params"].get(key) == first["params"][key] for finger in fingers):
            words.append(f"{key}={first['params'][key]}")
    return " ".join(words)


def _units(schematic_body):
    """Schematic MOS devices grouped as the extracted fingers will be."""
    units = defaultdict(list)
    for line in schematic_body:
        device = parse_mos(line)
        if device is None:
            continue
        fingers = int(value(device["params"].get("ng", "1")))
        copies = int(value(device["params"].get("m", "1")))
        finger = dict(device, params=dict(device["params"],
                                          w=str(value(device["params"]["w"]) / fingers), ng="1", m="1"))
        for _ in range(copies):
            units[_group_key(finger)].append((device["name"], device["d"], fingers))
    return units


def merge(extracted_text, schematic_text=None):
    """The extracted subcircuit with parallel fingers merged into multi-finger devices.

    Fingers merge where model, gate, body, the pair of drain and source,
    l and finger width are all equal. With the schematic, each group is
    split into the schematic's own devices (names, drain side and finger
    counts) where the counts agree; otherwise a group becomes one device.
    Every other line, capacitors included, is kept as it is.
    """
    name, ports, preamble, body = read_subckt(extracted_text)
    units = {}
    if schematic_text is not None:
        schematic_name, schematic_ports, _, schematic_body = read_subckt(schematic_text)
        if schematic_name != name:
            raise ExtractedError(f"the schematic is {schematic_name}, the layout {name}")
        if sorted(schematic_ports) != sorted(ports):
            raise ExtractedError(f"ports differ: schematic {schematic_ports}, layout {ports}")
        ports = schematic_ports
        units = _units(schematic_body)

    groups, order, kept = defaultdict(list), [], []
    for line in body:
        device = parse_mos(line)
        key = None if device is None else _group_key(device)
        if key is None:
            kept.append(line)
            continue
        if key not in groups:
            order.append(key)
        groups[key].append(device)

    devices = []
    for key in order:
        fingers = groups[key]
        plan = units.get(key, [])
        if plan and sum(count for _, _, count in plan) == len(fingers):
            start = 0
            for unit_name, drain, count in plan:
                devices.append(_merged(unit_name, fingers[start:start + count], drain))
                start += count
        else:
            drains = [finger["d"] for finger in fingers]
            drain = max(sorted(set(drains)), key=drains.count)
            devices.append(_merged(fingers[0]["name"], fingers, drain))

    header = [line for line in preamble if line.strip()]
    return "\n".join(header + [f".subckt {name} {' '.join(ports)}"] + devices + kept
                     + [f".ends {name}", ""])


def count(text):
    """Kit MOS devices and total capacitance of a subcircuit."""
    _, _, _, body = read_subckt(text)
    devices = sum(1 for line in body if parse_mos(line) is not None)
    farads = sum(value(line.split()[3]) for line in body
                 if line[:1].upper() == "C" and len(line.split()) >= 4)
    return devices, farads


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 -m kaiboost.extracted EXTRACTED.spice [SCHEMATIC.spice] OUT.spice",
              file=sys.stderr)
        return 2
    source, output = Path(argv[1]), Path(argv[-1])
    schematic = Path(argv[2]).read_text() if len(argv) == 4 else None
    text = source.read_text()
    merged = merge(text, schematic)
    before, after = count(text), count(merged)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(merged)
    print(f"{output}: {after[0]} devices from {before[0]}, "
          f"{after[1] * 1e15:.1f} fF of {before[1] * 1e15:.1f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
