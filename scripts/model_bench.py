"""PONAR model bench: block figures from the transistors, the Verilog-A loop and the Routh-Hurwitz check."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopgain  # noqa: E402
import routh  # noqa: E402
from simfiles import SimFileError, parse_wrdata, spice_number  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "ip" / "ponar_core.spice"
LOOP_DECK = ROOT / "benches" / "loop.sp"
OSDI = ROOT / "build" / "model" / "ponar.osdi"

# nets of ponar_core split at one instance each, for the probes
BREAKS = (
    ("xota", "gate", "gate_o"),
    ("xpass", "gate", "gate_p"),
    ("xnull", "gate", "gate_n"),
    ("xpass", "sense", "sense_p"),
)
EXTRA_PORTS = ("gate", "gate_o", "gate_p", "gate_n", "sense", "sense_p")
INNER_PORTS = ("tail", "ref_half")

# nets between the blocks, held at each point's closed-loop solution for the sweep's AC runs
# The nuller's bias nets i9 and casc stay free. Held, they moved its zero-load figures (R'M by
# 23 % at ss_hot), although the operating point was the same to ten digits. The agreement runs
# hold nothing, so the figures that they print are the stepped solves' own.
HELD_NETS = ("gate", "vout", "sense", "tail", "ref_half", "fb_div")
HOLD_OPEN_OHM = 1e15
HOLD_SHUT_OHM = 1e-3
HOLD_HENRY = 1e14

# load points of the Routh-Hurwitz sweep, A
SWEEP_LOADS = (0, 1e-4, 5e-4, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3, 7e-3, 8e-3, 9e-3, 10e-3, 11e-3)
ABL_GAIN_LIMIT = 0.8
NOMINAL = 1.2
OPEN_LOAD_OHM = 1e12

# frequency scale of the loop polynomial
OMEGA = 2 * math.pi * 1e7

# frequencies read from the extraction sweep, one point a decade from 1 Hz to 100 MHz
F_LOW = 1.0
F_MID = 1e6
F_HIGH = 1e7

# the extraction runs; each sets its probe elements and writes the vectors it needs
TESTS = {
    # amplifier: gate and vout held, fb_amp driven
    "ota": ({"cgx": 1, "cox": 1, "csense": 1}, {"vfbt": 1}, ("igo", "ifbt")),
    # gate driven with vout held: amplifier output, pass gate, nuller branch, pass current
    "gate": ({"cgx": 1, "cox": 1, "csense": 1}, {"vgx": 1}, ("igo", "igp", "ign", "iox")),
    # vout driven with the gate held: output admittance and the divider's ratio
    "out": ({"cgx": 1, "cox": 1, "csense": 1}, {"vox": 1}, ("iox", "vfb")),
    # current into fb_div with vout held: the divider's own admittance
    "div": ({"cgx": 1, "cox": 1, "csense": 1}, {"ifbt": 1}, ("vfb",)),
    # adaptive loop, main loop open: voltage and current injection at sense
    "ablv": ({}, {"vabl": 1}, ("vsense", "vsensep")),
    "abli": ({}, {"iabl": 1}, ("iabl",)),
}
SOURCES = ("vfbt", "vgx", "vox", "ifbt", "vabl", "iabl")
SHORTS = ("cgx", "cox", "csense")
VECTORS = {
    "igo": "i(vgo)", "igp": "i(vgp)", "ign": "i(vgn)", "iox": "i(vox)", "ifbt": "i(vfbt)",
    "vfb": "v(fb_div)", "vsense": "v(sense)", "vsensep": "v(sense_p)", "iabl": "i(vabl)",
}


class ModelError(Exception):
    pass


class SignError(ModelError):
    """A block figure with the wrong sign: a broken block, or a broken test."""


# netlists

def probed_core(text, breaks=BREAKS, ports=EXTRA_PORTS + INNER_PORTS):
    """ponar_core as ponar_core_probed, with the nets of breaks split and brought out as ports."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ponar_core ")]
    if len(heads) != 1:
        raise ModelError("ip/ponar_core.spice: expected one .subckt ponar_core line")
    found = set()
    out = []
    for index, line in enumerate(lines):
        words = line.split()
        if index == heads[0]:
            out.append(" ".join([".subckt", "ponar_core_probed"] + words[2:] + list(ports)))
            continue
        if words and words[0].lower().startswith("x"):
            name = words[0].lower()
            for instance, net, new in breaks:
                if name == instance:
                    where = [position for position in range(1, len(words) - 1) if words[position] == net]
                    if len(where) != 1:
                        raise ModelError(f"{instance}: net {net} found {len(where)} times")
                    words[where[0]] = new
                    found.add((instance, net))
            line = " ".join(words)
        out.append(line.replace(".ends ponar_core", ".ends ponar_core_probed"))
    missing = {(instance, net) for instance, net, _ in breaks} - found
    if missing:
        raise ModelError(f"ponar_core has no instance for {sorted(missing)}")
    return "\n".join(out) + "\n"


