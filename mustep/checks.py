"""Checks of the numbers that the project's pure functions are given."""

import math
import numbers


def real(value, name, error):
    """value as a finite float, or error (an exception class) naming it."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise error(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise error(f"{name} is {value}")
    return value
