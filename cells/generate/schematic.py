# ---------------------------------------------------------------------------
# schematic.py   xschem leaf schematics from device lists
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

KIT = "sg13g2_pr/"
VDD, GND = "VDDC", "VSS"
CELLS = Path(__file__).resolve().parents[1]
ROOT = CELLS.parent


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def nmos(name, drain, gate, source, w, l, ng=1, note="", body=GND):
    return ("n", name, {"D": drain, "G": gate, "S": source, "B": body}, (w, l, ng), note)


def pmos(name, drain, gate, source, w, l, ng=1, note="", body=VDD):
    return ("p", name, {"D": drain, "G": gate, "S": source, "B": body}, (w, l, ng), note)


def mim(name, top, bottom, side, note=""):
    return ("c", name, {"c0": top, "c1": bottom}, (side, side), note)


def resistor(name, plus, minus, w, l, model="rppd", bends=0, note=""):
    return ("r", name, {"P": plus, "M": minus}, (w, l, model, bends), note)


def wire(name, net, farads, note="estimated wire load"):
    return ("w", name, {"p": net, "m": GND}, farads, note)


def inverter(name, out, inp, wn="0.3u", wp="0.6u", l="0.13u", note=""):
    return [pmos(f"MP{name}", out, inp, VDD, wp, l, note=note),
            nmos(f"MN{name}", out, inp, GND, wn, l, note=note)]


def nand(name, out, inputs, wn="0.3u", wp="0.3u", l="0.13u", note=""):
    devices = [pmos(f"MP{name}_{index}", out, net, VDD, wp, l, note=note)
               for index, net in enumerate(inputs)]
    chain = [out] + [f"{name}_s{index}" for index in range(1, len(inputs))] + [GND]
    devices += [nmos(f"MN{name}_{index}", chain[index], net, chain[index + 1], wn, l, note=note)
                for index, net in enumerate(inputs)]
    return devices


def nor(name, out, inputs, wn="0.15u", wp="0.6u", l="0.13u", note=""):
    chain = [VDD] + [f"{name}_s{index}" for index in range(1, len(inputs))] + [out]
    devices = [pmos(f"MP{name}_{index}", chain[index + 1], net, chain[index], wp, l, note=note)
               for index, net in enumerate(inputs)]
    devices += [nmos(f"MN{name}_{index}", out, net, GND, wn, l, note=note)
                for index, net in enumerate(inputs)]
    return devices


def tapered_chain(stages, nets, notes):
    """Inverters from nets[k] to nets[k + 1], sized by (wn, ln, ngn, wp, lp, ngp, note) rows."""
    devices = []
    for index, (wn, ln, ngn, wp, lp, ngp, note) in enumerate(stages):
        out, inp = nets[index + 1], nets[index]
        pname, nname = f"MP{index + 1}", f"MN{index + 1}"
        devices += [pmos(pname, out, inp, VDD, wp, lp, ng=ngp, note=notes.get(pname, note)),
                    nmos(nname, out, inp, GND, wn, ln, ng=ngn, note=notes.get(nname, note))]
    return devices


def transmission(name, a, b, on, off, note=""):
    return [nmos(f"MN{name}", a, on, b, "0.3u", "0.13u", note=note),
            pmos(f"MP{name}", a, off, b, "0.3u", "0.13u", note=note)]


# ---------------------------------------------------------------------------
# xschem text
# ---------------------------------------------------------------------------

def _device(kind, name, pins, size, note, x, y, labels):
    lines = []
    if kind in ("n", "p"):
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        w, l, ng = size
        lines.append(f"C {{{KIT}{model}.sym}} {x} {y} 0 0 "
                     f"{{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        top, bottom = ("D", "S") if kind == "n" else ("S", "D")
        places = {top: (x + 20, y - 30), "G": (x - 20, y), bottom: (x + 20, y + 30), "B": (x + 20, y)}
    elif kind == "c":
        w, l = size
        lines.append(f"C {{{KIT}cap_cmim.sym}} {x} {y} 0 0 "
                     f"{{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
        places = {"c0": (x, y - 30), "c1": (x, y + 30)}
    elif kind == "r":
        w, l, model, bends = size
        lines.append(f"C {{{KIT}{model}.sym}} {x} {y} 0 0 "
                     f"{{name={name} w={w} l={l} model={model} body={GND} spiceprefix=X b={bends} m=1}}")
        places = {"P": (x, y - 30), "M": (x, y + 30)}
    else:
        lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={size} footprint=1206 device=\"ceramic capacitor\"}}")
        places = {"p": (x, y - 30), "m": (x, y + 30)}
    for pin, net in pins.items():
        px, py = places[pin]
        labels[0] += 1
        flip = 0 if pin == "G" else 1
        lines.append(f"C {{lab_pin.sym}} {px} {py} 0 {flip} {{name=l{labels[0]} sig_type=std_logic lab={net}}}")
    if note:
        lines.append(f"T {{{note}}} {x - 60} {y + 45} 0 0 0.18 0.18 {{}}")
    return lines


def write(cell, title, ports, sections, generator, columns=6, pitch=(340, 260), folder=CELLS):
    """Write CELL.sch and its symbol from (title, devices) sections."""
    folder = Path(folder)
    rule = "-" * 64
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{rule}\n{cell}.sch   {title}\n{rule}\nGenerated by cells/generate/{generator}; edit that file}}"
             f" -420 -640 0 0 0.35 0.35 {{}}"]
    for index, (direction, net) in enumerate(ports):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        lines.append(f"C {{{symbol}}} -420 {-400 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    labels, top = [0], -400
    for heading, devices in sections:
        lines.append(f"T {{{heading}}} -100 {top - 90} 0 0 0.3 0.3 {{}}")
        for index, device in enumerate(devices):
            x = (index % columns) * pitch[0]
            y = top + (index // columns) * pitch[1]
            lines += _device(*device, x, y, labels)
        top += ((len(devices) - 1) // columns + 1) * pitch[1] + 140
    (folder / f"{cell}.sch").write_text("\n".join(lines) + "\n")
    _symbol(folder, cell, ports)


def main(cell, title, ports, sections, generator, **options):
    """Write the cell into cells/, or into the folder given as the first argument."""
    if len(sys.argv) > 1:
        options["folder"] = sys.argv[1]
    write(cell, title, ports, sections, generator, **options)


def _symbol(folder, cell, ports):
    """Let xschem draw the symbol, then give its pins the port order and directions."""
    order = [net for _, net in ports]
    direction = {net: kind for kind, net in ports}
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    subprocess.run(["xschem", "-q", "-x", "--rcfile", str(rc), "--tcl", "set undo_type memory",
                    "--command", "xschem make_symbol; xschem exit closewindow force", f"{cell}.sch"],
                   cwd=folder, check=True, capture_output=True)
    path = folder / f"{cell}.sym"
    text = path.read_text().splitlines()
    pins = {}
    for line in text:
        if line.startswith("B 5 "):
            name = line.split("name=")[1].split()[0].rstrip("}")
            pins[name] = re.sub(r"dir=\w+", f"dir={direction.get(name, 'inout')}", line)
    if sorted(pins) != sorted(order):
        raise ValueError(f"symbol of {cell} has pins {sorted(pins)}, not {sorted(order)}")
    rest = [line for line in text if not line.startswith("B 5 ")]
    at = next(index for index, line in enumerate(rest) if line.startswith(("T ", "L ", "P ", "A ")))
    path.write_text("\n".join(rest[:at] + [pins[name] for name in order] + rest[at:]) + "\n")
