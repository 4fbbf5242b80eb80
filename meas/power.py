"""Cycle-averaged supply current and power on the simulator's non-uniform grid.

Integrals are exact for the piecewise-linear signal through the samples
(trapezoidal rule), with the window ends interpolated, so a mean over a whole
number of oscillation periods carries no carrier ripple.
"""

import numpy as np

from ._util import pair, scalar
from .errors import MeasError
from .timing import crossing_time


def _cumulative(t, y):
    """Integral of y from t[0] to each sample (trapezoidal)."""
    return np.r_[0.0, np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))]


def _integral_to(t, y, F, x):
    """Integral of the piecewise-linear y from t[0] to the instants x (t[0] <= x <= t[-1])."""
    x = np.asarray(x, dtype=float)
    j = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    dt = t[j + 1] - t[j]
    slope = np.where(dt > 0, (y[j + 1] - y[j]) / np.where(dt > 0, dt, 1.0), 0.0)
    dx = x - t[j]
    return F[j] + y[j] * dx + 0.5 * slope * dx * dx


def cycle_mean(t, y, t0, t1, period):
    """Mean of y over the whole number of periods that ends at t1 and fits in [t0, t1]."""
    t, y = pair(t, y, "t", "y")
    t0, t1, period = scalar(t0, "t0"), scalar(t1, "t1"), scalar(period, "period")
    if period <= 0:
        raise MeasError("cycle mean: period must be positive")
    if t0 < t[0] or t1 > t[-1] or not t0 < t1:
        raise MeasError(f"cycle mean: window [{t0:.4g}, {t1:.4g}] s is empty or outside "
                        f"the record [{t[0]:.4g}, {t[-1]:.4g}] s")
    n = int(np.floor((t1 - t0) / period * (1 + 1e-9)))
    if n < 1:
        raise MeasError(f"cycle mean: window {t1 - t0:.4g} s is shorter than one "
                        f"period ({period:.4g} s)")
    ta = max(t1 - n * period, t0)
    F = _cumulative(t, y)
    lo, hi = _integral_to(t, y, F, [ta, t1])
    return float((hi - lo) / (t1 - ta))


def moving_cycle_mean(t, y, period):
    """Mean of y over the one period ending at each sample: returns (t_mid, y_avg).

    t_mid is the centre of each averaging window (t - period/2), so the
    averaged curve is not delayed by half a period. Samples within one period
    of the start of the record have no whole window and are left out.
    """
    t, y = pair(t, y, "t", "y")
    period = scalar(period, "period")
    if period <= 0:
        raise MeasError("moving cycle mean: period must be positive")
    keep = t >= t[0] + period
    if not np.any(keep):
        raise MeasError("moving cycle mean: the record is shorter than one period")
    F = _cumulative(t, y)
    te = t[keep]
    avg = (F[keep] - _integral_to(t, y, F, te - period)) / period
    return te - period / 2, avg


def rise_time_to(t, y_avg, t_start, final, frac=0.9):
    """Seconds from t_start until y_avg first reaches frac x final (interpolated).

    Works for either sign of final (ngspice's i(vdd) of a supply is negative).
    Returns 0 when y_avg is already there at t_start; raises when it never gets there.
    """
    t, y_avg = pair(t, y_avg, "t", "y_avg")
    t_start, final, frac = (scalar(t_start, "t_start"), scalar(final, "final"),
                            scalar(frac, "frac"))
    if final == 0:
        raise MeasError("rise time: final value is zero")
    if not t[0] <= t_start <= t[-1]:
        raise MeasError(f"rise time: t_start {t_start:.4g} s is outside the record")
    r = y_avg / final
    if np.interp(t_start, t, r) >= frac:
        return 0.0
    try:
        return crossing_time(t, r, frac, rising=True, after=t_start) - t_start
    except MeasError:
        raise MeasError(f"rise time: never reaches {frac:.0%} of {final:.4g} "
                        f"after {t_start:.4g} s") from None