def stimulus():
    """Supply, reference, bias and enable as every PONAR bench drives them."""
    return """vsupply supply 0 {vdd}
rsupply supply vin 0.5
vrefsrc refsrc 0 0.6
rrefsrc refsrc vref 200
ibias ibias 0 2u
ribias ibias 0 10meg
venable ensrc 0 {vdd-0.2}
renable ensrc en 1k
"""


def extraction_deck(header, netlist, core, points, hold=False):
    """Deck that runs every test of TESTS at each (kind, load) point and appends to one file a test.

    With hold, each point is solved once with the loop closed, and its AC runs hold HELD_NETS there.
    """
    held = HELD_NETS if hold else ()
    lines = [
        "* PONAR block figures at the regulator's operating point",
        f".include {header}",
        f".include {netlist}",
        f".include {core}",
        stimulus(),
        "xdut vin vout 0 vref ibias en fb_div fb_amp " + " ".join(EXTRA_PORTS + INNER_PORTS) + " ponar_core_probed",
        "",
        "* gate split: amplifier, pass device, nuller",
        "vgo gate_o gate 0",
        "vgp gate gate_p 0",
        "vgn gate gate_n 0",
        "",
        "* adaptive loop: sense (M6) forward, sense_p (M5 drain) return",
        "vabl sense sense_p dc 0 ac 0",
        "iabl 0 sense_p dc 0 ac 0",
        "csense sense 0 1e-18",
        "",
        "* main loop: closed at DC through lmain, open above a few mHz",
        "lmain fb_div fbx 1e9",
        "cmain fbx 0 1",
        "vfbt fb_amp fbx dc 0 ac 0",
        "ifbt 0 fb_div dc 0 ac 0",
    ]
    if held:
        lines += [
            "",
            "* DC holds on the nets between the blocks",
            "* Newton's method finds the closed loop only through gmin stepping, about a second a solve, and",
            "* ngspice solves again before every ac. So each point is solved once, and the AC runs hold these",
            "* nets at that solution, where each block converges directly on its own. The inductors keep the",
            "* holds out of the AC network.",
        ]
    for net in held:
        lines += [f"vhold_{net} hsrc_{net} 0 dc 0", f"lhold_{net} hsrc_{net} hmid_{net} {HOLD_HENRY:g}",
                  f"rhold_{net} hmid_{net} {net} {HOLD_OPEN_OHM:g}"]
    lines += [
        "",
        "* gate and vout: held or driven against vin and ground when their 1 F capacitor is in",
        "cgx vin gx 1e-18",
        "vgx gate gx dc 0 ac 0",
        "cox ox 0 1e-18",
        "vox vout ox dc 0 ac 0",
        "",
        "* load",
        "xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6",
        "iload vout 0 dc 0",
        f"rload vout 0 {OPEN_LOAD_OHM:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        "option numdgt=8",
    ]
    for kind, load in points:
        sink = load if kind == "sink" else 0.0
        lines += [f"echo point {kind} {load:g}", f"alter iload dc = {sink:g}", f"alter rload = {load_resistance(kind, load):g}"]
        lines += [f"alter rhold_{net} = {HOLD_OPEN_OHM:g}" for net in held]

        # the closed loop's direct Newton try always fails, so the held sweep skips it there only
        lines += ["option noopiter"] if held else []
        lines += ["op", "print v(vout) v(gate) v(sense)"]
        lines += ["option noopiter=0"] if held else []
        for net in held:
            lines += [f"let held_{net} = v({net})", f"alter vhold_{net} dc = held_{net}", f"alter rhold_{net} = {HOLD_SHUT_OHM:g}"]
        for test, (shorts, drives, names) in TESTS.items():
            for element in SHORTS:
                lines.append(f"alter {element} = {1 if shorts.get(element) else 1e-18:g}")
            for source in SOURCES:
                lines.append(f"alter {source} acmag = {drives.get(source, 0):g}")
            lines.append("ac dec 1 1 100meg")
            for name in names:
                lines.append(f"let {name} = {VECTORS[name]}")
            lines.append(f"wrdata {test}.txt {' '.join(names)}")

            # every plot keeps all vectors, about 4 GB over a whole sweep
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck, folder, name):
    path = Path(folder, f"{name}.sp")
    path.write_text(deck)
    log = Path(folder, f"{name}.log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        tail = " | ".join(text.strip().splitlines()[-5:])
        raise ModelError(f"{name}: ngspice failed (exit {result.returncode}): {tail}")
    return text


def read_blocks(path, names, count):
    """The count blocks that appended wrdata calls left in one file, each as (frequency, columns)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:1] == ["frequency"]]
    if len(starts) != count:
        raise ModelError(f"{path}: {len(starts)} blocks where {count} were written")
    blocks = []
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(lines)
        try:
            blocks.append(parse_wrdata(lines[start:end], names, f"{path}, block {number + 1}", complex_values=True,
                                       min_rows=9))
        except SimFileError as error:
            raise ModelError(str(error)) from None
    return blocks


def at(frequency, values, target):
    where = np.nonzero(np.isclose(frequency, target, rtol=1e-6))[0]
    if len(where) != 1:
        raise ModelError(f"no sample at {target:g} Hz")
    return complex(values[where[0]])


# block figures

def divider_admittance(figures, omega):
    series = 1 / figures["rf1"] + 1j * omega * figures["cf"]
    shunt = 1 / figures["rf2"] + 1j * omega * figures["cdiv"]
    return series * shunt / (series + shunt)


def miller_admittance(figures, omega):
    return 1 / (figures["rm"] + 1 / (1j * omega * figures["cm"]))


def block_figures(results, load_resistance):
    """Model parameters from one point's test results: {test: (frequency, {name: complex array})}."""
    def value(test, name, frequency):
        scale, columns = results[test]
        return at(scale, columns[name], frequency)

    low, mid, high = 2 * math.pi * F_LOW, 2 * math.pi * F_MID, 2 * math.pi * F_HIGH
    figures = {}

    # amplifier: short-circuit transconductance and input capacitance
    figures["gm1"] = value("ota", "igo", F_LOW).real
    lag = -np.angle(value("ota", "igo", F_HIGH))
    if not 0 < lag < math.pi / 2:
        raise ModelError(f"amplifier phase at {F_HIGH:g} Hz is {-math.degrees(lag):.1f} deg, outside one pole's range")
    figures["fa"] = F_HIGH / math.tan(lag)
    figures["cin"] = -value("ota", "ifbt", F_MID).imag / mid

    # gate node: amplifier output, pass gate, nuller branch
    amplifier = -value("gate", "igo", F_LOW)
    figures["ro3"] = 1 / amplifier.real
    amplifier_c = (-value("gate", "igo", F_MID)).imag / mid
    pass_gate_c = value("gate", "igp", F_MID).imag / mid
    branch = 1 / value("gate", "ign", F_HIGH)
    figures["rm"] = branch.real
    figures["cm"] = -1 / (high * branch.imag)
    into_short = value("gate", "iox", F_LOW) - value("gate", "ign", F_LOW)
    figures["gmp"] = -into_short.real
    into_short_mid = value("gate", "iox", F_MID) - value("gate", "ign", F_MID)
    figures["cgd"] = into_short_mid.imag / mid
    figures["cab"] = amplifier_c + pass_gate_c - figures["cgd"]

    # divider: ratio from the driven output, admittance from the driven tap
    beta_dc = value("out", "vfb", F_LOW).real
    beta_hf = abs(value("out", "vfb", F_HIGH))
    tap = 1 / value("div", "vfb", F_LOW)
    tap_mid = 1 / value("div", "vfb", F_MID)
    parallel = 1 / tap.real
    total_c = tap_mid.imag / mid
    figures["rf1"] = parallel / beta_dc
    figures["rf2"] = parallel / (1 - beta_dc)
    figures["cf"] = beta_hf * total_c
    figures["cdiv"] = total_c - figures["cf"]

    # output: what is left at vout once the divider, the Miller branch and the load are taken off
    output = -value("out", "iox", F_LOW)
    rest = output - divider_admittance(figures, low) - miller_admittance(figures, low) - 1 / load_resistance
    figures["ro"] = 1 / rest.real
    output_mid = -value("out", "iox", F_MID)
    rest_mid = output_mid - divider_admittance(figures, mid) - miller_admittance(figures, mid) - 1 / load_resistance
    figures["cl"] = rest_mid.imag / mid - figures["cgd"]

    # adaptive loop: its DC return ratio, positive for positive feedback, and K
    scale, columns = results["ablv"]
    scale_i, columns_i = results["abli"]
    ratio = loopgain.return_ratio(columns["vsensep"], columns["vsense"], columns_i["iabl"])
    figures["abl_gain"] = -at(scale, ratio, F_LOW).real
    figures["k"] = 1 / (1 - figures["abl_gain"])

    for name, number in figures.items():
        if not math.isfinite(number):
            raise ModelError(f"block figure {name} is {number}")
    for name in ("gm1", "ro3", "cab", "gmp", "ro", "rm", "cm", "cl", "rf1", "rf2", "cf", "cin"):
        if figures[name] <= 0:
            raise SignError(f"block figure {name} = {figures[name]:.4g} is not positive")
    return figures


# loop polynomial

def loop_matrix(figures, load_resistance, closed=True):
    """Nodal matrix of the model as [constant, s] pairs, s in units of OMEGA.

    Rows and columns are gate, mid, vout, the feedback node and the amplifier's lag node. Open, the
    lag node's row has no input, and the loop is driven from the right-hand side instead.
    """
    f = figures
    s = OMEGA
    g3 = (1 - f["abl_gain"]) / f["ro3"]
    go = 1 / f["ro"] + 1 / load_resistance
    y1 = (1 / f["rf1"], f["cf"] * s)
    lag = (1.0, s / (2 * math.pi * f["fa"]))
    return [
        [(g3, (f["cab"] + f["cgd"] + f["cm"]) * s), (0, -f["cm"] * s), (0, -f["cgd"] * s), (0, 0), (-f["gm1"], 0)],
        [(0, -f["cm"] * s), (1 / f["rm"], f["cm"] * s), (-1 / f["rm"], 0), (0, 0), (0, 0)],
        [(f["gmp"], -f["cgd"] * s), (-1 / f["rm"], 0), (go + 1 / f["rm"] + y1[0], (f["cl"] + f["cgd"]) * s + y1[1]),
         (-y1[0], -y1[1]), (0, 0)],
        [(0, 0), (0, 0), (-y1[0], -y1[1]), (y1[0] + 1 / f["rf2"], (f["cdiv"] + f["cin"]) * s + y1[1]), (0, 0)],
        [(0, 0), (0, 0), (0, 0), (-1.0 if closed else 0.0, 0), lag],
    ]


def open_loop(figures, load_resistance, frequency):
    """Return ratio of the model at the amplifier's input, for each frequency."""
    matrix = loop_matrix(figures, load_resistance, closed=False)
    ratio = []
    for value in np.asarray(frequency, float):
        s = 2j * math.pi * value / OMEGA
        numeric = np.array([[constant + slope * s for constant, slope in row] for row in matrix])
        drive = np.zeros(len(numeric), complex)
        drive[-1] = 1.0
        ratio.append(-np.linalg.solve(numeric, drive)[3])
    return np.array(ratio)


def determinant(matrix):
    """Determinant of a matrix of polynomials given as ascending coefficient sequences."""
    size = len(matrix)
    if size == 1:
        return np.asarray(matrix[0][0], float)
    total = np.zeros(1)
    for column in range(size):
        minor = [row[:column] + row[column + 1:] for row in matrix[1:]]
        term = np.polynomial.polynomial.polymul(matrix[0][column], determinant(minor))
        total = np.polynomial.polynomial.polyadd(total, term if column % 2 == 0 else -term)
    return total


def characteristic(figures, load_resistance):
    """Closed-loop characteristic polynomial of the model, highest power first, s in units of OMEGA."""
    ascending = determinant(loop_matrix(figures, load_resistance, closed=True))
    return list(np.trim_zeros(ascending[::-1], "f"))


# the model and the transistors on one loop probe

MODEL_PARAMETERS = ("gm1", "fa", "ro3", "cab", "k", "gmp", "ro", "cgd", "rm", "cm", "cl", "rf1", "rf2", "cf", "cdiv", "cin")


def model_card(figures):
    """The .model line of the Verilog-A loop with these block figures."""
    values = " ".join(f"{name}={figures[name]:.6e}" for name in MODEL_PARAMETERS)
    return f".model ponarloop ponar_loop {values}"


def control_head(osdi):
    """First lines of a .control block that loads the compiled model and writes wrdata files."""
    return f"""pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8"""


def model_deck(figures, osdi, load_resistance):
    """The Verilog-A loop with the loop bench's probe."""
    load = f"rload vout 0 {load_resistance:g}\n" if load_resistance < OPEN_LOAD_OHM else ""
    return f"""* PONAR Verilog-A loop
{model_card(figures)}
vsupply vin 0 dc 0 ac 0
n1 vin vout fb_div fb_amp ponarloop
{load}vprobe fb_amp fb_div dc 0 ac 0
iprobe 0 fb_div dc 0 ac 0

.control
{control_head(osdi)}
alter vprobe acmag=1
ac dec 40 10 10g
let vdiv1 = v(fb_div)
let vamp1 = v(fb_amp)
wrdata loop_voltage.txt vdiv1 vamp1
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g
let iprobe2 = i(vprobe)
wrdata loop_current.txt iprobe2
.endc
.end
"""


def deck_on_netlists(deck, includes, load):
    """A bench deck with its include of ip/ponar.spice replaced by includes, at iload = load (text)."""
    text = deck.read_text()
    include = ".include ../ip/ponar.spice"
    if text.count(include) != 1 or len(re.findall(r"^\.param iload=", text, re.MULTILINE)) != 1:
        raise ModelError(f"{deck.relative_to(ROOT)} no longer has its include and iload lines")
    text = text.replace(include, "\n".join(f".include {path}" for path in includes))
    return re.sub(r"^\.param iload=.*$", f".param iload={load}", text, flags=re.MULTILINE)


def transistor_deck(header, netlist, load):
    """The loop bench's own deck, on the netlists of this corner."""
    return deck_on_netlists(LOOP_DECK, [header, netlist, CORE], f"{load:g}")


def phase_margin(folder):
    frequency, loop = loopgain.read_loop(folder)
    dc_sign, dc_gain_db, crossover, pm, gm = loopgain.margins(frequency, loop)
    if not math.isfinite(pm):
        raise ModelError(f"{folder}: no phase margin (DC gain {dc_gain_db:.1f} dB)")
    return pm, crossover


def extract(folder, header, netlist, points, signs_fail_points=False, hold=False):
    """Block figures at each (kind, load) point, with the sweep's holds where hold is set.

    With signs_fail_points, a point whose figures have the wrong sign gives its SignError in place
    of the figures, for the sweep to count, and every other point is still read.
    """
    folder = Path(folder)
    core = folder / "ponar_core_probed.spice"
    core.write_text(probed_core(CORE.read_text()))
    for test in TESTS:
        Path(folder, f"{test}.txt").unlink(missing_ok=True)
    run_ngspice(extraction_deck(header, netlist, core, points, hold), folder, "blocks")
    results = {test: read_blocks(folder / f"{test}.txt", names, len(points)) for test, (_, _, names) in TESTS.items()}
    figures = []
    for number, (kind, load) in enumerate(points):
        point = {test: results[test][number] for test in TESTS}
        try:
            figures.append(block_figures(point, load_resistance(kind, load)))
        except SignError as error:
            if not signs_fail_points:
                raise
            figures.append(error)
    return figures


def load_resistance(kind, load):
    return NOMINAL / load if kind == "resistor" and load > 0 else OPEN_LOAD_OHM


def agreement(folder, header, netlist, load):
    """(model PM, transistor PM, figures) at one load with the current sink."""
    figures = extract(folder, header, netlist, [("sink", load)])[0]
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make model")
    model_folder = Path(folder, "model_loop")
    model_folder.mkdir(exist_ok=True)
    run_ngspice(model_deck(figures, OSDI, OPEN_LOAD_OHM), model_folder, "model_loop")
    transistor_folder = Path(folder, "transistor_loop")
    transistor_folder.mkdir(exist_ok=True)
    run_ngspice(transistor_deck(header, netlist, load), transistor_folder, "transistor_loop")
    model_pm, model_crossover = phase_margin(model_folder)
    transistor_pm, transistor_crossover = phase_margin(transistor_folder)
    return model_pm, transistor_pm, model_crossover, transistor_crossover, figures


# the two rows

def sweep_points():
    """The Routh-Hurwitz points: every load with the current sink, and with the resistor above zero."""
    return [("sink", load) for load in SWEEP_LOADS] + [("resistor", load) for load in SWEEP_LOADS if load > 0]


def judge(points, figures):
    """(failures, notes) of the sign condition and the adaptive-loop gain at each point."""
    failures = 0
    notes = []
    for (kind, load), point in zip(points, figures):
        if isinstance(point, SignError):
            failures += 1
            notes.append(f"{kind} {load * 1e3:g} mA: {point}")
            continue
        reasons = []
        if not routh.sign_condition(characteristic(point, load_resistance(kind, load))):
            reasons.append("sign condition fails")
        if point["abl_gain"] > ABL_GAIN_LIMIT:
            reasons.append(f"adaptive-loop gain {point['abl_gain']:.3f} above {ABL_GAIN_LIMIT}")
        if reasons:
            failures += 1
            notes.append(f"{kind} {load * 1e3:g} mA: {', '.join(reasons)}")
    return failures, notes


def print_figures(figures):
    scales = {"gm1": ("gm1_us", 1e6), "fa": ("fa_mhz", 1e-6), "ro3": ("ro3_mohm", 1e-6), "cab": ("cab_pf", 1e12),
              "gmp": ("gmp_ms", 1e3), "ro": ("ro_kohm", 1e-3), "cgd": ("cgd_pf", 1e12), "rm": ("rm_kohm", 1e-3),
              "cm": ("cm_pf", 1e12), "cl": ("cl_pf", 1e12), "k": ("k", 1.0), "abl_gain": ("abl_gain", 1.0)}
    for key, (name, scale) in scales.items():
        print(f"{name}={figures[key] * scale:.5g}")
    print(f"beta_dc={figures['rf2'] / (figures['rf1'] + figures['rf2']):.5g}")


def signoff_files():
    """(run folder, header, netlist) that signoff gives a command bench, the last two checked."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    return folder, header, netlist


def main():
    folder, header, netlist = signoff_files()
    load = os.environ.get("SIGNOFF_ILOAD")

    if load:
        model_pm, transistor_pm, model_crossover, transistor_crossover, figures = agreement(
            folder, header, netlist, spice_number(load))
        print_figures(figures)
        print(f"pm_model_deg={model_pm:.4f}")
        print(f"pm_transistor_deg={transistor_pm:.4f}")
        print(f"crossover_model_mhz={model_crossover * 1e-6:.4f}")
        print(f"crossover_transistor_mhz={transistor_crossover * 1e-6:.4f}")
        print(f"pm_error_deg={abs(model_pm - transistor_pm):.4f}")
        return

    points = sweep_points()
    figures = extract(folder, header, netlist, points, signs_fail_points=True, hold=True)
    failures, notes = judge(points, figures)
    for note in notes:
        print(f"failing point: {note}", file=sys.stderr)
    for load_kind in ("sink", "resistor"):
        gains = [point["abl_gain"] for (kind, _), point in zip(points, figures) if kind == load_kind and isinstance(point, dict)]
        if gains:
            print(f"abl_gain_{load_kind}_max={max(gains):.4f}")
    print(f"rh_points={len(points)}")
    print(f"rh_failures={failures}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SimFileError, loopgain.ProbeError, routh.RouthError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
