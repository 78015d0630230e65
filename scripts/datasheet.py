#!/usr/bin/env python3
"""PONAR datasheet figures from transistor-level runs through signoff sim, into doc/ and doc/datasheet_runs.md."""

import hashlib
import json
import os
import re
import subprocess
import sys
import textwrap
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from loopgain import ProbeError, margins, read_loop  # noqa: E402
from simfiles import SimFileError, parse_summary, read_wrdata, spice_number, with_benches  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PROJECT = Path("signoff/ponar.toml")
LIMITS = Path("signoff/ponar.limits.toml")
CONFIG = Path("build/datasheet/ponar_datasheet.toml")
RUNS = Path("build/datasheet/runs")
TABLES = Path("doc/datasheet_runs.md")
DRAWN_BLOCKS = ["ponar_pass", "ponar_ota", "ponar_abl"]
AREA_BLOCKS = ["ponar_nuller", "ponar_divider"]
PLOTS = {
    "loop": Path("doc/datasheet_loop_gain.png"),
    "load_step": Path("doc/datasheet_load_step.png"),
    "startup": Path("doc/datasheet_startup.png"),
    "noise": Path("doc/datasheet_noise.png"),
    "zero_step": Path("doc/datasheet_zero_step.png"),
    "line_step": Path("doc/datasheet_line_step.png"),
}
WORKERS = 3
MAX_PLOT_BYTES = 100_000

# datasheet decks that no row judges, run through a copy of the project's configuration
NEW_BENCHES = {
    "load_step_wave": "benches/datasheet/load_step_wave.sp",
    "load_step_zero": "benches/datasheet/load_step_zero.sp",
    "noise": "benches/datasheet/noise.sp",
    "line_step_wave": "benches/datasheet/line_step_wave.sp",
}

LOOP_LOADS = ["0", "100u", "1m", "10m"]
STARTUP_LOADS = ["0", "10m"]
NOISE_LOADS = ["0", "1m", "10m"]
ZERO_STEPS = ["1m", "10m"]
STEP_CORNERS = ["tt", "ss_hot"]
LINE_LOADS = ["0", "10m"]

# edges of the decks, in seconds
JUDGED_STEP, JUDGED_RELEASE, JUDGED_END = 10e-6, 20e-6, 30e-6
ZERO_STEP, ZERO_RELEASE, ZERO_END = 10e-6, 35e-6, 60e-6
LINE_UP, LINE_DOWN, LINE_END = 5e-6, 20e-6, 35e-6
STARTUP_RAMP = 10e-6

SETTLE_BAND = 0.01
NETLIST_NOTE = "extracted ponar_pass, ponar_ota and ponar_abl, other blocks from schematics"
PATH_NOTE = f"slew-enhancement path not instantiated, {NETLIST_NOTE}, 100 pF load"
NOISE_BANDS = [(10.0, 100e3), (10.0, 100e6)]


class DatasheetError(Exception):
    pass


def milliamps(load):
    return f"{spice_number(load) * 1e3:g} mA"


def corner_text(name, corner):
    return f"{name} ({corner['vdd']:g} V, {corner['temp']:g} C)"


# measurements

