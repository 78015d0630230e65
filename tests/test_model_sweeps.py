import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_sweeps  # noqa: E402


def test_constant_impedance_gives_a_straight_line():
    loads = np.array([0, 1e-3, 5e-3, 10e-3])
    vout = model_sweeps.integrate_load(loads, np.full(4, 0.05), 1.2)
    assert vout == pytest.approx(1.2 - 0.05 * loads)


def test_inverse_impedance_gives_a_logarithm():
    # Z = 1 V / I above 1 mA: the drop from 1 to 10 mA is ln(10) V
    loads = np.array([1e-3, 2e-3, 5e-3, 10e-3])
    vout = model_sweeps.integrate_load(loads, 1.0 / loads, 0.0)
    assert vout[-1] == pytest.approx(-math.log(10), rel=1e-9)


def test_power_law_between_points():
    # Z = I^-0.5: the integral from 1 to 4 mA is 2 (sqrt(4m) - sqrt(1m))
    loads = np.array([1e-3, 4e-3])
    vout = model_sweeps.integrate_load(loads, loads ** -0.5, 0.0)
    assert vout[-1] == pytest.approx(-2 * (math.sqrt(4e-3) - math.sqrt(1e-3)), rel=1e-9)


@pytest.mark.parametrize("loads, impedances", [
    ([0, 2e-3, 1e-3], [1, 1, 1]),
    ([0, 1e-3], [1, -1]),
    ([0, 1e-3], [1, float("nan")]),
    ([0], [1]),
])
def test_bad_sweeps_fail(loads, impedances):
    with pytest.raises(model_sweeps.ModelError):
        model_sweeps.integrate_load(loads, impedances, 1.2)


def test_value_at_interpolates_on_log_frequency():
    frequency = np.array([1e5, 1e6, 1e7])
    values = np.array([1 + 0j, 2 + 2j, 3 + 0j])
    assert model_sweeps.value_at(frequency, values, 1e6) == pytest.approx(2 + 2j)
    assert model_sweeps.value_at(frequency, values, math.sqrt(1e5 * 1e6)) == pytest.approx(1.5 + 1j)
    with pytest.raises(model_sweeps.ModelError):
        model_sweeps.value_at(frequency, values, 1e8)
