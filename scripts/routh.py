"""Routh-Hurwitz first column and sign test for a real polynomial."""

import math
import numbers


class RouthError(ValueError):
    pass


def first_column(coefficients):
    """First column of the Routh array, coefficients highest power first.

    The array stops at the first zero in the column (the singular case) and returns that zero
    as its last entry, because the epsilon and auxiliary-polynomial rules are not applied here.
    """
    values = _checked(coefficients)
    degree = len(values) - 1
    width = degree // 2 + 1
    upper = _padded(values[0::2], width)
    lower = _padded(values[1::2], width)

    column = [upper[0]]
    for _ in range(degree):
        pivot = lower[0]
        column.append(pivot)
        if pivot == 0:
            break

        # ratio form keeps intermediates at the scale of the coefficients
        ratio = upper[0] / pivot
        following = [upper[index + 1] - ratio * lower[index + 1] for index in range(width - 1)] + [0.0]
        if not all(math.isfinite(value) for value in following):
            raise RouthError(f"the Routh array overflows for {values}")
        upper, lower = lower, following
    return column


def sign_condition(coefficients):
    """True when every first-column entry is non-zero and all share one sign."""
    column = first_column(coefficients)
    return all(value > 0 for value in column) or all(value < 0 for value in column)


def right_half_roots(coefficients):
    """Sign changes in the first column, or None in the singular case."""
    column = first_column(coefficients)
    if any(value == 0 for value in column):
        return None
    return sum((left > 0) != (right > 0) for left, right in zip(column, column[1:]))


def _checked(coefficients):
    try:
        values = list(coefficients)
    except TypeError:
        raise RouthError(f"coefficients must be a sequence, not {coefficients!r}") from None
    if len(values) < 2:
        raise RouthError(f"a polynomial needs at least two coefficients, got {values}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise RouthError(f"coefficient {value!r} is not a real number")
    try:
        values = [float(value) for value in values]
    except OverflowError:
        raise RouthError("a coefficient is too large for a float") from None
    if not all(math.isfinite(value) for value in values):
        raise RouthError(f"coefficients must be finite, got {values}")
    if values[0] == 0:
        raise RouthError(f"the leading coefficient is zero in {values}")
    return values


def _padded(values, width):
    return values + [0.0] * (width - len(values))