def _window(time, value, start, stop, what):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape:
        raise DatasheetError(f"{what}: time and value differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DatasheetError(f"{what}: a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise DatasheetError(f"{what}: time does not rise")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise DatasheetError(f"{what}: fewer than 5 samples from {start:g} to {stop:g} s")
    return time[inside], value[inside]


def level(time, vout, start, stop):
    """Time-weighted mean of vout from start to stop."""
    time, vout = _window(time, vout, start, stop, "level")
    return float(np.trapezoid(vout, time) / (time[-1] - time[0]))


def dip(time, vout, edge, stop, before=1e-6):
    """(drop in V below the level held before edge, time of the lowest output) up to stop."""
    settled = level(time, vout, edge - before, edge)
    time, vout = _window(time, vout, edge, stop, "dip")
    lowest = int(np.argmin(vout))
    return settled - float(vout[lowest]), float(time[lowest])


def overshoot(time, vout, edge, stop, before=1e-6):
    """(rise in V above the level held before edge, time of the highest output) up to stop."""
    settled = level(time, vout, edge - before, edge)
    time, vout = _window(time, vout, edge, stop, "overshoot")
    highest = int(np.argmax(vout))
    return float(vout[highest]) - settled, float(time[highest])


def settle_after(time, vout, edge, stop, band=SETTLE_BAND, tail=1e-6):
    """Time from edge until vout stays within band (relative) of its level over the last tail before stop.

    The record must be flat over that tail, within a tenth of the band, or the final level is not known.
    """
    final = level(time, vout, stop - tail, stop)
    limit = band * abs(final)
    _, end = _window(time, vout, stop - tail, stop, "settling tail")
    if np.ptp(end) > limit / 10:
        raise DatasheetError(f"not settled: vout moves {np.ptp(end) * 1e3:.3g} mV in the last {tail * 1e6:g} us")
    time, vout = _window(time, vout, edge, stop, "settling")
    outside = np.nonzero(np.abs(vout - final) > limit)[0]
    if not len(outside):
        return 0.0

    # interpolate the re-entry between the last sample outside and the next
    last = outside[-1]
    if last == len(vout) - 1:
        raise DatasheetError("not settled: vout is outside the band at the end of the window")
    target = final + limit if vout[last] > final else final - limit
    fraction = (vout[last] - target) / (vout[last] - vout[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - edge)


def integrated_noise(frequency, density, start, stop):
    """RMS noise in V from a density in V/sqrt(Hz), integrated from start to stop in Hz.

    The power density is taken as a power law between samples, which is exact for white and 1/f noise.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise DatasheetError("noise: frequency and density differ in shape or are too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise DatasheetError("noise: a sample is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DatasheetError("noise: frequency must be positive and rising")
    if np.any(density <= 0):
        raise DatasheetError("noise: the density must be positive")
    if not (frequency[0] * (1 - 1e-9) <= start < stop <= frequency[-1] * (1 + 1e-9)):
        raise DatasheetError(f"noise: the band {start:g} to {stop:g} Hz is not inside the sweep")

    log_f, log_s = np.log(frequency), 2 * np.log(density)
    edges = np.log([start, stop])
    inner = (log_f > edges[0]) & (log_f < edges[1])
    points_f = np.concatenate(([edges[0]], log_f[inner], [edges[1]]))
    points_s = np.interp(points_f, log_f, log_s)

    total = 0.0
    for f0, f1, s0, s1 in zip(points_f[:-1], points_f[1:], points_s[:-1], points_s[1:]):
        slope = (s1 - s0) / (f1 - f0)
        if abs(slope + 1) < 1e-9:
            total += np.exp(s0 + f0) * (f1 - f0)
        else:
            total += np.exp(s0 + f0) / (slope + 1) * (np.exp((slope + 1) * (f1 - f0)) - 1)
    return float(np.sqrt(total))


# area

MOSFETS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
RESISTORS = {"sky130_fd_pr__res_high_po"}
CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1"}


def device_areas(text, source="netlist"):
    """{'mosfet', 'resistor', 'mim'}: summed device area in um2 of the instances in a SPICE text.

    A MOSFET's w is its total width over nf fingers, so W/nf * L * nf * m = w * l * m. Only m
    multiplies: the kit's mult scales mismatch alone.
    """
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)

    areas = {"mosfet": 0.0, "resistor": 0.0, "mim": 0.0}
    for line in joined:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = names[-1].lower() if names else ""
        if model in MOSFETS:
            kind = "mosfet"
        elif model in RESISTORS:
            kind = "resistor"
        elif model in CAPACITORS:
            kind = "mim"
        else:
            raise DatasheetError(f"{source}: {words[0]} is a {model or 'nameless'} instance, not a kit device")
        try:
            area = spice_number(values["w"]) * spice_number(values["l"]) * spice_number(values.get("m", "1"))
        except KeyError as missing:
            raise DatasheetError(f"{source}: {words[0]} has no {missing.args[0]}") from None
        areas[kind] += area
    if not any(areas.values()):
        raise DatasheetError(f"{source}: no kit device found")
    return areas


def report_path(block):
    return Path("build/signoff") / block / "report.json"


def drawn_area(block, path=None):
    """(area in um2, report time) of a drawn block from the last sign-off of its own configuration."""
    path = ROOT / (path or report_path(block))
    figure = f"{block}.area_um2"
    again = f"run `signoff run signoff/{block}.toml` and then this script again"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: {again}")
    try:
        report = json.loads(path.read_text())
        area = float(report["figures"][figure])
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no readable {figure} ({error})") from None

    # the GDS carries KLayout's write time, so only the schematic's hash can tell a stale report
    schematic = f"ip/{block}.spice"
    recorded = report.get("inputs", {}).get(schematic)
    present = hashlib.sha256((ROOT / schematic).read_bytes()).hexdigest()
    if recorded != present:
        raise DatasheetError(f"{path} was made on another {schematic}: {again}")
    stamp = clock.strftime("%Y-%m-%d %H:%M", clock.localtime(path.stat().st_mtime))
    return area, stamp


# runs

@dataclass
class Run:
    config: Path
    bench: str
    corner: str
    at: dict
    schematic: bool = False
    stdout: str = ""
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)

    @property
    def name(self):
        return "_".join([self.bench, self.corner] + [f"{key}_{value}" for key, value in self.at.items()])

    @property
    def out(self):
        return RUNS / self.name

    def command(self):
        words = ["signoff", "sim", str(self.config), self.bench, "--corner", self.corner]
        for key, value in self.at.items():
            words += ["--at", f"{key}={value}"]
        if self.schematic:
            words.append("--schematic")
        return words + ["-j", "1", "--out", str(self.out)]

    def command_text(self):
        return " ".join(self.command())

    def folder(self):
        """The one run folder that signoff sim made for this bench."""
        spec = ROOT / self.out / "spec" / self.bench
        folders = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
        if len(folders) != 1:
            raise DatasheetError(f"{self.name}: expected one run folder under {spec}, found {len(folders)}")
        return folders[0]

    def read_figures(self):
        """Figures of the one result line, after checking that it carries this run's conditions.

        signoff prints a condition as it reads it (iload=0 comes back as iload=0.0), so the values
        are compared as numbers.
        """
        try:
            self.figures = parse_summary(self.stdout, self.bench, self.corner)
        except SimFileError as error:
            raise DatasheetError(f"{self.name}: {error}") from None
        head = f"{self.bench} {self.corner} "
        lines = [line.split(":", 1)[0] for line in self.stdout.splitlines() if line.startswith(head)]
        printed_at = dict(word.split("=", 1) for word in lines[0][len(head):].split() if "=" in word)
        for key, value in self.at.items():
            if key not in printed_at or spice_number(printed_at[key]) != spice_number(value):
                raise DatasheetError(f"{self.name}: the result line {lines[0]!r} is not at {key}={value}")

    def schematic_blocks(self):
        """Blocks that signoff sim reports as simulated from their schematics."""
        lines = [line for line in self.stdout.splitlines() if line.startswith("Not a sign-off.")]
        match = re.search(r"Schematic of ([\w, ]+?);", lines[-1]) if lines else None
        if not match:
            raise DatasheetError(f"{self.name}: signoff sim did not say which blocks were schematic")
        return sorted(name.strip() for name in match.group(1).split(","))

    def all_schematic(self, cells):
        """True where signoff sim names every cell as schematic, the last few as 'and N more'."""
        lines = [line for line in self.stdout.splitlines() if line.startswith("Not a sign-off.")]
        match = re.search(r"Schematic of ([\w, ]+?)(?: and (\d+) more)?;", lines[-1]) if lines else None
        if not match:
            return False
        named = {name.strip() for name in match.group(1).split(",")}
        return named <= set(cells) and len(named) + int(match.group(2) or 0) == len(cells)


def simulate(runs):
    """Run every simulation, three at a time, and read their figures; any failure ends the script."""
    (ROOT / RUNS).mkdir(parents=True, exist_ok=True)

    def one(run):
        started = clock.monotonic()
        try:
            result = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
        except FileNotFoundError:
            raise DatasheetError("the signoff command is not installed on this machine") from None
        run.seconds = clock.monotonic() - started
        (ROOT / RUNS / f"{run.name}.log").write_text(result.stdout + result.stderr)
        return result

    failed = []
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(one, run): run for run in runs}
        for future in as_completed(futures):
            run, result = futures[future], future.result()
            run.stdout = result.stdout
            status = "ok" if result.returncode == 0 else f"FAILED (exit {result.returncode})"
            print(f"{status} {run.seconds:6.1f} s  {run.command_text()}", flush=True)
            if result.returncode:
                failed.append(f"{run.command_text()}\n{result.stdout}{result.stderr}".rstrip())
    if failed:
        raise DatasheetError("these simulations failed:\n" + "\n".join(failed))

    for run in runs:
        run.read_figures()


def printed(run, name):
    if name not in run.figures:
        raise DatasheetError(f"{run.name}: signoff sim printed no {name}")
    return run.figures[name]


def wave(run, filename, names, **options):
    try:
        return read_wrdata(run.folder() / filename, names, **options)
    except SimFileError as error:
        raise DatasheetError(f"{run.name}: {error}") from None


def netlist_text(runs):
    """One sentence on the netlists, from what signoff sim said of every run."""
    schematic = {tuple(run.schematic_blocks()) for run in runs}
    if len(schematic) != 1:
        raise DatasheetError(f"the runs used different netlists: {sorted(schematic)}")
    schematic = list(schematic.pop())
    cells = tomllib.loads((ROOT / PROJECT).read_text())["library"]["cells"]
    drawn = [cell for cell in cells if cell not in schematic]
    if not drawn:
        raise DatasheetError("every block ran from its schematic, the drawn array was not extracted")
    return (f"Every run simulates {', '.join(drawn)} extracted from its layout (capacitance only) and "
            f"{', '.join(schematic)} from their schematics.")


def commit_text():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise DatasheetError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "ip", "layout", "benches", "signoff"],
                             cwd=ROOT, capture_output=True, text=True)
    if changed.returncode:
        raise DatasheetError(f"git status failed: {changed.stderr.strip()}")
    paths = sorted({line[3:] for line in changed.stdout.splitlines() if line.strip()})
    text = f"commit {head.stdout.strip()}"
    if paths:
        text += f", with changes not yet committed in {', '.join(paths)}"
    return text


def write_config():
    """The project's configuration with the datasheet benches added, under build/."""
    benches = [{"name": name, "deck": deck} for name, deck in NEW_BENCHES.items()]
    text = with_benches((ROOT / PROJECT).read_text(), f"written by scripts/datasheet.py: {PROJECT} with the datasheet benches",
                        benches)
    (ROOT / CONFIG).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(text)


def corners_of_limits():
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    rows = {row["name"]: row for row in limits.get("spec", [])}
    if "undershoot" not in rows or "vdd" not in rows["undershoot"].get("at", {}):
        raise DatasheetError(f"{LIMITS} has no undershoot row with its own input")
    return corners, str(rows["undershoot"]["at"]["vdd"])


# plots

def caption(plot, lines):
    wrapped = [part for line in lines for part in textwrap.wrap(line, 140, break_on_hyphens=False)]
    plot.text(0.01, 0.01, "\n".join(wrapped), fontsize=6.5, family="monospace", va="bottom")


def save(plot, key):
    path = ROOT / PLOTS[key]
    plot.savefig(path, dpi=100)
    plt.close(plot)
    size = path.stat().st_size
    if size > MAX_PLOT_BYTES:
        raise DatasheetError(f"{PLOTS[key]} is {size} bytes, over {MAX_PLOT_BYTES}")


def edge_plot(curves, edges, span, label, note, key):
    """Two panels of vout, one after each edge, for curves of (run, time, vout)."""
    plot, axes = plt.subplots(1, 2, sharey=True, figsize=(8, 5))
    for (start, title), panel in zip(edges, axes):
        for run, time, vout in curves:
            shown = (time >= start - 0.2e-6) & (time <= start + span)
            panel.plot(time[shown] * 1e6, vout[shown], label=label(run))
        panel.set_title(title, fontsize=10)
        panel.set_xlabel("time (us)")
        panel.grid(True, linewidth=0.3)
    axes[0].set_ylabel("vout (V)")
    axes[0].legend(fontsize=8)
    caption(plot, [command_pattern([run for run, _, _ in curves]), note])
    plot.subplots_adjust(left=0.1, right=0.97, top=0.93, bottom=0.2, wspace=0.08)
    save(plot, key)


def command_pattern(runs):
    """One command line standing for runs that differ in a few words, e.g. iload={0,1m}."""
    words = [run.command_text().split() for run in runs]
    if len({len(line) for line in words}) != 1:
        raise DatasheetError("the runs of one plot differ in their command's shape")
    merged = []
    for column in zip(*words):
        if len(set(column)) == 1:
            merged.append(column[0])
            continue

        # cut the shared ends at a separator, so 1m and 10m stay whole
        prefix = os.path.commonprefix(column)
        prefix = prefix[:max(prefix.rfind(mark) for mark in "=_/") + 1]
        suffix = os.path.commonprefix([word[::-1] for word in column])[::-1]
        cuts = [suffix.find(mark) for mark in "_/" if mark in suffix]
        suffix = suffix[min(cuts):] if cuts else ""
        middles = dict.fromkeys(word[len(prefix):len(word) - len(suffix)] for word in column)
        merged.append(prefix + "{" + ",".join(middles) + "}" + suffix)
    return " ".join(merged)


# sections

def loop_section(runs, netlists, typical):
    rows, curves = [], []
    for run in runs:
        try:
            frequency, loop = read_loop(run.folder())
        except ProbeError as error:
            raise DatasheetError(f"{run.name}: {error}") from None
        dc_sign, dc_gain, crossover, pm, gm = margins(frequency, loop)
        if not np.isfinite(crossover):
            raise DatasheetError(f"{run.name}: the loop gain never crosses 0 dB")
        if abs(pm - printed(run, "pm_deg")) > 0.05 or abs(gm - printed(run, "gm_db")) > 0.05:
            raise DatasheetError(f"{run.name}: margins {pm:.3f} deg, {gm:.3f} dB disagree with the "
                                 f"bench's {printed(run, 'pm_deg')} deg, {printed(run, 'gm_db')} dB")
        phase = np.degrees(np.unwrap(np.angle(loop * dc_sign)))
        phase -= 360 * np.round(phase[0] / 360)
        curves.append((run, frequency, 20 * np.log10(np.abs(loop)), phase))
        rows.append(f"| {milliamps(run.at['iload'])} | {dc_gain:.1f} | {crossover / 1e6:.3g} | {pm:.1f} | {gm:.1f} |")

    plot, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    for run, frequency, magnitude, phase in curves:
        shown = frequency <= 1e9
        label = milliamps(run.at["iload"])
        magnitude_axes.semilogx(frequency[shown], magnitude[shown], label=label)
        phase_axes.semilogx(frequency[shown], phase[shown], label=label)
    magnitude_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    magnitude_axes.set_ylabel("magnitude (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(10, 1e9)
    phase_axes.set_ylim(-360, 30)
    phase_axes.set_yticks([-360, -270, -180, -90, 0])
    magnitude_axes.legend(fontsize=8, title="load", title_fontsize=8)
    magnitude_axes.set_title(f"PONAR main-loop return ratio, {typical}", fontsize=10)
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="major", linewidth=0.4)
    caption(plot, [command_pattern(runs), NETLIST_NOTE])
    plot.subplots_adjust(left=0.1, right=0.97, top=0.93, bottom=0.2, hspace=0.1)
    save(plot, "loop")

    return [
        "## Loop gain",
        "",
        "Return ratio of the main loop from the two-injection probe between fb_div and fb_amp of the loop "
        f"bench, at {typical}. The phase margin is taken at the 0 dB crossover and the gain "
        "margin at the first -180 degree crossing above it.",
        "",
        "| load | DC gain (dB) | crossover (MHz) | phase margin (deg) | gain margin (dB) |",
        "|---|---|---|---|---|",
        *rows,
        "",
        "Runs (bench loop, corner tt):",
        "",
        *[f"- {milliamps(run.at['iload'])}: `{run.command_text()}`" for run in runs],
        "",
        netlists,
        "",
        f"![loop gain]({PLOTS['loop'].name})",
        "",
    ]


def load_step_section(runs, netlists):
    rows, curves = [], []
    for run in runs:
        time, columns = wave(run, "load_step_vout.txt", ["vout"])
        vout = columns["vout"]
        undershoot, _ = dip(time, vout, JUDGED_STEP, JUDGED_RELEASE)
        rise, _ = overshoot(time, vout, JUDGED_RELEASE, JUDGED_END)
        if abs(undershoot * 1e3 - printed(run, "undershoot_mv")) > 0.2:
            raise DatasheetError(f"{run.name}: undershoot {undershoot * 1e3:.2f} mV from the waveform against "
                                 f"{printed(run, 'undershoot_mv')} mV from the deck")
        settle_step = settle_after(time, vout, JUDGED_STEP, JUDGED_RELEASE)
        settle_release = settle_after(time, vout, JUDGED_RELEASE, JUDGED_END)
        rows.append(f"| {run.corner} | {run.at['vdd']} V | {level(time, vout, JUDGED_STEP - 1e-6, JUDGED_STEP):.4f} | "
                    f"{undershoot * 1e3:.1f} | {settle_step * 1e9:.0f} | {rise * 1e3:.1f} | "
                    f"{settle_release * 1e9:.0f} |")
        curves.append((run, time, vout))

    edge_plot(curves, [(JUDGED_STEP, "1 to 10 mA in 100 ns"), (JUDGED_RELEASE, "10 to 1 mA in 100 ns")], 1.5e-6,
              lambda run: f"{run.corner}, {run.at['vdd']} V",
              f"{NETLIST_NOTE}, 100 pF load", "load_step")

    return [
        "## Load step",
        "",
        "The load of the undershoot row: 1 to 10 mA in 100 ns at 10 us and back in 100 ns at 20 us, with 100 pF "
        "on the output. The row is judged at a 1.6 V input at every corner, so both runs set it. Undershoot and "
        "overshoot are taken from the level over the microsecond before each edge, and settling is the time "
        "from the edge until the output stays within 1 % of its level at the end of the next 10 us.",
        "",
        "| corner | input | vout at 1 mA (V) | undershoot (mV) | settling after the step (ns) | "
        "overshoot on release (mV) | settling after the release (ns) |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        "The undershoot agrees with the deck's own undershoot_mv within 0.2 mV.",
        "",
        "Runs (bench load_step_wave, a copy of the load_step bench that also writes the waveform, 10 mA step):",
        "",
        *[f"- {run.corner}: `{run.command_text()}`" for run in runs],
        "",
        netlists,
        "",
        f"![load step]({PLOTS['load_step'].name})",
        "",
    ]


def startup_section(runs, netlists, typical, vdd):
    rows = []
    plot, axes = plt.subplots(figsize=(8, 5))
    ramp = np.array([0, STARTUP_RAMP, 40e-6])
    axes.plot(ramp * 1e6, [0, vdd, vdd], color="grey", linestyle="--", linewidth=1, label="input source")
    for run in runs:
        time, columns = wave(run, "startup_vout.txt", ["vout"])
        axes.plot(time * 1e6, columns["vout"], label=f"vout, {milliamps(run.at['iload'])}")
        load = milliamps(run.at["iload"])
        rows.append(f"| {load} | {printed(run, 'settle_us'):.2f} | {printed(run, 'peak_v'):.4f} |")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(0, 40)
    axes.set_title(f"PONAR start-up from a 10 us input ramp, {typical}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    caption(plot, [command_pattern(runs), f"{NETLIST_NOTE}, resistive load"])
    plot.subplots_adjust(left=0.1, right=0.97, top=0.93, bottom=0.2)
    save(plot, "startup")

    return [
        "## Start-up",
        "",
        f"The input ramps from 0 to {vdd:g} V in 10 us with the reference, bias and enable present from the start, "
        "and the load is the resistor that draws the stated current at 1.2 V. Settling is counted from the start "
        "of the ramp until the output stays within 2 % of its final value, as the start-up rows judge it.",
        "",
        "| load | settling (us) | highest output (V) |",
        "|---|---|---|",
        *rows,
        "",
        "Runs (bench startup, corner tt):",
        "",
        *[f"- {milliamps(run.at['iload'])}: `{run.command_text()}`" for run in runs],
        "",
        netlists,
        "",
        f"![start-up]({PLOTS['startup'].name})",
        "",
    ]


def noise_section(runs, netlists, typical):
    rows, contributions, curves = [], [], []
    for run in runs:
        frequency, columns = wave(run, "noise_vout.txt", ["onoise_v"])
        density = columns["onoise_v"]
        bands = [integrated_noise(frequency, density, start, stop) for start, stop in NOISE_BANDS]
        total = printed(run, "total_noise_v")
        if abs(bands[-1] / total - 1) > 0.02:
            raise DatasheetError(f"{run.name}: {bands[-1]:.4g} V integrated here against {total:.4g} V from ngspice")
        resistors = [printed(run, name) for name in
                     ("divider_unit_noise_v", "halver_unit_noise_v", "rm_noise_v", "ra_noise_v")]
        if min(resistors) <= 0 or printed(run, "divider_unit_removed_v") <= 0:
            raise DatasheetError(f"{run.name}: a poly resistor makes no noise in this run")
        if abs(printed(run, "divider_unit_removed_v") / resistors[0] - 1) > 0.05:
            raise DatasheetError(f"{run.name}: switching RF2's noise off removed "
                                 f"{printed(run, 'divider_unit_removed_v'):.4g} V, its share is {resistors[0]:.4g} V")
        load = milliamps(run.at["iload"])
        density_1k = np.exp(np.interp(np.log(1e3), np.log(frequency), np.log(density)))
        rows.append(f"| {load} | {density_1k * 1e9:.0f} | {bands[0] * 1e6:.1f} | {bands[1] * 1e6:.1f} |")
        contributions.append(
            f"| {load} | {total * 1e6:.1f} | {printed(run, 'mirror_noise_v') * 1e6:.1f} | "
            f"{printed(run, 'mirror_flicker_v') * 1e6:.1f} | {resistors[0] * 1e6:.1f} | {resistors[1] * 1e6:.1f} | "
            f"{resistors[2] * 1e6:.2f} | {resistors[3] * 1e6:.2f} | "
            f"{printed(run, 'quiet_divider_noise_v') * 1e6:.1f} | "
            f"{printed(run, 'divider_unit_removed_v') * 1e6:.1f} |")
        curves.append((run, frequency, density))

    plot, axes = plt.subplots(figsize=(8, 5))
    for run, frequency, density in curves:
        axes.loglog(frequency, density, label=milliamps(run.at["iload"]))
    axes.set_xlim(10, 100e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (V/sqrt(Hz))")
    axes.set_title(f"PONAR output noise density, {typical}, estimate from .noise", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, title="load", title_fontsize=8)
    caption(plot, [command_pattern(runs), "every block from its schematic"])
    plot.subplots_adjust(left=0.12, right=0.97, top=0.93, bottom=0.2)
    save(plot, "noise")

    # worked example from the middle load
    example = runs[len(runs) // 2]
    share = (printed(example, "mirror_noise_v") / printed(example, "total_noise_v")) ** 2
    return [
        "## Output noise",
        "",
        f"Noise density of vout from `.noise` at {typical}, 20 points a decade from 10 Hz to "
        "100 MHz, integrated here with a power law between points. The load is an ideal, noiseless current sink, "
        "and the bench's 0.5 ohm supply, 200 ohm reference and 10 Mohm bias resistors make noise as the real "
        "sources would. Every figure in this section is an estimate from .noise. These runs take every block "
        "from its schematic, because the shares below are read by device name and the drawn blocks' extracted "
        "netlists do not keep the names. Extraction adds capacitance only.",
        "",
        "| load | density at 1 kHz (nV/sqrt(Hz), estimate from .noise) | 10 Hz to 100 kHz (uV rms, estimate from "
        ".noise) | 10 Hz to 100 MHz (uV rms, estimate from .noise) |",
        "|---|---|---|---|",
        *rows,
        "",
        "We checked in each run that the res_high_po resistors make noise in ngspice, in two ways. ngspice "
        "reports each device's share of the output noise (one summary point a frequency), and the table below "
        "gives the share of one 30 kohm divider unit (RF2, between fb_div and vss), one halver unit (RH1), RM "
        "and RA, body and head together. The same run then switches off the noise of RF2's body and head "
        "(`noisy=0`) and runs `.noise` again. "
        f"At {milliamps(example.at['iload'])}, RF2 gives {printed(example, 'divider_unit_noise_v') * 1e6:.1f} uV rms, "
        f"and without its noise the total falls from {printed(example, 'total_noise_v') * 1e6:.1f} to "
        f"{printed(example, 'quiet_divider_noise_v') * 1e6:.1f} uV rms, which is "
        f"{printed(example, 'divider_unit_removed_v') * 1e6:.1f} uV rms taken in quadrature, its share again "
        "(the script requires the two to agree within 5 %). For comparison, the OTA's output mirrors M3 and M3' give "
        f"{printed(example, 'mirror_noise_v') * 1e6:.1f} uV rms there ({share * 100:.0f} % of the noise power), "
        f"{printed(example, 'mirror_flicker_v') * 1e6:.1f} uV rms of it flicker noise. Every column is integrated "
        "from 10 Hz to 100 MHz by ngspice, whose totals agree with the table above within 2 %.",
        "",
        "| load | total (uV rms) | M3 and M3' (uV rms) | their flicker part (uV rms) | RF2 (uV rms) | "
        "RH1 (uV rms) | RM (uV rms) | RA (uV rms) | total with RF2 noiseless (uV rms) | "
        "quadrature difference (uV rms) |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *contributions,
        "",
        "All figures in both tables are estimates from .noise.",
        "",
        "Runs (bench noise, corner tt):",
        "",
        *[f"- {milliamps(run.at['iload'])}: `{run.command_text()}`" for run in runs],
        "",
        netlists,
        "",
        f"![output noise]({PLOTS['noise'].name})",
        "",
    ]


def zero_step_section(runs, netlists, corners):
    measured, curves = {}, []
    for run in runs:
        time, columns = wave(run, "load_step_zero_vout.txt", ["vout"])
        vout = columns["vout"]
        before = vout[(time >= ZERO_STEP - 1e-6) & (time <= ZERO_STEP)]
        if len(before) < 5 or np.ptp(before) > 1e-3:
            raise DatasheetError(f"{run.name}: the output is not settled at zero load before the step")
        low, _ = dip(time, vout, ZERO_STEP, ZERO_RELEASE)
        if abs(low * 1e3 - printed(run, "dip_mv")) > 0.2:
            raise DatasheetError(f"{run.name}: dip {low * 1e3:.2f} mV against the deck's {printed(run, 'dip_mv')} mV")
        entry = {"dip": low, "settle_step": settle_after(time, vout, ZERO_STEP, ZERO_RELEASE)}
        if run.at["istep"] == "10m":
            high, _ = overshoot(time, vout, ZERO_RELEASE, ZERO_END)
            if abs(high * 1e3 - printed(run, "release_overshoot_mv")) > 0.2:
                raise DatasheetError(f"{run.name}: overshoot {high * 1e3:.2f} mV against the deck's "
                                     f"{printed(run, 'release_overshoot_mv')} mV")
            entry["overshoot"] = high
            entry["settle_release"] = settle_after(time, vout, ZERO_RELEASE, ZERO_END)
        measured[(run.corner, run.at["istep"])] = entry
        if run.at["istep"] == "10m" and run.corner in STEP_CORNERS:
            curves.append((run, time, vout))

    edge_plot(curves, [(ZERO_STEP, "0 to 10 mA in 100 ns"), (ZERO_RELEASE, "10 mA to 0 in 100 ns")], 3e-6,
              lambda run: run.corner, PATH_NOTE, "zero_step")

    rows = []
    for name, corner in corners.items():
        small, large = measured[(name, "1m")], measured[(name, "10m")]
        rows.append(f"| {name} | {corner['vdd']} V | {corner['temp']} C | {small['dip'] * 1e3:.0f} | "
                    f"{small['settle_step'] * 1e6:.2f} | {large['dip'] * 1e3:.0f} | {large['settle_step'] * 1e6:.2f} | "
                    f"{large['overshoot'] * 1e3:.0f} | {large['settle_release'] * 1e6:.2f} |")

    return [
        "## Load steps from zero load",
        "",
        "The project's own rows step_zero_dip, step_zero_small_dip and release_peak judge these steps on the "
        "bench step_zero at a 1.6 V input; the runs here are at the input of each corner. The load "
        "rises from zero, settled, to 1 mA or 10 mA in 100 ns at 10 us, and the 10 mA run falls back to zero in "
        "100 ns at 35 us, with 100 pF on the output, at the input of each corner. The dip is the lowest output "
        "after the step and the overshoot the highest output after the release, both from the level over the "
        "microsecond before the edge. Settling is the time from the edge until the output stays within 1 % of "
        "its level at the end of the next 25 us.",
        "",
        "| corner | input | temperature | dip, 0 to 1 mA (mV) | settling (us) | dip, 0 to 10 mA (mV) | "
        "settling (us) | overshoot, 10 to 0 mA (mV) | settling (us) |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "The dips and overshoots agree with the deck's own dip_mv and release_overshoot_mv within 0.2 mV.",
        "",
        "Runs (bench load_step_zero):",
        "",
        *[f"- {run.corner}, 0 to {milliamps(run.at['istep'])}: `{run.command_text()}`" for run in runs],
        "",
        netlists,
        "",
        f"![load steps from zero load]({PLOTS['zero_step'].name})",
        "",
    ]


def line_step_section(runs, netlists):
    rows, curves = [], []
    for run in runs:
        time, columns = wave(run, "line_step_vout.txt", ["vout"])
        vout = columns["vout"]
        excursion = 0.0
        for edge, stop in ((LINE_UP, LINE_DOWN), (LINE_DOWN, LINE_END)):
            before = level(time, vout, edge - 1e-6, edge)
            _, after = _window(time, vout, edge, stop, "the output after an input step")
            excursion = max(excursion, np.max(np.abs(after - before)))
        if abs(excursion * 1e3 - printed(run, "line_step_mv")) > 0.2:
            raise DatasheetError(f"{run.name}: excursion {excursion * 1e3:.2f} mV from the waveform against "
                                 f"{printed(run, 'line_step_mv')} mV from the deck")
        rows.append(f"| {run.corner} | {milliamps(run.at['iload'])} | {printed(run, 'up_mv'):.1f} | "
                    f"{printed(run, 'down_mv'):.1f} | {excursion * 1e3:.1f} | {printed(run, 'line_settle_us'):.2f} |")
        if run.corner in STEP_CORNERS and run.at["iload"] == "0":
            curves.append((run, time, vout))

    edge_plot(curves, [(LINE_UP, "input 1.6 to 1.95 V in 100 ns"), (LINE_DOWN, "input 1.95 to 1.6 V in 100 ns")],
              5e-6, lambda run: f"{run.corner}, zero load", PATH_NOTE, "line_step")

    return [
        "## Line step",
        "",
        "The input steps from 1.6 to 1.95 V in 100 ns at 5 us and back in 100 ns at 20 us, with en following "
        "vin - 0.2 V, as in the bench of the rows line_step and line_step_settle. Each excursion is taken from "
        "the level over the microsecond before its edge, and settling is the last time the output lies outside "
        "1 % of the level it settles to.",
        "",
        "| corner | load | excursion after the rise (mV) | excursion after the fall (mV) | largest (mV) | "
        "settling (us) |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        "The largest excursion agrees with the deck's own line_step_mv within 0.2 mV.",
        "",
        "Runs (bench line_step_wave, a copy of the line_step bench that also writes the waveform):",
        "",
        *[f"- {run.corner}, {milliamps(run.at['iload'])}: `{run.command_text()}`" for run in runs],
        "",
        netlists,
        "",
        f"![line step]({PLOTS['line_step'].name})",
        "",
    ]


def area_text(value, digits=0):
    return f"{value:.{digits}f}" if value > 0 else "none"


def area_section():
    drawn = {block: drawn_area(block) for block in DRAWN_BLOCKS}
    rows, totals = [], {"mosfet": 0.0, "resistor": 0.0, "mim": 0.0}
    for block in AREA_BLOCKS:
        path = Path("ip") / f"{block}.spice"
        areas = device_areas((ROOT / path).read_text(), str(path))
        for kind in totals:
            totals[kind] += areas[kind]
        rows.append(f"| {block} | schematic, device area | {area_text(areas['mosfet'])} | "
                    f"{area_text(areas['resistor'])} | {area_text(areas['mim'])} | {area_text(sum(areas.values()))} |")
    rows.append(f"| both schematic blocks | schematic, device area | {area_text(totals['mosfet'])} | "
                f"{area_text(totals['resistor'])} | {area_text(totals['mim'])} | {area_text(sum(totals.values()))} |")
    for block, (area, _) in drawn.items():
        rows.append(f"| {block} | drawn layout, signoff's area figure | not split | none | none | {area:.1f} |")
    reports = [f"{block}.area_um2 from {report_path(block)} ({stamp})" for block, (_, stamp) in drawn.items()]

    return [
        "## Area",
        "",
        "The two schematic blocks are an estimate of active area only, summed from their netlists in ip/: "
        "w times l times m for each MOSFET (w is the total width over its fingers), and w times l times m for "
        "each poly resistor body and MIM capacitor. Wiring, spacing, wells, guard rings and dummies are not in "
        "it. The MIM capacitors sit between metal 3 and metal 4, so they can be placed over the devices. "
        "The 100 pF capacitor on the output belongs to the supplied rail and is not counted.",
        "",
        "| block | basis | MOSFET gates (um2) | poly resistors (um2) | MIM capacitors (um2) | area (um2) |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        "A drawn block's figure is signoff's area of its layout, written by `signoff run signoff/BLOCK.toml` "
        f"on the present schematic in ip/: {'; '.join(reports)}.",
        "",
    ]


# main

def main():
    write_config()
    corners, step_vdd = corners_of_limits()
    for name in STEP_CORNERS:
        if name not in corners:
            raise DatasheetError(f"{LIMITS} has no corner {name}")
    typical = corner_text("tt", corners["tt"])

    # a missing area report fails before the simulations
    for block in DRAWN_BLOCKS:
        drawn_area(block)

    loop = [Run(PROJECT, "loop", "tt", {"iload": load}) for load in LOOP_LOADS]
    step = [Run(CONFIG, "load_step_wave", corner, {"vdd": step_vdd}) for corner in STEP_CORNERS]
    startup = [Run(PROJECT, "startup", "tt", {"iload": load}) for load in STARTUP_LOADS]
    # the mirror's share is read by device name, which only the schematic keeps
    noise = [Run(CONFIG, "noise", "tt", {"iload": load}, schematic=True) for load in NOISE_LOADS]
    zero = [Run(CONFIG, "load_step_zero", corner, {"istep": load}) for corner in corners for load in ZERO_STEPS]
    line = [Run(CONFIG, "line_step_wave", corner, {"iload": load}) for corner in corners for load in LINE_LOADS]

    # longest first, so three workers finish together
    simulate(zero + line + step + startup + loop + noise)
    netlists = netlist_text(loop + step + startup + zero + line)
    cells = tomllib.loads((ROOT / PROJECT).read_text())["library"]["cells"]
    for run in noise:
        if not run.all_schematic(cells):
            raise DatasheetError(f"{run.name}: not every block ran from its schematic")

    lines = [
        "Generated by `make datasheet`, which runs `python3 scripts/datasheet.py`. Do not edit by hand.",
        "",
        "# PONAR datasheet runs",
        "",
        f"Transistor-level figures for the datasheet, made with `signoff sim` on the netlists of {commit_text()}. "
        f"{netlists} The decks of the benches load_step_wave, load_step_zero, line_step_wave and noise are in benches/datasheet/ "
        f"and run through {CONFIG}, a copy of {PROJECT} with those benches added. Each run's deck, log and "
        f"waveforms stay under {RUNS}/.",
        "",
    ]
    lines += loop_section(loop, netlists, typical)
    lines += load_step_section(step, netlists)
    lines += startup_section(startup, netlists, typical, float(corners["tt"]["vdd"]))
    lines += noise_section(noise, netlists, typical)
    lines += zero_step_section(zero, netlists, corners)
    lines += line_step_section(line, netlists)
    lines += area_section()
    (ROOT / TABLES).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {TABLES} and {', '.join(str(path) for path in PLOTS.values())}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, SimFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
