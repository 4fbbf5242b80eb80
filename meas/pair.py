"""The pair's operating class and the tank nodes' device voltages, over whole cycles.

- conduction angle: the share of each period in which one pair device carries more
  than `frac` (10 %) of that period's peak current, times 360 degrees; the mean over
  the whole periods of the window that end at its end. Class-B hard switching reads
  about 180 degrees or more, class-C less (review RV-1).
- fundamental: the amplitude of the component of a signal at 1/period, over the same
  whole periods; i1_over_ib is that of i(drain p) - i(drain n) over IB (class-B hard
  switching 4/pi = 1.27, ideal class-C 2).
- window maximum: the largest value of a signal in a window (the worst device voltage
  on the tank nodes), interpolated at the window's ends.

Signals are piecewise linear through the simulator's samples: the time above a level
is exact for that signal, and the fundamental's integrals are trapezoidal products on
the simulator's grid (a few ps against a period of ~400 ps).
"""

import numpy as np

from ._util import pair, scalar
from .errors import MeasError
from .power import cycle_mean


def _whole_cycles(t, t0, t1, period, what):
    """Start instants of the whole periods that end at t1 and fit in [t0, t1]."""
    t0, t1, period = scalar(t0, "t0"), scalar(t1, "t1"), scalar(period, "period")
    if period <= 0:
        raise MeasError(f"{what}: period must be positive")
    if t0 < t[0] or t1 > t[-1] or not t0 < t1:
        raise MeasError(f"{what}: window [{t0:.4g}, {t1:.4g}] s is empty or outside "
                        f"the record [{t[0]:.4g}, {t[-1]:.4g}] s")
    n = int(np.floor((t1 - t0) / period * (1 + 1e-9)))
    if n < 1:
        raise MeasError(f"{what}: window {t1 - t0:.4g} s is shorter than one period")
    return t1 - period * np.arange(n, 0, -1), period


def _piece(t, y, a, b):
    """The piecewise-linear signal restricted to [a, b], ends interpolated."""
    inner = (t > a) & (t < b)
    ya, yb = np.interp([a, b], t, y)
    return np.r_[a, t[inner], b], np.r_[ya, y[inner], yb]


def _time_above(t, y, level):
    """Time the piecewise-linear y spends above level (exact per segment)."""
    y0, y1, dt = y[:-1] - level, y[1:] - level, np.diff(t)
    both = (y0 > 0) & (y1 > 0)
    up = (y0 <= 0) & (y1 > 0)
    down = (y0 > 0) & (y1 <= 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        f_up = np.where(up, y1 / np.where(up, y1 - y0, 1.0), 0.0)
        f_down = np.where(down, y0 / np.where(down, y0 - y1, 1.0), 0.0)
    return float(np.sum(dt * (both + f_up + f_down)))


def conduction_angle(t, i_dev, t0, t1, period, frac=0.1):
    """Mean conduction angle in degrees of one device's current over whole periods.

    Per period: the time i_dev spends above frac x that period's peak, over the
    period, times 360. Raises when a period's peak is not positive (the device
    never conducts: no oscillation, or a probe of the wrong sign).
    """
    t, i_dev = pair(t, i_dev, "t", "i_dev")
    frac = scalar(frac, "frac")
    if not 0 < frac < 1:
        raise MeasError("conduction angle: frac must lie in (0, 1)")
    starts, period = _whole_cycles(t, t0, t1, period, "conduction angle")
    angles = []
    for a in starts:
        tc, yc = _piece(t, i_dev, a, a + period)
        peak = yc.max()
        if not peak > 0:
            raise MeasError(f"conduction angle: no positive current in the period at "
                            f"{a:.4g} s (peak {peak:.3g} A)")
        angles.append(360.0 * _time_above(tc, yc, frac * peak) / period)
    return float(np.mean(angles))


def fundamental(t, y, t0, t1, period):
    """Amplitude of the component of y at 1/period over the whole periods ending at t1."""
    t, y = pair(t, y, "t", "y")
    starts, period = _whole_cycles(t, t0, t1, period, "fundamental")
    w = 2 * np.pi / period
    c = 2 * cycle_mean(t, y * np.cos(w * t), starts[0], t1, period)
    s = 2 * cycle_mean(t, y * np.sin(w * t), starts[0], t1, period)
    return float(np.hypot(c, s))


def i1_over_ib(t, i_p, i_n, ib, t0, t1, period):
    """Fundamental of i_p - i_n over ib (the pair's drain currents, the tail current)."""
    t, i_p = pair(t, i_p, "t", "i_p")
    _, i_n = pair(t, i_n, "t", "i_n")
    ib = scalar(ib, "ib")
    if not ib > 0:
        raise MeasError(f"i1/IB: tail current {ib:.3g} A is not positive")
    return fundamental(t, i_p - i_n, t0, t1, period) / ib


def window_max(t, y, t0, t1):
    """Largest value of the piecewise-linear y in [t0, t1]."""
    t, y = pair(t, y, "t", "y")
    t0, t1 = scalar(t0, "t0"), scalar(t1, "t1")
    if t0 < t[0] or t1 > t[-1] or not t0 < t1:
        raise MeasError(f"window max: window [{t0:.4g}, {t1:.4g}] s is empty or "
                        f"outside the record [{t[0]:.4g}, {t[-1]:.4g}] s")
    return float(_piece(t, y, t0, t1)[1].max())
