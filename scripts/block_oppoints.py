"""Writes the regulator's operating point at each corner into the corner params of the block configurations."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from simfiles import SimFileError, parse_summary, with_benches

ROOT = Path(__file__).resolve().parents[1]
PROJECT = Path("signoff/ponar.toml")
RUNS = Path("build/block_oppoints")
CONFIG = RUNS / "ponar_oppoint.toml"
BENCH = "block_oppoint"
DECK = "benches/datasheet/block_oppoint.sp"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LOADS = ["0", "1m", "10m"]
WORKERS = 3
MARK = "  # written by scripts/block_oppoints.py"


class OppointError(Exception):
    pass


def simulate(corner, load, config=CONFIG, runs=RUNS):
    out = runs / f"{corner}_{load}"
    command = ["signoff", "sim", str(config), BENCH, "--corner", corner, "--at", f"iload={load}",
               "--schematic", "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise OppointError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    try:
        return parse_summary(result.stdout, BENCH, corner, {"iload": load})
    except SimFileError as error:
        raise OppointError(f"{' '.join(command)}: {error}") from None


def block_params(point):
    """Corner params of each block configuration from {load: figures}."""
    return {
        "signoff/ponar_ota.toml": {
            "vref_half": point["0"]["ref_half_v"],
            "vgate_zero": point["0"]["gate_v"],
            "vgate_full": point["10m"]["gate_v"],
            "itail_zero": point["0"]["adaptive_ua"] * 1e-6,
            "itail_full": point["10m"]["adaptive_ua"] * 1e-6,
        },
        "signoff/ponar_abl.toml": {
            "vtail_low": point["1m"]["tail_v"],
            "vtail_full": point["10m"]["tail_v"],
        },
    }


def params_line(values):
    return "params = {" + ", ".join(f"{key} = {value:.5g}" for key, value in values.items()) + "}"


def rewrite(path, lines_by_corner):
    """Replaces the marked params line under each [[corner]] of a configuration."""
    text = (ROOT / path).read_text()
    for corner, line in lines_by_corner.items():
        pattern = re.compile(rf'(name = "{corner}"\n(?:(?!\[\[).*\n)*?)params = .*{re.escape(MARK)}\n')
        text, count = pattern.subn(lambda match: f"{match.group(1)}{line}{MARK}\n", text, count=1)
        if count != 1:
            raise OppointError(f"{path}: corner {corner} has no marked params line")
    (ROOT / path).write_text(text)


def with_bench(text, source):
    """A configuration's text with the operating-point bench added."""
    header = f"written by scripts/block_oppoints.py: {source} with the operating-point bench"
    return with_benches(text, header, [{"name": BENCH, "deck": DECK}])


def operating_points(config, corners, runs):
    """{block configuration: {corner: params}} from the regulator's netlists at each corner of config."""
    (ROOT / runs).mkdir(parents=True, exist_ok=True)
    jobs = [(corner, load) for corner in corners for load in LOADS]
    with ThreadPoolExecutor(WORKERS) as pool:
        figures = dict(zip(jobs, pool.map(lambda job: simulate(*job, config, runs), jobs)))
    by_config = {}
    for corner in corners:
        point = {load: figures[(corner, load)] for load in LOADS}
        for path, values in block_params(point).items():
            by_config.setdefault(path, {})[corner] = values
    return by_config


def main():
    (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(with_bench((ROOT / PROJECT).read_text(), PROJECT))
    for path, corners in operating_points(CONFIG, CORNERS, RUNS).items():
        lines = {corner: params_line(values) for corner, values in corners.items()}
        for corner, line in lines.items():
            print(f"{path} {corner}: {line}")
        rewrite(path, lines)


if __name__ == "__main__":
    try:
        main()
    except OppointError as error:
        sys.exit(f"block_oppoints: {error}")
