import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
spec = importlib.util.spec_from_file_location("datasheet", SCRIPTS / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

TIME = np.arange(0, 30e-6 + 1e-12, 2e-9)
EDGE = 10e-6
TAU = 1e-6


def step_response(depth, sign=-1):
    """1.2 V, then a drop (sign -1) or rise of depth at EDGE that decays with TAU."""
    after = np.clip(TIME - EDGE, 0, None)
    return 1.2 + sign * depth * np.where(TIME > EDGE, np.exp(-after / TAU), 0.0)


# dip and overshoot

def test_dip_depth_and_time():
    drop, at = datasheet.dip(TIME, step_response(0.1), EDGE, 20e-6)
    assert drop == pytest.approx(0.1, rel=0.005)
    assert at == pytest.approx(EDGE, abs=3e-9)


def test_overshoot_is_positive_on_a_rise():
    rise, _ = datasheet.overshoot(TIME, step_response(0.05, sign=1), EDGE, 20e-6)
    assert rise == pytest.approx(0.05, rel=0.005)


def test_dip_of_a_rise_is_not_a_drop():
    drop, _ = datasheet.dip(TIME, step_response(0.05, sign=1), EDGE, 20e-6)
    assert drop == pytest.approx(0.0, abs=1e-9)


def test_dip_counts_from_the_level_before_the_edge():
    vout = step_response(0.1) + np.where(TIME > EDGE, -0.02, 0.0)
    drop, _ = datasheet.dip(TIME, vout, EDGE, 20e-6)
    assert drop == pytest.approx(0.12, rel=0.005)


def test_dip_without_samples_before_the_edge_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dip(TIME[TIME >= EDGE], step_response(0.1)[TIME >= EDGE], EDGE, 20e-6)


def test_garbled_wave_fails():
    vout = step_response(0.1)
    vout[len(vout) // 2] = np.nan
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dip(TIME, vout, EDGE, 20e-6)


# settling

def test_settle_after_an_exponential_dip():
    # 0.1 V decays into 1 % of 1.2 V after TAU * ln(0.1 / 0.012)
    settle = datasheet.settle_after(TIME, step_response(0.1), EDGE, 30e-6)
    assert settle == pytest.approx(TAU * np.log(0.1 / 0.012), abs=5e-9)


def test_settle_inside_the_band_at_once():
    assert datasheet.settle_after(TIME, step_response(0.005), EDGE, 30e-6) == 0.0


def test_settle_fails_when_still_moving():
    vout = 1.2 - 0.1 * np.clip(TIME - EDGE, 0, None) / 20e-6
    with pytest.raises(datasheet.DatasheetError):
        datasheet.settle_after(TIME, vout, EDGE, 30e-6)


# integrated noise

FREQUENCY = np.logspace(1, 8, 141)


def test_white_noise():
    density = np.full_like(FREQUENCY, 10e-9)
    expected = 10e-9 * np.sqrt(100e3 - 10)
    assert datasheet.integrated_noise(FREQUENCY, density, 10, 100e3) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise():
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/f: the power over a band is 1e-12 * ln(stop / start)
    density = 1e-6 / np.sqrt(FREQUENCY)
    expected = 1e-6 * np.sqrt(np.log(100e3 / 10))
    assert datasheet.integrated_noise(FREQUENCY, density, 10, 100e3) == pytest.approx(expected, rel=1e-9)


def test_band_between_samples():
    density = np.full_like(FREQUENCY, 10e-9)
    expected = 10e-9 * np.sqrt(47e3 - 33)
    assert datasheet.integrated_noise(FREQUENCY, density, 33, 47e3) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(1, 100e3), (10, 1e9), (100e3, 10)])
def test_band_outside_the_sweep_fails(start, stop):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.integrated_noise(FREQUENCY, np.full_like(FREQUENCY, 1e-8), start, stop)


def test_unreadable_density_fails():
    density = np.full_like(FREQUENCY, 1e-8)
    density[5] = 0
    with pytest.raises(datasheet.DatasheetError):
        datasheet.integrated_noise(FREQUENCY, density, 10, 100e3)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.integrated_noise(FREQUENCY[::-1], density[::-1], 10, 100e3)


# area

NETLIST = """* test block
.subckt block a b vss
* a MOSFET of 4 fingers, two copies
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 m=2 mult=2 ad=1 as=1 pd=1 ps=1
xr1 a b vss sky130_fd_pr__res_high_po w=2 l=100 mult=1 m=1
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10 m=3
.ends block
"""


def test_device_areas():
    areas = datasheet.device_areas(NETLIST)
    assert areas == {"mosfet": pytest.approx(20.0), "resistor": pytest.approx(200.0), "mim": pytest.approx(300.0)}


def test_unknown_instance_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.device_areas(NETLIST.replace("sky130_fd_pr__res_high_po", "my_resistor"))


def test_missing_length_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.device_areas(NETLIST.replace(" l=0.5", ""))


@pytest.mark.parametrize("block", datasheet.DRAWN_BLOCKS)
def test_missing_report_fails(tmp_path, block):
    with pytest.raises(datasheet.DatasheetError, match=f"signoff run signoff/{block}.toml"):
        datasheet.drawn_area(block, tmp_path / "report.json")


def test_all_schematic_reads_the_shortened_list():
    run = datasheet.Run(datasheet.PROJECT, "noise", "tt", {"iload": "1m"}, schematic=True)
    cells = ["ponar_pass", "ponar_ota", "ponar_abl", "ponar_nuller", "ponar_divider", "ponar_slew"]
    run.stdout = ("Not a sign-off. Schematic of ponar_pass, ponar_ota, ponar_abl, ponar_nuller, ponar_divider "
                  "and 1 more; runs in build/x")
    assert run.all_schematic(cells)
    run.stdout = "Not a sign-off. Schematic of ponar_nuller, ponar_divider, ponar_slew; runs in build/x"
    assert not run.all_schematic(cells)
