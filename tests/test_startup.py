import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
SCRIPT = SCRIPTS / "startup.py"
ROOT = SCRIPTS.parent
sys.path.insert(0, str(SCRIPTS))
spec = importlib.util.spec_from_file_location("startup", SCRIPT)
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

TIME = np.arange(0, 40e-6 + 1e-12, 10e-9)
TAU = 2e-6


def write_wave(folder, time, vout):
    rows = "\n".join(f" {t:.8e}  {v:.8e} " for t, v in zip(time, vout))
    path = Path(folder, "startup_vout.txt")
    path.write_text(" time            vout           \n" + rows + "\n")
    return path


def bump(center, height):
    return height * np.exp(-((TIME - center) / 0.3e-6) ** 2)


# settling

def test_settle_rising():
    vout = 1.2 * (1 - np.exp(-TIME / TAU))
    assert startup.settle_time(TIME, vout) == pytest.approx(TAU * np.log(50), abs=20e-9)


def test_settle_falling():
    vout = 1.2 + 0.3 * np.exp(-TIME / TAU)
    assert startup.settle_time(TIME, vout) == pytest.approx(TAU * np.log(0.3 / 0.024), abs=20e-9)


def test_settle_already_inside():
    vout = np.full_like(TIME, 1.2) + 0.01 * np.sin(TIME / 1e-6)
    assert startup.settle_time(TIME, vout) == TIME[0]


@pytest.mark.parametrize("first, second", [(0.1, 0.04), (0.04, 0.1)])
def test_settle_last_excursion(first, second):
    vout = 1.2 + bump(10e-6, first) + bump(20e-6, -second)
    settle = startup.settle_time(TIME, vout)
    half_width = 0.3e-6 * np.sqrt(np.log(second / 0.024))
    assert settle == pytest.approx(20e-6 + half_width, abs=20e-9)


# peak and regulation

@pytest.mark.parametrize("first, second", [(0.05, 0.11), (0.11, 0.05)])
def test_peak_higher_bump(first, second):
    vout = 1.2 * (1 - np.exp(-TIME / TAU)) + bump(25e-6, first) + bump(32e-6, second)
    _, peak, started = startup.measure(TIME, vout)
    assert started
    assert peak == pytest.approx(1.2 + max(first, second), abs=1e-4)


def test_never_started():
    vout = 0.05 * (1 - np.exp(-TIME / TAU))
    settle, _, started = startup.measure(TIME, vout)
    assert not started
    assert settle == TIME[-1]


# file handling

def test_main_prints_figures(tmp_path, capsys):
    write_wave(tmp_path, TIME, 1.2 * (1 - np.exp(-TIME / TAU)) + bump(15e-6, 0.07))
    startup.main(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert names == ["settle_us", "peak_v"]
    assert values[0] == pytest.approx(15 + 0.3 * np.sqrt(np.log(0.07 / 0.024)), abs=0.03)
    assert values[1] == pytest.approx(1.2 + 0.07, abs=1e-3)


def test_missing_file(tmp_path):
    with pytest.raises(startup.WaveError):
        startup.main(tmp_path)


def test_record_must_be_in_time(tmp_path):
    Path(tmp_path, "startup_vout.txt").write_text(" frequency vout\n" + "".join(f" {i}e-6 1.2\n" for i in range(20)))
    with pytest.raises(startup.WaveError, match="not time"):
        startup.main(tmp_path)


def test_exit_code(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "settle_us" not in result.stdout


# command bench

def test_probed_top_puts_the_probe_in_the_tail_wire():
    import startup_bench
    text = startup_bench.probed_top((ROOT / "ip" / "ponar.spice").read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")}
    assert lines["xcore"][-3:] == ["tail", "tail_abl", "ponar_core_probed"]
    assert lines["vadaptive"] == ["vadaptive", "tail_abl", "tail", "0"]
    assert ".include" not in lines


def test_probed_core_splits_the_mirror_tail_alone():
    import startup_bench
    from model_bench import probed_core
    text = probed_core((ROOT / "ip" / "ponar_core.spice").read_text(), startup_bench.BREAKS, startup_bench.PORTS)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")}
    assert "tail_abl" in lines["xabl"] and "tail" not in lines["xabl"][1:-1]
    assert "tail" in lines["xota"]
    assert lines[".subckt"][-2:] == ["tail", "tail_abl"]


def test_deck_takes_the_row_load():
    import startup_bench
    from model_bench import deck_on_netlists
    text = deck_on_netlists(startup_bench.DECK, ["h.spice", "n.spice", "c.spice", "t.spice"], "10m")
    assert ".include h.spice\n.include n.spice\n.include c.spice\n.include t.spice" in text
    assert ".param iload=10m" in text and "../ip/ponar.spice" not in text
