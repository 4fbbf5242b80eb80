"""Device voltages: the largest |v(a) - v(b)| over a window, for a list of node pairs.

A pair is (label, a, b) with a and b the raw file's vector names, or "0" for ground. The
worst pair and its value are returned with every pair's own figure, so that a bench's post
script keeps its list of device terminals in one place and a new device is one more line.
"""

import numpy as np

from ._util import pair, scalar
from .errors import MeasError


def pair_voltages(d, pairs, t0, t1):
    """{label: max |v(a) - v(b)|} over [t0, t1] of the plot d (a dict of vectors with 'time')."""
    if "time" not in d:
        raise MeasError("device voltage: the plot has no time vector")
    t = np.asarray(d["time"], dtype=float)
    t0, t1 = scalar(t0, "t0"), scalar(t1, "t1")
    if not t0 < t1 or t0 < t[0] or t1 > t[-1] * (1 + 1e-9):
        raise MeasError(f"device voltage: window [{t0:.4g}, {t1:.4g}] s is empty or outside "
                        f"the record [{t[0]:.4g}, {t[-1]:.4g}] s")
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise MeasError("device voltage: fewer than two points in the window")
    if not pairs:
        raise MeasError("device voltage: no node pairs given")
    out = {}
    for label, a, b in pairs:
        va = _node(d, a, t)
        vb = _node(d, b, t)
        _, dv = pair(t, va - vb, "t", label)
        out[label] = float(np.max(np.abs(dv[sel])))
    return out


def worst(volts):
    """(label, value) of the largest figure of pair_voltages()."""
    if not volts:
        raise MeasError("device voltage: nothing measured")
    label = max(volts, key=volts.get)
    return label, volts[label]


def _node(d, name, t):
    if name == "0":
        return np.zeros_like(t)
    if name not in d:
        raise MeasError(f"device voltage: the raw file lacks {name}")
    return np.asarray(d[name], dtype=float)
