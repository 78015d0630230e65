import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
SCRIPT = SCRIPTS / "sweep_compensation.py"
sys.path.insert(0, str(SCRIPTS))
spec = importlib.util.spec_from_file_location("sweep_compensation", SCRIPT)
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

LOOP_LINE = (
    "loop ff_cold iload=1m: pass_vsd_v=0.75013, pass_margin_v=0.67611, casc_v=0.495, "
    "dc_sign=1, crossover_hz=5.0136e+06, pm_deg=102.29, gm_db=11.08"
)


def test_summary_among_rows():
    output = "\n".join([
        "load_step ss_hot vdd=1.6: vout_min_v=1.0761, undershoot_mv=124.1, overshoot_mv=125.2",
        "row undershoot, met on the schematic: 124.102 mV (at most 150) at ss_hot vdd=1.6",
    ])
    assert sweep.find_figure(output, "load_step", "ss_hot", "undershoot_mv") == pytest.approx(124.1)


def test_figure_at_load():
    assert sweep.find_figure(LOOP_LINE, "loop", "ff_cold", "pm_deg", "iload=1m") == pytest.approx(102.29)
    with pytest.raises(ValueError):
        sweep.find_figure(LOOP_LINE, "loop", "ff_cold", "pm_deg", "iload=0")
    with pytest.raises(ValueError):
        sweep.find_figure(LOOP_LINE.replace("102.29", "fast"), "loop", "ff_cold", "gm_db", "iload=1m")


def test_missing_figure():
    with pytest.raises(ValueError):
        sweep.find_figure(LOOP_LINE, "loop", "ff_cold", "psr_db")
    with pytest.raises(ValueError):
        sweep.find_figure("SIGNOFF ERROR: no netlist", "loop", "ff_cold", "pm_deg")


def test_substitute():
    assert sweep.substitute("a b c", "b", "x") == "a x c"
    with pytest.raises(ValueError):
        sweep.substitute("a b c", "d", "x")
    with pytest.raises(ValueError):
        sweep.substitute("a b b", "b", "x")


def test_edits_need_their_lines():
    with pytest.raises(ValueError):
        sweep.edit_nuller("xcm gate mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1", 3.0)
    with pytest.raises(ValueError):
        sweep.edit_pass(sweep.MP_LINE, 5.0)


def test_present_point_unchanged(tmp_path):
    sweep.write_netlists(tmp_path, sweep.PRESENT, sweep.read_netlists())
    for path in sorted((sweep.ROOT / "ip").glob("*.spice")):
        assert (tmp_path / path.name).read_text() == path.read_text()


def test_pass_geometry():
    line = sweep.pass_line(sweep.MP_LINE, 7.5)
    assert "w=7.5 " in line and "m=200 mult=200" in line
    assert "ad=2.175 as=2.175 pd=15.58 ps=15.58" in line
