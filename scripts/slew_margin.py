"""Phase margin of PONAR with and without the slew-enhancement path, outside CI: writes doc/slew_margin.md."""

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from crossings import to_toml
from simfiles import SimFileError, parse_summary

ROOT = Path(__file__).resolve().parents[1]
PROJECT = Path("signoff/ponar.toml")
LIMITS = Path("signoff/ponar.limits.toml")
COPY = Path("build/slew_margin")
CONFIG = COPY / "ponar_without_slew.toml"
TABLE = Path("doc/slew_margin.md")
BLOCK = "ponar_slew"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LOADS = ["0", "100u", "1m", "10m"]
ROWS = ["phase_margin", "gain_margin"]
ALLOWED_DEG = 2.0
JOBS = str(os.cpu_count() or 1)


class MarginError(Exception):
    pass


# copy without the block

def without_block(core, block=BLOCK):
    """ponar_core's text with every instance of block taken out."""
    lines = core.splitlines()
    kept = [line for line in lines if not (line.lower().startswith("x") and line.split()[-1] == block)]
    if len(kept) == len(lines):
        raise MarginError(f"ponar_core has no instance of {block}")
    return "\n".join(kept) + "\n"


def build_config(project, limits, copy=COPY, block=BLOCK):
    """The loop bench and its rows on the copied netlists, which lack block."""
    library = dict(project["library"])
    if block not in library["cells"]:
        raise MarginError(f"{block} is not among the cells of {PROJECT}")
    library["cells"] = [cell for cell in library["cells"] if cell != block]
    library["schematic"] = str(copy / "ip" / Path(library["schematic"]).name)

    benches = [bench for bench in project["bench"] if bench["name"] == "loop"]
    if len(benches) != 1:
        raise MarginError(f"{PROJECT} has {len(benches)} loop benches where one was expected")
    loop = dict(benches[0], deck=str(copy / "benches" / Path(benches[0]["deck"]).name))

    config = {key: limits[key] for key in ("kind", "kit", "models")}
    config["library"] = library
    config["cell"] = [cell for cell in project.get("cell", []) if cell["name"] != block]
    config["spice"] = project["spice"]
    config["corner"] = limits["corner"]
    config["bench"] = [loop]
    config["spec"] = [row for row in limits["spec"] if row["name"] in ROWS]
    return config


def write_copy(project, limits):
    (ROOT / COPY).mkdir(parents=True, exist_ok=True)
    shutil.rmtree(ROOT / COPY / "ip", ignore_errors=True)
    shutil.copytree(ROOT / "ip", ROOT / COPY / "ip")
    core = ROOT / COPY / "ip" / "ponar_core.spice"
    core.write_text(without_block(core.read_text()))
    (ROOT / COPY / "benches").mkdir(exist_ok=True)
    shutil.copy(ROOT / "benches" / "loop.sp", ROOT / COPY / "benches" / "loop.sp")
    (ROOT / CONFIG).write_text(to_toml(build_config(project, limits), "scripts/slew_margin.py"))


# runs and table

def command(config, out):
    return ["signoff", "sim", str(config), "loop", "--corner", ",".join(CORNERS),
            "--at", "iload=" + ",".join(LOADS), "-j", JOBS, "--out", str(out)]


def run(config, out):
    words = command(config, out)
    print(" ".join(words), flush=True)
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise MarginError(f"signoff sim ended with exit {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def margins(text):
    """{(corner, load): pm_deg} from the output of the loop runs."""
    found = {}
    for corner in CORNERS:
        for load in LOADS:
            try:
                found[corner, load] = parse_summary(text, "loop", corner, {"iload": load})["pm_deg"]
            except (SimFileError, KeyError) as error:
                raise MarginError(f"no phase margin at {corner} iload={load}: {error}") from None
    return found


def table(with_path, without_path):
    """Markdown rows and the largest difference, in degrees."""
    lines = ["| corner | load | with the path | without it | difference |", "|---|---|---|---|---|"]
    largest = 0.0
    for corner, load in with_path:
        difference = with_path[corner, load] - without_path[corner, load]
        largest = max(largest, abs(difference))
        lines.append(f"| {corner} | {load}A | {with_path[corner, load]:.2f}° | "
                     f"{without_path[corner, load]:.2f}° | {difference:+.2f}° |")
    return lines, largest


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise MarginError(f"git rev-parse failed: {result.stderr.strip()}")
    return result.stdout.strip()


def main():
    project = tomllib.loads((ROOT / PROJECT).read_text())
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    write_copy(project, limits)
    with_path = margins(run(PROJECT, COPY / "with"))
    without_path = margins(run(CONFIG, COPY / "without"))
    lines, largest = table(with_path, without_path)

    verdict = "within" if largest <= ALLOWED_DEG else "outside"
    text = [
        f"Generated by `python3 scripts/slew_margin.py` at commit {commit()}. Do not edit it by hand.",
        "",
        "# Phase margin with and without the slew-enhancement path",
        "",
        f"Both columns come from the loop bench with the pass array extracted: `{' '.join(command(PROJECT, COPY / 'with'))}` "
        f"on the project, and the same on a copy whose ponar_core has no {BLOCK} instance, its wire loads kept (`{CONFIG}`). "
        f"The largest difference is {largest:.2f}°, {verdict} the {ALLOWED_DEG:.0f}° that the model may ignore.",
        "",
    ] + lines
    (ROOT / TABLE).write_text("\n".join(text) + "\n")
    print(f"largest difference {largest:.2f} deg, wrote {TABLE}")
    return 0 if largest <= ALLOWED_DEG else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MarginError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
