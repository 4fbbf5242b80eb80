"""Input checks shared by the measurement modules."""

import numpy as np

from .errors import MeasError


def vector(x, name, min_len=1):
    """x as a finite 1-D float array of at least min_len samples."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise MeasError(f"{name}: not a real numeric vector ({e})") from None
    if a.ndim != 1:
        raise MeasError(f"{name}: expected a 1-D vector, got shape {a.shape}")
    if a.size < min_len:
        raise MeasError(f"{name}: {a.size} samples, need at least {min_len}")
    if not np.all(np.isfinite(a)):
        raise MeasError(f"{name}: holds NaN or inf")
    return a


def pair(t, y, tname="t", yname="y", min_len=2):
    """(t, y) as checked float arrays of equal length, t non-decreasing."""
    t = vector(t, tname, min_len)
    y = vector(y, yname, min_len)
    if t.size != y.size:
        raise MeasError(f"{tname} and {yname} differ in length ({t.size} vs {y.size})")
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{tname} is not monotonic")
    return t, y


def scalar(x, name):
    """x as a finite float."""
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasError(f"{name}: not a number ({x!r})") from None
    if not np.isfinite(v):
        raise MeasError(f"{name}: not finite ({v})")
    return v


def interp_cross(t0, t1, y0, y1, level):
    """Linear interpolation of the instant where y passes level between two samples."""
    dy = y1 - y0
    with np.errstate(divide="ignore", invalid="ignore"):
        f = np.where(dy != 0, (level - y0) / np.where(dy != 0, dy, 1.0), 0.0)
    return t0 + np.clip(f, 0.0, 1.0) * (t1 - t0)
