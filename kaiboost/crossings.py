# ---------------------------------------------------------------------------
# crossings.py   block benches at the crossed corners, and their record
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/crossings.toml"
RECORD = ROOT / "doc/crossings.rst"
DESIGN = ["cells", "spice", "benches", "layout", "kaiboost", "rtl", "signoff", "Makefile"]
CORNERS = ["typical", "slow_cold", "fast_hot", "ff_low_hot", "ss_low_hot", "ff_high_cold", "passives_wcs", "passives_bcs"]

# Figures shown for each bench; every printed figure stays in its log
FIGURES = {
    "bias":        ["ib_na", "charge_na", "supply_nw", "rdy_us"],
    "startup":     ["reached_pct"],
    "bias_loop":   ["phase_margin_deg", "unity_gain_hz"],
    "oneshot":     ["taun_ns_trim0", "taun_ns_trim4", "taun_ns_trim7", "non_en_low_mv"],
    "ladder":      ["taun_ns", "ratio_code0", "ratio_code2", "ratio_fine_first", "ratio_code16", "ratio_fine_last",
                    "ratio_lsb", "worst_step_lsb", "pon_pulses"],
    "deadtime":    ["deadtime_ns", "strobe_delay_ns", "strobe_width_ns", "overlap_ns"],
    "comparator":  ["delay_ns", "sign_pos", "sign_neg", "offset_mv", "supply_na"],
    "drivers":     ["rise_n_ns", "fall_n_ns", "rise_p_ns", "fall_p_ns"],
    "switches":    ["ron_n_mohm", "ron_p_mohm", "ioff_p_na"],
    "powerup":     ["clock_rises_before_rdy", "pon_stray_ns", "first_pulse_periods"],
    "commutation": ["wrong_decisions", "zero_code", "overlap_ns", "vddc_dip_mv", "lx_max_v"],
}


# Whole-converter cases. The rail and temperature grid runs each family of
# devices and passives with the trim that a test at 1.2 V and 27 C sets for
# it (oneshot bench: 4 at typical, 1 for slow_cold's and 6 for fast_hot's).
# Fast devices at the low rail and hot also run at the middle trim code, and
# slow_cold with the trim one step short.
TEST_TRIM = {"typical": 4, "slow_cold": 1, "fast_hot": 6}
GRID = [(vdd, temp) for vdd in (1.08, 1.32) for temp in (0, 70)]
CONVERTER = [(corner, {"vdd": vdd, "temp": temp, "trim": trim})
             for corner, trim in TEST_TRIM.items() for vdd, temp in GRID]
CONVERTER += [("ff_low_hot", {}), ("slow_cold", {"trim": 3})]
CONVERTER_FIGURES = ["efficiency_pct", "residual_pct", "residual_before_pct", "settle_cycles",
                     "code_last", "rail_drift_mv", "cpu_per_cycle_s"]


def parse(folder, bench):
    """Figures of each corner from the logs of its runs."""
    found = {}
    for corner in CORNERS:
        logs = sorted((folder / "spec" / bench).glob(f"{corner}*/run.log"))
        logs += sorted((folder / "spec" / bench).glob(f"{corner}*/command.log"))
        if not logs:
            continue
        log = logs[0]
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(r"^\s*(\w+)\s+=\s+(\S+)\s*$", line)
            if match:
                figures[match.group(1)] = match.group(2)
        if figures:
            found[corner] = figures
    return found


def short(value):
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


def simulate(command, folder, log):
    """One signoff sim into its own folder, its output kept beside it."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)


def run(bench, cores):
    folder = ROOT / "build/crossings" / bench
    simulate(["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--out", str(folder),
              "-j", str(cores)], folder, folder.parent / f"{bench}.log")
    return parse(folder, bench)


def converter(cores):
    """The whole-converter cases, each in its own folder, up to cores at once."""
    def case(corner, settings):
        label = corner + "".join(f", {name} {value}" for name, value in settings.items())
        slug = label.replace(", ", "_").replace(" ", "_")
        folder = ROOT / "build/crossings/boost" / slug
        command = ["signoff", "sim", CONFIG, "boost", "--corner", corner, "--samples", "0",
                   "--at", "voc=0.2", "--at", "cycles=40", "--out", str(folder), "-j", "1"]
        command += [argument for name, value in settings.items() for argument in ("--at", f"{name}={value}")]
        simulate(command, folder, folder.parent / f"{slug}.log")
        return label, parse(folder, "boost").get(corner)

    with ThreadPoolExecutor(max_workers=cores) as pool:
        return dict(pool.map(lambda item: case(*item), CONVERTER))


def table(bench, found, names=None, corners=None):
    names = names or FIGURES[bench]
    rows = [["corner"] + names]
    for corner in corners or CORNERS:
        figures = found.get(corner)
        if figures is None:
            rows.append([corner] + ["no figures"] + [""] * (len(names) - 1))
        else:
            rows.append([corner] + [short(figures.get(name, "missing")) for name in names])
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *DESIGN], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="block benches at every corner, crossed ones too")
    parser.add_argument("benches", nargs="*", default=list(FIGURES))
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--converter", action="store_true", help="also the whole-converter cases")
    parser.add_argument("--no-benches", action="store_true", help="the whole-converter cases alone")
    arguments = parser.parse_args()

    # each bench's section is kept, so that benches can be rerun one at a time
    sections = ROOT / "build/crossings"
    missing = 0
    for bench in [] if arguments.no_benches else arguments.benches:
        source = commit()
        found = run(bench, arguments.cores)
        missing += sum(corner not in found for corner in CORNERS)
        lines = [bench, "-" * len(bench), "",
                 f"The figures of the {bench} bench, run on commit {source}, are listed below.", ""]
        (sections / f"{bench}.section").write_text("\n".join(lines + table(bench, found) + [""]))
        print(f"crossings: {bench} ran at {len(found)} of {len(CORNERS)} corners")

    if arguments.converter:
        source = commit()
        found = converter(arguments.cores)
        lines = ["boost", "-----", "",
                 f"The whole converter ran at 200 mV for 40 cycles on commit {source} in the cases below "
                 "(`signoff sim signoff/crossings.toml boost --corner C --at voc=0.2 --at cycles=40` with the "
                 "settings that each case names). A case that names vdd or temp keeps the devices and passives of "
                 "its corner, and the trim is the one that a test at 1.2 V and 27 C sets for them, unless the case "
                 "is ff_low_hot at the middle code or slow_cold with the trim one step short.", ""]
        lines += table("boost", found, CONVERTER_FIGURES, list(found))
        (sections / "boost.section").write_text("\n".join(lines + [""]))
        print(f"crossings: boost ran in {sum(bool(figures) for figures in found.values())} of {len(found)} cases")

    lines = ["..", "   Generated by kaiboost/crossings.py (make crossings); do not edit.", "",
             "Block benches at every corner", "=============================", "",
             "Each block bench ran once at the corners of the specification and the crossed corners of "
             "signoff/crossings.toml, on the schematics and the drawn blocks' merged extractions, with `signoff sim signoff/crossings.toml BENCH "
             f"--corner {','.join(CORNERS)}`. A corner without figures stopped or printed nothing; its "
             "log is build/crossings/BENCH.log.", ""]
    for bench in list(FIGURES) + ["boost"]:
        section = sections / f"{bench}.section"
        lines.append(section.read_text() if section.exists() else f"{bench}\n{'-' * len(bench)}\n\nNot run.\n")
    RECORD.write_text("\n".join(lines))
    print(f"crossings: {missing} corner runs without figures; record in {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
