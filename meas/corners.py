"""Worst corner of a row."""

import math

from .errors import MeasError


def worst(values, sense):
    """(corner, value) of the worst corner.

    values: dict corner name -> figure. sense: 'max' when larger is worse
    (start-up time, current), 'min' when smaller is worse (amplitude).
    A tie goes to the corner listed first. Raises on an empty dict, a value
    that is not a finite number, or an unknown sense.
    """
    if sense not in ("max", "min"):
        raise MeasError(f"worst: sense must be 'max' or 'min', not {sense!r}")
    if not values:
        raise MeasError("worst: no corners")
    best = None
    for corner, v in values.items():
        try:
            x = float(v)
        except (TypeError, ValueError):
            raise MeasError(f"worst: {corner} is not a number ({v!r})") from None
        if not math.isfinite(x):
            raise MeasError(f"worst: {corner} is {x}")
        if best is None or (x > best[1] if sense == "max" else x < best[1]):
            best = (corner, x)
    return best
