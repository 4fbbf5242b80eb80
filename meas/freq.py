"""Oscillation frequency from interpolated zero crossings of both polarities.

The crossings of vd in [t0, t1], rising and falling, are linearly
interpolated and fitted by least squares as

    t_k = t_a + k T/2 + c (-1)^k

over the half-period index k: T/2 is the slope, and the alternating term
takes up a duty cycle away from 50 % (a DC offset or even harmonics move the
rising and falling crossings in opposite directions), so vd and -vd give the
same frequency.
"""

import numpy as np

from ._util import pair, scalar
from .envelope import _crossings
from .errors import MeasError


def zc_frequency(t, vd, t0, t1, min_window=100e-9, min_crossings=20):
    """Frequency in Hz of vd over [t0, t1] (at least min_window long).

    Raises when the window is shorter than min_window or outside the record,
    when it holds fewer than min_crossings crossings, or when the crossings
    are irregular (a full period more than 25 % off the median: a missed or
    spurious crossing would make the index count wrong).
    """
    t, vd = pair(t, vd, "t", "vd", min_len=3)
    t0, t1 = scalar(t0, "t0"), scalar(t1, "t1")
    if t1 - t0 < min_window * (1 - 1e-9):
        raise MeasError(f"frequency window {t1 - t0:.4g} s is shorter than "
                        f"{min_window:.4g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasError(f"frequency window [{t0:.4g}, {t1:.4g}] s is outside the "
                        f"record [{t[0]:.4g}, {t[-1]:.4g}] s")
    try:
        _, tc, _ = _crossings(t, vd)
    except MeasError as e:
        raise MeasError(f"frequency: {e}") from None
    tc = tc[(tc >= t0) & (tc <= t1)]
    if tc.size < min_crossings:
        raise MeasError(f"frequency: {tc.size} zero crossings in [{t0:.4g}, {t1:.4g}] s, "
                        f"need {min_crossings}")
    full = tc[2:] - tc[:-2]
    med = np.median(full)
    if med <= 0 or np.any(np.abs(full / med - 1) > 0.25):
        raise MeasError("frequency: irregular zero crossings (missed or spurious "
                        "crossings, or a frequency jump in the window)")
    k = np.arange(tc.size, dtype=float)
    basis = np.column_stack([np.ones_like(k), k - k.mean(), (-1.0) ** k])
    coef, *_ = np.linalg.lstsq(basis, tc - tc[0], rcond=None)
    half = coef[1]
    if not half > 0:
        raise MeasError("frequency: crossing fit failed")
    return float(1.0 / (2.0 * half))
