"""Division ratio of a divider output against its input clock.

    ratio = mean period of vdiv / mean period of vin, over [t0, t1]

Each period is taken between rising zero crossings (linearly interpolated); a divide-by-4
reads 4, a divide-by-2 reads 2. A vdiv with fewer than two rising crossings in the window
(no division: no period to measure) raises MeasError, as every measurement of this package
that never triggers. Each vdiv period in input periods and the rising
crossings that bound them are returned too, so that a caller can require every period at
the ratio and say when the last one off it ended.
"""

import numpy as np

from ._util import pair, scalar
from .envelope import _crossings
from .errors import MeasError


def _rising(t, y):
    i, tc, direction = _crossings(t, y)
    return tc[direction > 0]


def div_ratio(t, vdiv, vin, t0, t1, min_in=8):
    """(ratio, periods, rising) of vdiv against vin over [t0, t1].

    periods holds each vdiv period (rising to rising) over the mean vin period, and rising
    the vdiv rising crossings (periods[k] ends at rising[k + 1]). Raises when
    the window lies outside the record or vin has fewer than min_in rising crossings in it
    (the clock itself is not running: nothing can be said of the divider) or vdiv has fewer
    than two (no division).
    """
    t, vdiv = pair(t, vdiv, "t", "vdiv", min_len=3)
    _, vin = pair(t, vin, "t", "vin", min_len=3)
    t0, t1 = scalar(t0, "t0"), scalar(t1, "t1")
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12) or t1 <= t0:
        raise MeasError(f"divider window [{t0:.4g}, {t1:.4g}] s is outside the record "
                        f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    w = (t >= t0) & (t <= t1)
    try:
        ci = _rising(t[w], vin[w])
    except MeasError:
        ci = np.array([])
    if ci.size < min_in:
        raise MeasError(f"divider: the input has {ci.size} rising crossings in "
                        f"[{t0:.4g}, {t1:.4g}] s, need {min_in}")
    t_in = (ci[-1] - ci[0]) / (ci.size - 1)
    try:
        cd = _rising(t[w], vdiv[w])
    except MeasError:
        cd = np.array([])
    if cd.size < 2:
        raise MeasError(f"divider: the output has {cd.size} rising crossing(s) in "
                        f"[{t0:.4g}, {t1:.4g}] s: no division")
    per = np.diff(cd) / t_in
    return float((cd[-1] - cd[0]) / (cd.size - 1) / t_in), per, cd
