"""Wall and CPU time of every bench of every sign-off configuration at each corner, one bench at a time."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = tuple(sorted(str(path.relative_to(ROOT)) for path in (ROOT / "signoff").glob("*.toml")
                           if not path.name.endswith(".limits.toml")))
TIME_FORMAT = "bench-time %e %U %S"
TIME_LINE = re.compile(r"^bench-time (\S+) (\S+) (\S+)$", re.MULTILINE)


class TimeError(Exception):
    pass


def read_config(path):
    """The configuration with its included files' corners and rows added."""
    config = tomllib.loads((ROOT / path).read_text())
    for key in ("corner", "spec"):
        config.setdefault(key, [])
    if "include" in config:
        included = tomllib.loads((ROOT / config["include"]).read_text())
        for key in ("corner", "spec"):
            config[key] = included.get(key, []) + config[key]
    return config


def sampled_benches(config):
    """Benches that a row over mismatch samples uses."""
    return {row["figure"].split(".")[0] for row in config["spec"] if row.get("samples")}


def parse_time(text):
    """(wall s, CPU s) from the last line that /usr/bin/time wrote with TIME_FORMAT."""
    found = TIME_LINE.findall(text)
    if not found:
        raise TimeError("no time line in the output")
    wall, user, system = (float(word) for word in found[-1])
    return wall, user + system


def sample_seconds(folder):
    """Wall seconds of each sample run under folder, from its command line's and log's file times.

    The command line is written as the run starts, while a deck may be written long before.
    """
    times = []
    for command in sorted(Path(folder).rglob("*_sample_*/run.log.cmd")):
        log = command.with_name("run.log")
        if not log.is_file():
            raise TimeError(f"{command.parent}: no run.log")
        times.append(log.stat().st_mtime - command.stat().st_mtime)
    return times


def count_points(folder, bench):
    """Nominal run folders of a bench."""
    spec = Path(folder, "spec", bench)
    if not spec.is_dir():
        raise TimeError(f"{spec} is missing")
    return len([path for path in spec.iterdir() if path.is_dir() and "_sample_" not in path.name])


def time_one(config, bench, corner, samples, out):
    command = ["/usr/bin/time", "-f", TIME_FORMAT, "signoff", "sim", config, bench, "--corner", corner,
               "--samples", str(samples), "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # a missed row exits 1 once the runs are done; anything else is a failure
    finished = "Not a sign-off." in result.stdout + result.stderr
    if result.returncode not in (0, 1) or (result.returncode == 1 and not finished):
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-4:])
        raise TimeError(f"{config} {bench} {corner}: signoff sim failed: {tail}")
    wall, cpu = parse_time(result.stderr)
    runs = sample_seconds(out)
    return {"config": Path(config).stem, "bench": bench, "corner": corner, "wall": wall, "cpu": cpu,
            "points": count_points(out, bench), "sample": max(runs) if runs else None}


def table(results):
    """Markdown rows of the slowest corner of each bench, the costliest first."""
    slowest = {}
    for result in results:
        key = (result["config"], result["bench"])
        if key not in slowest or result["wall"] > slowest[key]["wall"]:
            slowest[key] = result
    lines = ["| configuration | bench | slowest corner | seconds | CPU seconds | points | one sample, s |",
             "|---|---|---|---|---|---|---|"]
    for result in sorted(slowest.values(), key=lambda item: -item["cpu"]):
        sample = "" if result["sample"] is None else f"{result['sample']:.1f}"
        lines.append(f"| {result['config']} | {result['bench']} | {result['corner']} | {result['wall']:.1f} | "
                     f"{result['cpu']:.1f} | {result['points']} | {sample} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/times")
    parser.add_argument("--only", nargs="*", default=None, help="bench names")
    args = parser.parse_args()
    results = []
    for config_path in CONFIGS:
        config = read_config(config_path)
        corners = [corner["name"] for corner in config["corner"]]
        sampled = sampled_benches(config)
        for bench in [entry["name"] for entry in config.get("bench", [])]:
            if args.only and bench not in args.only:
                continue

            # the corners of one bench side by side, one core each
            with concurrent.futures.ThreadPoolExecutor(len(corners)) as pool:
                jobs = [pool.submit(time_one, config_path, bench, corner, 2 if bench in sampled else 0,
                                    ROOT / args.out / Path(config_path).stem / bench / corner) for corner in corners]
                for job in jobs:
                    result = job.result()
                    results.append(result)
                    print(f"{result['config']} {result['bench']} {result['corner']}: {result['wall']:.1f} s, "
                          f"{result['cpu']:.1f} CPU s, {result['points']} points", flush=True)
    print(table(results))


if __name__ == "__main__":
    try:
        main()
    except (TimeError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
