#!/usr/bin/env python3
"""Sweep CM, b, the fixed tail and the pass-device unit width on the schematics."""

import argparse
import concurrent.futures
import itertools
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from simfiles import SimFileError, parse_summary

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ponar.toml"
REPORT = ROOT / "doc" / "compensation_sweep.md"
SCHEMATIC_LINE = 'schematic = "ip/{cell}.spice"'
# the sweep edits the pass device's unit, so the drawn array is left out
LAYOUT_BLOCK = """# the drawn pass array, extracted, in every bench
[[cell]]
name = "ponar_pass"
layout = "build/gds/ponar_pass.gds"
parasitics = "c"
"""

# grid
CAPACITANCES_PF = (2.0, 3.0, 4.0)
MIRROR_RATIOS = (0.5, 0.75)
TAIL_CURRENTS_UA = (8, 12)
UNIT_WIDTHS_UM = (5.0, 6.0, 7.5)
PRESENT = (3.0, 0.5, 8, 6.0)

# key, bench, corner, --at, figure
MEASUREMENTS = (
    ("undershoot", "load_step", "ss_hot", None, "undershoot_mv"),
    ("pm_ss_hot", "loop", "ss_hot", "iload=0", "pm_deg"),
    ("pm_ff_cold", "loop", "ff_cold", "iload=0", "pm_deg"),
    ("gm", "loop", "ff_cold", "iload=1m", "gm_db"),
    ("efficiency", "quiescent", "ff_hot", "iload=10m", "efficiency_pct"),
    ("psr", "psr", "ss_hot", "iload=10m", "psr_db"),
)

# the specification's limits
LIMITS = {
    "undershoot": ("max", 150.0),
    "pm": ("min", 45.0),
    "gm": ("min", 10.0),
    "efficiency": ("min", 97.0),
    "psr": ("min", 18.0),
}

MIM_FF_PER_UM2 = 2.0
SIM_TIMEOUT_S = 600

# One thread per run. Without these, numpy's BLAS in signoff and the post scripts
# takes extra cores, and three runs at -j 1 use about 3.5 cores.
SIM_ENVIRONMENT = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")

# present netlist lines
CM_LINE = "xcm gate mid sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 mult=1 m=1"
M3_LINE = "xm3 sflip d1 vss vss sky130_fd_pr__nfet_01v8 w=55 l=1 nf=4 ad=7.98 as=11.96 pd=58.16 ps=87.24"
M3B_LINE = "xm3b sgate d1b vss vss sky130_fd_pr__nfet_01v8 w=55 l=1 nf=4 ad=7.98 as=11.96 pd=58.16 ps=87.24"
M10_LINE = "xm10 dflip dflip vin vin sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9"
M10B_LINE = "xm10b gate dflip vin vin sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9"
MB4_LINE = "xmb4 tail ibias vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32"
MP_LINE = "xmp vout gate vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=1 m=200 mult=200 ad=1.74 as=1.74 pd=12.58 ps=12.58"
M4_LINE = "xm4 dsense gate vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58"

M2_UNITS = 2
TAIL_COPY_UA = 2
PRESENT_TAIL_UA = 8

GEOMETRY = re.compile(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)")


def substitute(text, old, new):
    count = text.count(old)
    if count != 1:
        raise ValueError(f"expected {old!r} exactly once, found it {count} times")
    return text.replace(old, new)


def number(value):
    return f"{value:.6g}"


def rename(line, name):
    return name + line[line.index(" "):]


def scale_geometry(line, factor):
    return GEOMETRY.sub(lambda match: f"{match[1]}={number(float(match[2]) * factor)}", line)


def mim_side_um(capacitance_pf):
    return math.sqrt(capacitance_pf * 1000.0 / MIM_FF_PER_UM2)


def edit_nuller(text, capacitance_pf):
    side = f"{mim_side_um(capacitance_pf):.1f}"
    line = f"xcm gate mid sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=1 m=1"
    return substitute(text, CM_LINE, line)


