import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import routh  # noqa: E402


def roots_on_the_right(coefficients):
    return int(np.sum(np.roots(coefficients).real > 0))


def cubic(a, b, c):
    return [1.0, a, b, c]


# third order around a*b = c

@pytest.mark.parametrize("margin, stable", [(1.01, True), (0.99, False)])
def test_third_order_boundary(margin, stable):
    a, b = 2.0, 3.0
    c = a * b / margin
    polynomial = cubic(a, b, c)
    assert routh.first_column(polynomial) == pytest.approx([1.0, a, b - c / a, c], rel=1e-12)
    assert routh.sign_condition(polynomial) is stable
    assert routh.right_half_roots(polynomial) == (0 if stable else 2)
    assert routh.right_half_roots(polynomial) == roots_on_the_right(polynomial)


@pytest.mark.parametrize("margin, stable", [(1.01, True), (0.99, False)])
def test_sign_of_the_whole_polynomial_does_not_matter(margin, stable):
    a, b = 2.0, 3.0
    negated = [-value for value in cubic(a, b, a * b / margin)]
    assert routh.first_column(negated)[0] == -1.0
    assert routh.sign_condition(negated) is stable
    assert routh.right_half_roots(negated) == (0 if stable else 2)


# fourth order from known roots

@pytest.mark.parametrize("roots, right", [
    ([-1.0, -2.0, -3 + 4j, -3 - 4j], 0),
    ([-1.0, -2.0, 0.5 + 3j, 0.5 - 3j], 2),
])
def test_fourth_order_from_roots(roots, right):
    polynomial = np.poly(roots).real
    assert len(routh.first_column(polynomial)) == 5
    assert routh.right_half_roots(polynomial) == right
    assert routh.sign_condition(polynomial) is (right == 0)
    assert roots_on_the_right(polynomial) == right


@pytest.mark.parametrize("pair, right", [(-2e7 + 3e7j, 0), (2e7 + 3e7j, 2)])
def test_loop_sized_coefficients(pair, right):
    # s^4 near 1e-40 with poles from 10 kHz to tens of MHz, as in the loop
    roots = 2 * np.pi * np.array([-1e4, -2e6, pair, np.conj(pair)])
    polynomial = 1e-40 * np.poly(roots).real
    assert polynomial[0] == pytest.approx(1e-40)
    assert routh.right_half_roots(polynomial) == right
    assert routh.sign_condition(polynomial) is (right == 0)
    assert roots_on_the_right(polynomial) == right
    assert all(np.isfinite(routh.first_column(polynomial)))


def test_low_orders():
    assert routh.first_column([2, 3]) == [2.0, 3.0]
    assert routh.sign_condition([2, 3])
    assert routh.right_half_roots([2, -3]) == 1
    assert routh.first_column([1, 3, 2]) == [1.0, 3.0, 2.0]


# singular case

@pytest.mark.parametrize("polynomial, column", [
    ([1, 1, 1, 1], [1.0, 1.0, 0.0]),      # roots -1 and +-j
    ([1, 0, 1], [1.0, 0.0]),              # roots +-j
    ([1, 2, 1, 0], [1.0, 2.0, 1.0, 0.0]),  # root at the origin
])
def test_zero_in_the_column(polynomial, column):
    assert routh.first_column(polynomial) == column
    assert routh.sign_condition(polynomial) is False
    assert routh.right_half_roots(polynomial) is None


# bad input

@pytest.mark.parametrize("coefficients", [
    [],
    [1.0],
    [float("nan"), 1.0],
    [1.0, float("inf"), 2.0],
    ["1", 2.0],
    [1.0, None],
    [1 + 2j, 1.0],
    [True, 1.0],
    [0.0, 1.0, 2.0],
    [0.0, 0.0],
    [10 ** 400, 1],
    "abc",
    None,
])
def test_garbled_input(coefficients):
    with pytest.raises(routh.RouthError):
        routh.first_column(coefficients)
    with pytest.raises(ValueError):
        routh.sign_condition(coefficients)
    with pytest.raises(ValueError):
        routh.right_half_roots(coefficients)
