"""Envelope of the differential tank voltage, one point per half-cycle.

vd = v(tank_p) - v(tank_n) is split at its zero crossings (linearly
interpolated). Each half-cycle between two crossings gives one envelope
point: its extreme sample, refined by the vertex of the parabola through that
sample and its two neighbours (the simulator's grid is non-uniform, so the
parabola is fitted on the actual times). The stretches before the first and
after the last crossing are incomplete half-cycles and give no point.
"""

import numpy as np

from ._util import interp_cross, pair
from .errors import MeasError


def _signs(y):
    """sign(y) with exact zeros given the sign of the last non-zero sample before them."""
    s = np.sign(y)
    nz = np.flatnonzero(s)
    if nz.size == 0:
        raise MeasError("signal is exactly zero everywhere: no crossing")
    idx = np.where(s != 0, np.arange(y.size), 0)
    idx = np.maximum.accumulate(idx)
    idx[: nz[0]] = nz[0]
    return s[idx]


def _crossings(t, y):
    """Sample index i (crossing between i and i+1), interpolated instant, direction (+1 rising)."""
    s = _signs(y)
    i = np.flatnonzero(s[:-1] != s[1:])
    tc = interp_cross(t[i], t[i + 1], y[i], y[i + 1], 0.0)
    return i, tc, s[i + 1]


def zero_crossings(t, y):
    """Interpolated zero-crossing instants of y, both directions, in time order."""
    t, y = pair(t, y, "t", "y")
    return _crossings(t, y)[1]


def envelope(t, vd):
    """Per half-cycle peak of |vd|: returns (t_pk, a_pk) arrays.

    Raises MeasError when vd has no complete half-cycle (fewer than two zero
    crossings), e.g. a flat or non-oscillating signal.
    """
    t, vd = pair(t, vd, "t", "vd", min_len=3)
    i, _, direction = _crossings(t, vd)
    if i.size < 2:
        raise MeasError(f"vd has {i.size} zero crossing(s): no complete half-cycle")
    # half-cycle k holds samples i[k]+1 .. i[k+1]; drop what lies outside them
    first, last = i[0] + 1, i[-1] + 1
    seg = np.cumsum(np.isin(np.arange(first, last), i + 1)) - 1
    y = vd[first:last] * direction[seg]           # positive inside each half-cycle
    order = np.lexsort((-y, seg))                  # per segment, largest first
    starts = np.flatnonzero(np.r_[True, seg[order][1:] != seg[order][:-1]])
    m = order[starts] + first                      # index of each half-cycle's extreme
    sgn = direction[seg[order[starts]]]

    # parabola through (m-1, m, m+1) on the signed value, times taken relative to t[m]
    x0, x2 = t[m - 1] - t[m], t[m + 1] - t[m]
    y0, y1, y2 = sgn * vd[m - 1], sgn * vd[m], sgn * vd[m + 1]
    det = x0 * x2 * (x0 - x2)
    with np.errstate(divide="ignore", invalid="ignore"):
        a = ((y0 - y1) * x2 - (y2 - y1) * x0) / det
        b = ((y2 - y1) * x0 ** 2 - (y0 - y1) * x2 ** 2) / det
        xv = -b / (2 * a)
        yv = y1 - b * b / (4 * a)
    ok = (det != 0) & (a < 0) & (xv >= x0) & (xv <= x2) & np.isfinite(yv)
    t_pk = np.where(ok, t[m] + np.where(ok, xv, 0.0), t[m])
    a_pk = np.where(ok, yv, y1)
    return t_pk, a_pk