def edit_ota(text, mirror_ratio, tail_ua):
    # output mirrors
    units = mirror_ratio * M2_UNITS
    extra = units - 1
    if not 0 <= extra <= 1:
        raise ValueError(f"mirror ratio {mirror_ratio} needs 1 to 2 units of M3")
    m3 = M3_LINE
    m3b = M3B_LINE
    if extra > 0:
        m3 += "\n" + rename(scale_geometry(M3_LINE, extra), "xm3h")
        m3b += "\n" + rename(scale_geometry(M3B_LINE, extra), "xm3bh")
    text = substitute(text, M3_LINE, m3)
    text = substitute(text, M3B_LINE, m3b)

    # flip mirror at the density of M3
    text = substitute(text, M10_LINE, scale_geometry(M10_LINE, units))
    text = substitute(text, M10B_LINE, scale_geometry(M10B_LINE, units))

    # fixed tail
    copies, remainder = divmod(tail_ua - PRESENT_TAIL_UA, TAIL_COPY_UA)
    if copies < 0 or remainder:
        raise ValueError(f"tail of {tail_ua} uA is not 8 uA plus 2 uA copies")
    tail = [MB4_LINE]
    tail += [rename(MB4_LINE, "xmb4" + chr(ord("a") + index)) for index in range(copies)]
    return substitute(text, MB4_LINE, "\n".join(tail))


