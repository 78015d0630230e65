import sys
from pathlib import Path

import control
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loopgain  # noqa: E402

FREQUENCY = np.logspace(1, 10, 721)


def third_order(gain, poles_hz):
    system = control.tf([gain], [1])
    for pole in poles_hz:
        system = system * control.tf([1], [1 / (2 * np.pi * pole), 1])
    return system


def response(system):
    return np.array([complex(system(2j * np.pi * f)) for f in FREQUENCY])


def reference(system):
    gm, pm, wg, wc = control.margin(system)
    return 20 * np.log10(gm), pm, wc / (2 * np.pi)


# loaded probe
def probe_runs(h, zi, zo):
    """Both injection runs of a loop whose return side drives zo and whose forward side is zi."""
    forward = 1 / (1 + h + zo / zi)
    v_return = forward - 1
    node = 1 / (1 / zi + (1 + h) / zo)
    return v_return, forward, -node / zi


def test_return_ratio_removes_loading():
    h = 10 * np.exp(-0.3j)
    v_return, v_forward, i_forward = probe_runs(h, 2.0, 0.5)
    assert loopgain.return_ratio(v_return, v_forward, i_forward) == pytest.approx(h * 2.0 / 2.5)


def test_return_ratio_matches_voltage_injection_when_input_is_open():
    v_return, v_forward, i_forward = probe_runs(40.0, 1e12, 1.0)
    assert loopgain.return_ratio(v_return, v_forward, i_forward).real == pytest.approx(40.0, rel=1e-6)


def test_margins_of_known_loop():
    system = third_order(1000, [1e3, 2e6, 30e6])
    gm_ref, pm_ref, fc_ref = reference(system)
    sign, dc_db, crossover, pm, gm = loopgain.margins(FREQUENCY, response(system))
    assert sign == 1
    assert dc_db == pytest.approx(60, abs=0.01)
    assert crossover == pytest.approx(fc_ref, rel=0.01)
    assert pm == pytest.approx(pm_ref, abs=0.5)
    assert gm == pytest.approx(gm_ref, abs=0.2)


def test_doubled_gain_is_seen():
    base = loopgain.margins(FREQUENCY, response(third_order(1000, [1e3, 2e6, 30e6])))
    doubled = loopgain.margins(FREQUENCY, response(third_order(2000, [1e3, 2e6, 30e6])))
    gm_ref, pm_ref, fc_ref = reference(third_order(2000, [1e3, 2e6, 30e6]))
    assert doubled[2] == pytest.approx(fc_ref, rel=0.01) and doubled[2] > 1.3 * base[2]
    assert doubled[4] == pytest.approx(base[4] - 6.02, abs=0.1)
    assert doubled[3] == pytest.approx(pm_ref, abs=0.5) and doubled[3] < base[3] - 5


def test_negative_loop_reports_its_sign():
    sign, *_ = loopgain.margins(FREQUENCY, -response(third_order(1000, [1e3, 2e6, 30e6])))
    assert sign == -1


def test_gain_margin_at_first_crossing_above_crossover():
    # the second of two -180 degree crossings must not be taken
    system = third_order(1000, [1e3, 2e6, 30e6]) * control.tf([1 / (2 * np.pi * 1e8), 1], [1 / (2 * np.pi * 5e7), 1])
    gm_ref, _, _ = reference(third_order(1000, [1e3, 2e6, 30e6]) * control.tf([1 / (2 * np.pi * 1e8), 1], [1 / (2 * np.pi * 5e7), 1]))
    assert loopgain.margins(FREQUENCY, response(system))[4] == pytest.approx(gm_ref, abs=0.3)


def test_loop_without_crossover_gives_no_margin():
    sign, dc_db, crossover, pm, gm = loopgain.margins(FREQUENCY, response(third_order(0.5, [1e3])))
    assert np.isnan(pm) and np.isnan(crossover)


def write_runs(folder):
    v_return, v_forward, i_forward = probe_runs(response(third_order(1000, [1e3, 2e6, 30e6])), 1e9, 10.0)
    lines = [" frequency vdiv1 vdiv1 vamp1 vamp1"]
    lines += [f"{f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e}" for f, a, b in zip(FREQUENCY, v_return, v_forward)]
    (folder / "loop_voltage.txt").write_text("\n".join(lines) + "\n")
    lines = [" frequency iprobe2 iprobe2"] + [f"{f:.8e} {c.real:.8e} {c.imag:.8e}" for f, c in zip(FREQUENCY, i_forward)]
    (folder / "loop_current.txt").write_text("\n".join(lines) + "\n")


def test_main_prints_figures(tmp_path, capsys):
    write_runs(tmp_path)
    loopgain.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["dc_sign"]) == 1
    assert float(printed["pm_deg"]) == pytest.approx(reference(third_order(1000, [1e3, 2e6, 30e6]))[1], abs=0.5)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "loop_current.txt").unlink()
    with pytest.raises(loopgain.ProbeError):
        loopgain.main(tmp_path)

