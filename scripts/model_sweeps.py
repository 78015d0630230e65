"""Supply rejection, line and load regulation of PONAR on the Verilog-A model, against the transistors.

`python3 scripts/model_sweeps.py` runs itself at the tt corner through `signoff sim` (as a command
bench in a temporary configuration under build/), then writes the datasheet's model plots and
doc/datasheet_model.md. Under signoff, with SIGNOFF_DIR set, it runs the simulations.
"""

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
from model_bench import ModelError  # noqa: E402
from simfiles import SimFileError, drawn_cells, parse_summary, read_wrdata, with_benches  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ponar.toml"
BUILD = ROOT / "build" / "datasheet_model"
REPORT = ROOT / "doc" / "datasheet_model.md"
CORNER = "tt"
BENCH = "model_sweeps"

SPECTRUM_LOADS = (0.0, 1e-3, 10e-3)
# the output impedance falls about as 1/load at light load, so the points are dense there
REGULATION_LOADS = (0.0, 1e-5, 2e-5, 5e-5, 1e-4, 2e-4, 5e-4, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3, 7e-3, 8e-3, 9e-3,
                    10e-3, 11e-3)
VIN_RANGE = (1.6, 1.95)
LOAD_TOP = 11e-3
NOMINAL_VIN = 1.8


# simulations, under signoff

def closed_model_deck(figures, osdi):
    return f"""* PONAR Verilog-A loop, closed: supply rejection and output impedance
{model_bench.model_card(figures)}
vsupply vin 0 dc 0 ac 1
n1 vin vout fb fb ponarloop
iout 0 vout dc 0 ac 0

.control
{model_bench.control_head(osdi)}
ac dec 20 1 100meg
let supply = v(vout)
wrdata model_supply.txt supply
alter vsupply acmag=0
alter iout acmag=1
ac dec 20 1 100meg
let impedance = v(vout)
wrdata model_impedance.txt impedance
.endc
.end
"""


def transistor_deck(header, netlist, load):
    """Supply rejection spectrum and the line and load sweeps of the extracted regulator."""
    return f"""* PONAR supply rejection, line and load sweeps
.include {header}
.include {netlist}
.include {ROOT / "ip" / "ponar_core.spice"}
vsupply supply 0 dc {{vdd}} ac 1
rsupply supply vin 0.5
vrefsrc refsrc 0 0.6
rrefsrc refsrc vref 200
ibias ibias 0 2u
ribias ibias 0 10meg
venable ensrc 0 {{vdd-0.2}}
renable ensrc en 1k
xdut vin vout 0 vref ibias en fb fb ponar_core
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 dc {load:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vout) v(supply)
ac dec 20 1 100meg
let supply = v(vout) / v(supply)
wrdata transistor_supply.txt supply
dc vsupply {VIN_RANGE[0]} {VIN_RANGE[1]} 0.005
let line = v(vout)
wrdata transistor_line.txt line
dc iload 0 {LOAD_TOP:g} 0.1m
let regulation = v(vout)
wrdata transistor_load.txt regulation
.endc
.end
"""


def simulate():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not model_bench.OSDI.is_file():
        raise ModelError(f"{model_bench.OSDI} is missing: run make model")

    points = [("sink", load) for load in REGULATION_LOADS]
    figures = model_bench.extract(folder, header, netlist, points)
    for (_, load), point in zip(points, figures):
        run = folder / f"model_{load * 1e3:g}ma"
        run.mkdir(exist_ok=True)
        model_bench.run_ngspice(closed_model_deck(point, model_bench.OSDI), run, "model")
    for load in SPECTRUM_LOADS:
        run = folder / f"transistor_{load * 1e3:g}ma"
        run.mkdir(exist_ok=True)
        model_bench.run_ngspice(transistor_deck(header, netlist, load), run, "transistor")

    # figures for the summary line
    at_full = read_complex(folder / "model_10ma" / "model_supply.txt", "supply")
    print(f"psr_model_1meg_db={-20 * math.log10(abs(value_at(*at_full, 1e6))):.3f}")
    transistor = read_complex(folder / "transistor_10ma" / "transistor_supply.txt", "supply")
    print(f"psr_transistor_1meg_db={-20 * math.log10(abs(value_at(*transistor, 1e6))):.3f}")


# reading