def pass_line(line, width_um):
    area = 0.29 * width_um
    perimeter = 2 * (width_um + 0.29)
    geometry = {"w": width_um, "ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    return GEOMETRY.sub(lambda match: f"{match[1]}={number(geometry[match[1]])}", line)


def edit_pass(text, width_um):
    # Mp and M4 change together so B stays 100
    text = substitute(text, MP_LINE, pass_line(MP_LINE, width_um))
    return substitute(text, M4_LINE, pass_line(M4_LINE, width_um))


def read_netlists():
    return {path.name: path.read_text() for path in sorted((ROOT / "ip").glob("*.spice"))}


def read_inputs():
    patterns = ("ip/*.spice", "benches/*.sp", "scripts/loopgain.py", "scripts/simfiles.py", "signoff/ponar*.toml")
    return {path: path.read_bytes() for pattern in patterns for path in sorted(ROOT.glob(pattern))}


def write_netlists(folder, point, netlists):
    capacitance_pf, mirror_ratio, tail_ua, width_um = point
    edits = {
        "ponar_nuller.spice": lambda text: edit_nuller(text, capacitance_pf),
        "ponar_ota.spice": lambda text: edit_ota(text, mirror_ratio, tail_ua),
        "ponar_pass.spice": lambda text: edit_pass(text, width_um),
    }
    for name, text in netlists.items():
        edit = edits.get(name, lambda text: text)
        (folder / name).write_text(edit(text))


def find_figure(output, bench, corner, name, at=None):
    try:
        figures = parse_summary(output, bench, corner, at)
    except SimFileError as error:
        raise ValueError(str(error)) from None
    if name not in figures:
        raise ValueError(f"{bench} at {corner} printed no {name}")
    return figures[name]


def run_sim(config, bench, corner, at, out):
    command = ["signoff", "sim", str(config), bench, "--corner", corner]
    if at:
        command += ["--at", at]
    command += ["--out", str(out), "-j", "1"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIM_TIMEOUT_S, env=SIM_ENVIRONMENT)
    except subprocess.TimeoutExpired:
        return "", f"timed out after {SIM_TIMEOUT_S} s"
    errors = result.stderr.strip().splitlines()
    return result.stdout, errors[-1] if errors else f"exit status {result.returncode}"


def sweep_point(index, point, netlists, out_root):
    results = {}
    errors = []
    try:
        # the configuration stays outside signoff/, where make check would read it
        with tempfile.TemporaryDirectory(prefix=f"ponar_sweep_{index}_") as folder:
            folder = Path(folder)
            write_netlists(folder, point, netlists)
            config = folder / "sweep.toml"
            text = substitute(CONFIG.read_text(), SCHEMATIC_LINE, f'schematic = "{folder}/{{cell}}.spice"')
            config.write_text(substitute(text, LAYOUT_BLOCK, ""))
            for key, bench, corner, at, figure in MEASUREMENTS:
                suffix = f"_{at.replace('=', '')}" if at else ""
                out = out_root / f"{index}_{bench}_{corner}{suffix}"
                output, message = run_sim(config, bench, corner, at, out)
                try:
                    results[key] = find_figure(output, bench, corner, figure, at)
                except ValueError as error:
                    results[key] = None
                    errors.append(f"{key}: {error} ({message})")
    except Exception as error:
        errors.append(f"setup: {error}")
    return results, errors


def worst(*values):
    if any(value is None for value in values):
        return None
    return min(values)


def meets(row):
    for key, (kind, limit) in LIMITS.items():
        value = row[key]
        if value is None:
            return False
        if kind == "max" and value > limit or kind == "min" and value < limit:
            return False
    return True


def cell(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def write_report(rows, path):
    corners = list(dict.fromkeys(corner for _, _, corner, _, _ in MEASUREMENTS))
    lines = [
        "Generated by `python3 scripts/sweep_compensation.py` (`make sweep`), which runs "
        "`signoff sim BENCH --corner CORNER -j 1` on the edited schematics of every point "
        f"at the {', '.join(corners[:-1])} and {corners[-1]} corners.",
        "",
        "Each point edits copies of the netlists. CM is a square MIM capacitor at 2 fF/um2. "
        "b = 0.75 adds half a unit to M3 and M3' and widens the flip mirror by the same factor, "
        "and the 12 uA tail adds two 2 uA copies of the bias diode. "
        "Mp and M4 change unit width together, so B stays 100. "
        "Phase margin is taken at zero load, and a run that printed no figure is marked failed.",
        "",
        "| point | CM (pF) | b | tail (uA) | unit W (um) | undershoot (mV), ss_hot | PM (deg), worst of ss_hot and ff_cold | GM (dB), ff_cold 1 mA | efficiency (%), ff_hot | PSR (dB), ss_hot |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['index']} | {row['cm']:g} | {row['b']:g} | {row['tail']:g} | {row['width']:g} "
            f"| {cell(row['undershoot'], 1)} | {cell(row['pm'], 1)} | {cell(row['gm'], 1)} "
            f"| {cell(row['efficiency'], 2)} | {cell(row['psr'], 1)} |"
        )

    passing = [row for row in rows if meets(row)]
    present = next(row["index"] for row in rows if row["point"] == PRESENT)
    limits = "undershoot at most 150 mV, PM at least 45 deg, GM at least 10 dB, efficiency at least 97 % and PSR at least 18 dB"
    if passing:
        best = min(passing, key=lambda row: row["undershoot"])
        names = ", ".join(str(row["index"]) for row in passing)
        verdict = (
            f"Points {names} meet the specification's limits ({limits}), and point {best['index']} "
            f"has the most undershoot margin at {best['undershoot']:.1f} mV."
        )
    else:
        verdict = f"No point meets every one of the specification's limits ({limits})."
    lines += ["", f"{verdict} Point {present} is the present design."]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "compensation_sweep", help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)

    # Every point starts from one snapshot of ip/, so an edit made there during the
    # sweep cannot split the table between two designs.
    netlists = read_netlists()
    inputs = read_inputs()
    points = list(itertools.product(CAPACITANCES_PF, MIRROR_RATIOS, TAIL_CURRENTS_UA, UNIT_WIDTHS_UM))
    start = time.monotonic()
    rows = []
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(sweep_point, index, point, netlists, arguments.out): (index, point) for index, point in enumerate(points, 1)}
        for future in concurrent.futures.as_completed(futures):
            index, point = futures[future]
            results, errors = future.result()
            failures += bool(errors)
            for error in errors:
                print(f"point {index}: {error}", file=sys.stderr)
            capacitance_pf, mirror_ratio, tail_ua, width_um = point
            rows.append({
                "index": index,
                "point": point,
                "cm": capacitance_pf,
                "b": mirror_ratio,
                "tail": tail_ua,
                "width": width_um,
                "undershoot": results.get("undershoot"),
                "pm": worst(results.get("pm_ss_hot"), results.get("pm_ff_cold")),
                "gm": results.get("gm"),
                "efficiency": results.get("efficiency"),
                "psr": results.get("psr"),
            })
            print(f"point {index} of {len(points)} done", flush=True)

    rows.sort(key=lambda row: row["index"])
    write_report(rows, arguments.report)
    print(f"{len(points)} points in {time.monotonic() - start:.0f} s, table in {arguments.report}")
    final = read_inputs()
    changed = sorted(str(path.relative_to(ROOT)) for path in set(inputs) | set(final) if inputs.get(path) != final.get(path))
    if changed:
        print(f"changed during the sweep, so the table may mix designs: {', '.join(changed)}", file=sys.stderr)
        sys.exit(1)
    if failures:
        print(f"{failures} of {len(points)} points have runs that gave no figure", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
