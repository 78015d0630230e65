import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
import loopgain  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# block figures printed by the model bench at tt and 10 mA, with the current sink
TT_10MA = {
    "gm1": 3.601e-4, "fa": 3.643e7, "cin": 2.655e-13, "ro3": 2.96e6, "rm": 186.2, "cm": 3.141e-12,
    "gmp": 0.08065, "cgd": 5.096e-13, "cab": 1.113e-12, "rf1": 8.933e4, "rf2": 2.978e4, "cf": 2.002e-11,
    "cdiv": 1.965e-13, "ro": 205.5, "cl": 1.003e-10, "abl_gain": 0.0596,
}
OPEN = model_bench.OPEN_LOAD_OHM


def figures(**changes):
    values = dict(TT_10MA)
    values.update(changes)
    return values


def stable(polynomial):
    return bool(np.all(np.roots(polynomial).real < 0))


# probed core

def test_probed_core_splits_each_net_once():
    text = model_bench.probed_core((ROOT / "ip" / "ponar_core.spice").read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")}
    assert lines[".subckt"][1] == "ponar_core_probed"
    ports = list(model_bench.EXTRA_PORTS + model_bench.INNER_PORTS)
    assert lines[".subckt"][-len(ports):] == ports
    assert "gate_o" in lines["xota"] and "gate" not in lines["xota"][1:-1]
    assert "gate_p" in lines["xpass"] and "sense_p" in lines["xpass"]
    assert "gate_n" in lines["xnull"]
    assert "sense" in lines["xabl"]
    assert "cw_sense" in lines and lines[".ends"][1] == "ponar_core_probed"


def test_probed_core_refuses_a_missing_instance():
    text = (ROOT / "ip" / "ponar_core.spice").read_text().replace("xnull ", "xnulling ")
    with pytest.raises(model_bench.ModelError):
        model_bench.probed_core(text)


def test_probed_core_refuses_a_missing_subckt():
    with pytest.raises(model_bench.ModelError):
        model_bench.probed_core("* nothing here\n")


# loop polynomial

def test_open_loop_dc_gain_is_the_papers():
    # A_DC = gm1 gmp ro3 K Ro beta, with Ro taking the divider in parallel
    values = figures()
    ro = 1 / (1 / values["ro"] + 1 / (values["rf1"] + values["rf2"]))
    beta = values["rf2"] / (values["rf1"] + values["rf2"])
    k = 1 / (1 - values["abl_gain"])
    expected = values["gm1"] * values["gmp"] * values["ro3"] * k * ro * beta
    gain = model_bench.open_loop(values, OPEN, [1e-3])[0]
    assert gain.real == pytest.approx(expected, rel=1e-3)
    assert abs(gain.imag) < 1e-3 * abs(gain)


def test_open_loop_phase_margin_at_tt():
    frequency = np.logspace(1, 10, 721)
    _, _, crossover, pm, _ = loopgain.margins(frequency, model_bench.open_loop(figures(), OPEN, frequency))
    assert 60 < pm < 72
    assert 10e6 < crossover < 17e6


def test_a_lower_mirror_pole_costs_phase():
    frequency = np.logspace(1, 10, 721)
    _, _, _, fast, _ = loopgain.margins(frequency, model_bench.open_loop(figures(), OPEN, frequency))
    _, _, _, slow, _ = loopgain.margins(frequency, model_bench.open_loop(figures(fa=10e6), OPEN, frequency))
    assert fast - slow > 15


def test_characteristic_polynomial_order_and_sign():
    polynomial = model_bench.characteristic(figures(), OPEN)
    assert len(polynomial) == 6
    assert all(coefficient > 0 for coefficient in polynomial)


@pytest.mark.parametrize("abl_gain, expected", [
    (0.06, True),       # K > 0
    (1.5, True),        # K < 0 with |A_DC| > 1: stable
    (1e4, False),       # K < 0 with |A_DC| < 1: the sign condition fails
])
def test_sign_condition_on_both_sides_of_k(abl_gain, expected):
    polynomial = model_bench.characteristic(figures(abl_gain=abl_gain), OPEN)
    assert model_bench.routh.sign_condition(polynomial) is expected
    assert stable(polynomial) is expected


def test_sign_condition_boundary_follows_a_dc():
    # |K| = 1/(gm1 gmp ro3 Ro beta) marks the boundary for K < 0
    values = figures()
    ro = 1 / (1 / values["ro"] + 1 / (values["rf1"] + values["rf2"]))
    beta = values["rf2"] / (values["rf1"] + values["rf2"])
    boundary = 1 + values["gm1"] * values["gmp"] * values["ro3"] * ro * beta
    inside = model_bench.characteristic(figures(abl_gain=0.98 * boundary), OPEN)
    outside = model_bench.characteristic(figures(abl_gain=1.02 * boundary), OPEN)
    assert model_bench.routh.sign_condition(inside)
    assert not model_bench.routh.sign_condition(outside)


# judging the sweep

def test_judge_counts_each_failing_point_once():
    points = [("sink", 1e-3), ("resistor", 1e-3), ("resistor", 10e-3), ("sink", 10e-3)]
    values = [figures(), figures(abl_gain=0.85), figures(abl_gain=1e4), figures(abl_gain=0.79)]
    failures, notes = model_bench.judge(points, values)
    assert failures == 2
    assert notes[0].startswith("resistor 1 mA") and "adaptive-loop gain" in notes[0]
    assert "sign condition" in notes[1] and "adaptive-loop gain" in notes[1]


def test_judge_counts_a_point_with_a_wrong_sign():
    points = [("sink", 1e-3), ("resistor", 11e-3)]
    values = [figures(), model_bench.SignError("block figure ro3 = -9.6e+05 is not positive")]
    failures, notes = model_bench.judge(points, values)
    assert failures == 1
    assert notes == ["resistor 11 mA: block figure ro3 = -9.6e+05 is not positive"]


def test_sweep_points_cover_both_loads():
    points = model_bench.sweep_points()
    assert ("sink", 0) in points and ("sink", 11e-3) in points and ("resistor", 11e-3) in points
    assert ("resistor", 0) not in points
    assert model_bench.load_resistance("resistor", 10e-3) == pytest.approx(120.0)
    assert model_bench.load_resistance("sink", 10e-3) == OPEN


# block figures from synthetic test results

def synthetic(values, load_resistance=OPEN):
    """Test results that an ideal circuit with these block figures would give."""
    frequency = np.logspace(0, 9, 46)
    omega = 2 * math.pi * frequency
    s = 1j * omega
    lag = 1 / (1 + s / (2 * math.pi * values["fa"]))
    branch = 1 / (values["rm"] + 1 / (s * values["cm"]))
    divider = model_bench.divider_admittance(values, omega)
    g3 = 1 / values["ro3"]
    output = 1 / values["ro"] + s * (values["cl"] + values["cgd"]) + branch + divider + 1 / load_resistance
    beta = (1 / values["rf1"] + s * values["cf"]) / (1 / values["rf1"] + s * values["cf"] + 1 / values["rf2"] + s * values["cdiv"])
    tap = 1 / (1 / values["rf1"] + 1 / values["rf2"] + s * (values["cf"] + values["cdiv"]))
    ratio = -values["abl_gain"] * np.ones_like(s)
    # the return ratio is built from a current injection alone: v_forward = 1, v_return = -T
    return {
        "ota": (frequency, {"igo": values["gm1"] * lag, "ifbt": -s * values["cin"]}),
        "gate": (frequency, {"igo": -(g3 + s * (values["cab"] - 0)), "igp": s * values["cgd"] + 0 * s,
                             "ign": branch, "iox": -values["gmp"] + s * values["cgd"] + branch}),
        "out": (frequency, {"iox": -output, "vfb": beta}),
        "div": (frequency, {"vfb": tap}),
        "ablv": (frequency, {"vsense": np.ones_like(s), "vsensep": -ratio}),
        "abli": (frequency, {"iabl": np.full_like(s, -1e-30)}),
    }


def test_block_figures_recover_what_was_put_in():
    values = figures()
    results = synthetic(values)
    got = model_bench.block_figures(results, OPEN)
    for name in ("gm1", "ro3", "gmp", "rm", "cm", "cgd", "cab", "rf1", "rf2", "cf", "cdiv", "ro", "cl", "cin"):
        assert got[name] == pytest.approx(values[name], rel=2e-3), name
    # one pole at fa gives the same phase at F_HIGH
    assert got["fa"] == pytest.approx(values["fa"], rel=1e-6)


def test_block_figures_refuse_an_inverted_amplifier():
    results = synthetic(figures())
    frequency, columns = results["ota"]
    results["ota"] = (frequency, dict(columns, igo=-columns["igo"]))
    with pytest.raises(model_bench.ModelError):
        model_bench.block_figures(results, OPEN)


def test_block_figures_refuse_a_wrong_sign():
    results = synthetic(figures())
    frequency, columns = results["gate"]
    results["gate"] = (frequency, dict(columns, iox=-columns["iox"]))
    with pytest.raises(model_bench.SignError, match="gmp"):
        model_bench.block_figures(results, OPEN)


def test_block_figures_refuse_a_missing_frequency():
    results = synthetic(figures())
    frequency, columns = results["gate"]
    keep = ~np.isclose(frequency, model_bench.F_MID)
    results["gate"] = (frequency[keep], {name: values[keep] for name, values in columns.items()})
    with pytest.raises(model_bench.ModelError):
        model_bench.block_figures(results, OPEN)


# appended wrdata blocks

def test_read_blocks_splits_appended_runs(tmp_path):
    path = tmp_path / "ota.txt"
    rows = "\n".join(f" {10.0 ** (n / 5):.8e} {n:.1f} 0.0 {2 * n:.1f} 1.0" for n in range(46))
    header = " frequency       igo             igo             ifbt            ifbt"
    path.write_text(f"{header}\n{rows}\n{header}\n{rows}\n")
    blocks = model_bench.read_blocks(path, ["igo", "ifbt"], 2)
    assert len(blocks) == 2
    frequency, columns = blocks[1]
    assert columns["ifbt"][3] == pytest.approx(6 + 1j)


def test_read_blocks_refuses_a_short_count(tmp_path):
    path = tmp_path / "ota.txt"
    rows = "\n".join(f" {10.0 ** (n / 5):.8e} 1.0 0.0" for n in range(46))
    path.write_text(f" frequency igo igo\n{rows}\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_blocks(path, ["igo"], 2)


def test_read_blocks_refuses_a_missing_file(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_bench.read_blocks(tmp_path / "none.txt", ["igo"], 1)


def test_extraction_deck_holds_only_for_the_sweep():
    points = [("sink", 0.0), ("resistor", 1e-3)]
    plain = model_bench.extraction_deck("header.spice", "cells.spice", "core.spice", points)
    held = model_bench.extraction_deck("header.spice", "cells.spice", "core.spice", points, hold=True)
    assert "hold" not in plain and "noopiter" not in plain
    for net in model_bench.HELD_NETS:
        assert held.count(f"alter vhold_{net} dc = held_{net}") == len(points)
        assert held.count(f"alter rhold_{net} = {model_bench.HOLD_OPEN_OHM:g}") == len(points)

    # every point is solved with the holds open before they shut
    body = held.split(".control")[1]
    assert body.index(f"alter rhold_gate = {model_bench.HOLD_OPEN_OHM:g}") < body.index("option noopiter\n") < body.index(
        "op\n") < body.index("option noopiter=0") < body.index(f"alter rhold_gate = {model_bench.HOLD_SHUT_OHM:g}") < body.index(
        "ac dec")