def read_complex(path, name):
    try:
        frequency, columns = read_wrdata(path, [name], complex_values=True)
    except SimFileError as error:
        raise ModelError(str(error)) from None
    return frequency, columns[name]


def read_real(path, name):
    try:
        scale, columns = read_wrdata(path, [name])
    except SimFileError as error:
        raise ModelError(str(error)) from None
    return scale, columns[name]


def value_at(frequency, values, target):
    """Complex value at target, interpolated on log frequency."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"{target:g} Hz is outside the sweep")
    x = np.log10(frequency)
    return complex(np.interp(math.log10(target), x, np.real(values)), np.interp(math.log10(target), x, np.imag(values)))


def integrate_load(loads, impedances, start):
    """Output against load from its zero-load value and the model's DC output impedance at each load.

    Between two loads above zero the impedance is taken as a power of the load, which follows its
    fall at light load far better than a straight line; from zero load the step is a trapezoid.
    """
    loads, impedances = np.asarray(loads, float), np.asarray(impedances, float)
    if len(loads) < 2 or np.any(np.diff(loads) <= 0) or loads[0] < 0:
        raise ModelError("loads must rise from zero or above")
    if np.any(impedances <= 0) or not np.all(np.isfinite(impedances)):
        raise ModelError("output impedances must be positive")
    steps = []
    for low, high, z_low, z_high in zip(loads[:-1], loads[1:], impedances[:-1], impedances[1:]):
        if low == 0 or math.isclose(z_low, z_high, rel_tol=1e-9):
            steps.append((high - low) * (z_low + z_high) / 2)
            continue
        power = math.log(z_high / z_low) / math.log(high / low)
        if math.isclose(power, -1.0, abs_tol=1e-9):
            steps.append(z_low * low * math.log(high / low))
        else:
            steps.append(z_low * low / (power + 1) * ((high / low) ** (power + 1) - 1))
    return start - np.concatenate([[0.0], np.cumsum(steps)])


# the datasheet part, outside signoff

def write_config(folder):
    bench = {"name": BENCH, "command": "python3 scripts/model_sweeps.py",
             "cell": ["ponar_pass", "ponar_ota", "ponar_abl", "ponar_nuller", "ponar_divider"]}
    config = folder / "model_sweeps.toml"
    config.write_text(with_benches(CONFIG.read_text(), f"written by scripts/model_sweeps.py: {CONFIG.relative_to(ROOT)} "
                                   "with its bench", [bench]))
    return config


def run_signoff(folder):
    config = write_config(folder)
    out = folder / "run"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", CORNER, "-j", "1", "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"{' '.join(command)} failed: {result.stderr.strip()[-500:]}")
    figures = parse_summary(result.stdout, BENCH, CORNER)
    runs = sorted((out / "spec" / BENCH).glob(f"{CORNER}*"))
    if len(runs) != 1:
        raise ModelError(f"expected one run folder under {out}, found {len(runs)}")
    return runs[0], figures, " ".join(command)


def plots(run, figures, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = []

    # supply rejection
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for load, colour in zip(SPECTRUM_LOADS, ("tab:blue", "tab:orange", "tab:green")):
        frequency, model = read_complex(run / f"model_{load * 1e3:g}ma" / "model_supply.txt", "supply")
        keep = frequency >= 1e3
        axis.semilogx(frequency[keep], -20 * np.log10(np.abs(model[keep])), color=colour, label=f"model, {load * 1e3:g} mA")
        frequency_t, transistor = read_complex(run / f"transistor_{load * 1e3:g}ma" / "transistor_supply.txt", "supply")
        keep = frequency_t >= 1e3
        axis.semilogx(frequency_t[keep], -20 * np.log10(np.abs(transistor[keep])), color=colour, linestyle="--",
                      label=f"transistors, {load * 1e3:g} mA")
        rows.append((load, -20 * math.log10(abs(value_at(frequency, model, 1e6))),
                     -20 * math.log10(abs(value_at(frequency_t, transistor, 1e6)))))
    finish(plt, figure, axis, ("frequency (Hz)", "supply rejection (dB)"),
           "Supply rejection, tt: Verilog-A model (solid) and extracted transistors (dashed)", "datasheet_psr.png")

    # line regulation
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    nominal = NOMINAL_VIN
    line_rows = []
    for load, colour in zip(SPECTRUM_LOADS, ("tab:blue", "tab:orange", "tab:green")):
        supply, vout = read_real(run / f"transistor_{load * 1e3:g}ma" / "transistor_line.txt", "line")
        frequency, model = read_complex(run / f"model_{load * 1e3:g}ma" / "model_supply.txt", "supply")
        slope = model[0].real
        centre = float(np.interp(nominal, supply, vout))
        dense = np.linspace(*VIN_RANGE, 71)
        axis.plot(dense, (centre + slope * (dense - nominal)) * 1e3, color=colour, label=f"model, {load * 1e3:g} mA")
        axis.plot(supply, vout * 1e3, color=colour, linestyle="--", label=f"transistors, {load * 1e3:g} mA")
        transistor_slope = (vout[-1] - vout[0]) / (supply[-1] - supply[0])
        line_rows.append((load, slope * 1e3, transistor_slope * 1e3))
    finish(plt, figure, axis, ("input (V)", "output (mV)"),
           "Line regulation, tt: model (solid) around the transistors' output at 1.8 V, transistors (dashed)",
           "datasheet_line.png")

    # load regulation
    loads = np.array(REGULATION_LOADS)
    impedances = []
    for load in loads:
        frequency, impedance = read_complex(run / f"model_{load * 1e3:g}ma" / "model_impedance.txt", "impedance")
        impedances.append(impedance[0].real)
    current, vout = read_real(run / "transistor_0ma" / "transistor_load.txt", "regulation")
    model_vout = integrate_load(loads, impedances, vout[0])
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.plot(loads * 1e3, model_vout * 1e3, "o-", label="model, from its output impedance at each load")
    axis.plot(current * 1e3, vout * 1e3, "--", label="transistors, DC sweep")
    finish(plt, figure, axis, ("load (mA)", "output (mV)"), "Load regulation, tt, 1.8 V", "datasheet_load.png")

    transistor_full = float(np.interp(10e-3, current, vout))
    model_full = float(np.interp(10e-3, loads, model_vout))
    write_report(rows, line_rows, (vout[0] - model_full, vout[0] - transistor_full), list(zip(loads, impedances)), command)


def finish(plt, figure, axis, labels, title, name):
    axis.set_xlabel(labels[0])
    axis.set_ylabel(labels[1])
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)


def drawn_blocks():
    """The blocks that signoff/ponar.toml takes from their layouts."""
    drawn = drawn_cells(tomllib.loads(CONFIG.read_text()))
    if not drawn:
        raise ModelError(f"{CONFIG.relative_to(ROOT)} extracts no drawn block")
    return drawn


def write_report(psr_rows, line_rows, load_drop, impedances, command):
    lines = [
        "Generated by `python3 scripts/model_sweeps.py` (part of `make datasheet`); do not edit by hand.",
        "",
        f"Run: `{command}`, tt corner (1.8 V, 27 C). The model rows use the Verilog-A loop (model/ponar.va) with block",
        f"figures extracted in the same run from the regulator with {', '.join(drawn_blocks())} extracted from their",
        "layouts and the other blocks from their schematics. The transistor rows simulate that same netlist.",
        "",
        "| load | supply rejection at 1 MHz, model | same, transistors |",
        "|---|---|---|",
    ]
    lines += [f"| {load * 1e3:g} mA | {model:.1f} dB | {transistor:.1f} dB |" for load, model, transistor in psr_rows]
    lines += ["", "| load | line regulation, model | same, transistors (1.6 to 1.95 V) |", "|---|---|---|"]
    lines += [f"| {load * 1e3:g} mA | {model:.3f} mV/V | {transistor:.3f} mV/V |" for load, model, transistor in line_rows]
    lines += ["", "| output drop from 0 to 10 mA | model | transistors |", "|---|---|---|",
              f"| 1.8 V | {load_drop[0] * 1e3:.3f} mV | {load_drop[1] * 1e3:.3f} mV |", "",
              "| load | model DC output impedance |", "|---|---|"]
    lines += [f"| {load * 1e3:g} mA | {impedance:.4g} Ω |" for load, impedance in impedances]
    REPORT.write_text("\n".join(lines) + "\n")


def main():
    if os.environ.get("SIGNOFF_DIR"):
        simulate()
        return
    BUILD.mkdir(parents=True, exist_ok=True)
    run, figures, command = run_signoff(BUILD)
    plots(run, figures, command)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SimFileError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
