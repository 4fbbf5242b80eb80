"""The coarse bank's capacitance by code, and its steps (benches/bank_ac.sp).

The binary search keeps or drops one bit a step (architecture, frequency plan): it ends
on the code just above its decision window only if the bank's capacitance rises with the
code in near-equal steps. With C(k) the differential capacitance at code k (k = 0..15),

    step(k)  = C(k) - C(k - 1),                 k = 1..15
    LSB      = (C(15) - C(0)) / 15              the mean step
    dnl      = max |step(k) / LSB - 1|          the worst differential nonlinearity
    min_step = min step(k) / LSB                negative where the bank is not monotonic

A DNL under 1 LSB implies every step is positive (monotonic); under 0.5 LSB every step
lies within 0.5 to 1.5 LSB.
"""

import numpy as np

from ._util import scalar, vector
from .errors import MeasError

N_CODES = 16


def cdiff(freq, vp, vn, f0):
    """Differential capacitance (F) at f0 from an AC run with 1 A into vp, out of vn.

    Z = vp - vn (complex, per ampere), C = Im(1 / Z) / (2 pi f0). Raises when f0 is not
    one of the run's frequencies (within 1 ppm), when a value is not finite, or when the
    result is not a positive capacitance (an inductive or open node).
    """
    f0 = scalar(f0, "f0")
    freq = vector(np.real(np.asarray(freq)), "freq")
    vp = np.asarray(vp, dtype=complex).ravel()
    vn = np.asarray(vn, dtype=complex).ravel()
    if vp.size != freq.size or vn.size != freq.size:
        raise MeasError(f"cdiff: {freq.size} frequencies against {vp.size} and {vn.size} values")
    if not (np.all(np.isfinite(vp)) and np.all(np.isfinite(vn))):
        raise MeasError("cdiff: the node voltages hold NaN or inf")
    hit = np.flatnonzero(np.abs(freq / f0 - 1) < 1e-6)
    if hit.size == 0:
        raise MeasError(f"cdiff: {f0:.6g} Hz is not among the run's frequencies "
                        f"({freq.min():.6g} to {freq.max():.6g} Hz)")
    z = vp[hit[0]] - vn[hit[0]]
    if z == 0:
        raise MeasError("cdiff: zero differential impedance (the nodes are shorted)")
    c = float(np.imag(1.0 / z) / (2 * np.pi * f0))
    if not c > 0:
        raise MeasError(f"cdiff: {c:.4g} F is not a capacitance (the nodes read inductive or open)")
    return c


def bank_steps(c):
    """Steps of a 16-code bank from its capacitances in code order.

    Returns a dict: lsb (the mean step, in the unit of c), steps_lsb (15 steps, code k
    over code k - 1, in LSB), dnl_lsb and min_step_lsb. Raises unless c holds 16 finite
    values and the bank spans a positive range (C(15) > C(0)).
    """
    c = vector(c, "capacitance by code")
    if c.size != N_CODES:
        raise MeasError(f"bank_steps: {c.size} codes, need {N_CODES}")
    lsb = (c[-1] - c[0]) / (N_CODES - 1)
    if not lsb > 0:
        raise MeasError(f"bank_steps: code 15 ({c[-1]:.4g}) is not above code 0 ({c[0]:.4g}): "
                        f"no positive range to take a mean step from")
    steps = np.diff(c) / lsb
    return {
        "lsb": float(lsb),
        "steps_lsb": steps,
        "dnl_lsb": float(np.max(np.abs(steps - 1.0))),
        "min_step_lsb": float(np.min(steps)),
    }
