"""The bias loop's response to a current step injected into its node (design review RV-3).

The loop bench injects a small current step I into vbias while the VCO oscillates and
records the node's cycle mean. Read as a loop with the node's capacitance C and a loop
gain L(s) = wu / (s (1 + s/p2)) (an integrator, the node, and one more pole p2: the
RB-CB gates, CTAIL and the envelope lumped), the node's impedance is

    Z(s) = (1/(sC)) / (1 + L(s)) = (1 + s/p2) / (C (s^2/p2 + s + wu)),

so the step moves the node by I/(C wu) in the end, starting at the slope I/C. Fitting
that response gives wu, p2 and C; the phase margin follows from L at its unity-gain
frequency wc: PM = 90 deg - atan(wc/p2). It is an estimate: the real loop has more
than two poles, and is large-signal (the amplitude sits inside it).

Measured directly, with no model: the 63% time of the response, and its overshoot
beyond the final value, in per cent of the step.
"""

import numpy as np
from scipy import optimize, signal

from ._util import pair, scalar
from .errors import MeasError


def _mean(t, y, t0, t1, what):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 10:
        raise MeasError(f"loop step: {sel.sum()} sample(s) for the {what} in "
                        f"[{t0:.4g}, {t1:.4g}] s, need 10")
    return float(np.mean(y[sel]))


def step_figures(t, y, t_step, t_end, base_window=20e-9, final_window=30e-9):
    """{base, delta, tau, overshoot_pct} of a step response y (a cycle mean) at t_step.

    base: mean over base_window before the step; final: mean over final_window before
    t_end; delta = final - base. tau: seconds from the step to the first crossing of
    base + 0.632 delta. overshoot_pct: the largest excursion beyond the final value in
    the step's direction, over |delta|, in per cent (0 if none).
    """
    t, y = pair(t, y, "t", "y")
    t_step, t_end = scalar(t_step, "t_step"), scalar(t_end, "t_end")
    if not t[0] <= t_step - base_window < t_step < t_end - final_window and t_end <= t[-1] * (1 + 1e-9):
        raise MeasError(f"loop step: windows around the step at {t_step:.4g} s do not fit "
                        f"in the record [{t[0]:.4g}, {t[-1]:.4g}] s")
    base = _mean(t, y, t_step - base_window, t_step, "baseline")
    final = _mean(t, y, t_end - final_window, t_end, "final value")
    delta = final - base
    after = (t >= t_step) & (t <= t_end)
    ta, ya = t[after], (y[after] - base) * np.sign(delta)
    if delta == 0 or np.max(ya) <= 0:
        raise MeasError("loop step: the node did not move")
    level = 0.632 * abs(delta)
    above = np.nonzero(ya >= level)[0]
    if above.size == 0:
        raise MeasError("loop step: the response never reached 63% of its final value")
    k = above[0]
    if k == 0:
        tau = 0.0
    else:
        tau = ta[k - 1] + (level - ya[k - 1]) * (ta[k] - ta[k - 1]) / (ya[k] - ya[k - 1]) - t_step
    overshoot = max(0.0, (np.max(ya) - abs(delta)) / abs(delta) * 100.0)
    return {"base": base, "delta": delta, "tau": float(tau), "overshoot_pct": float(overshoot)}


def _model(t, delta, wu, p2):
    """Step response of Z(s) I, scaled to its final value delta."""
    sys_ = signal.lti([1.0 / p2, 1.0], [1.0 / p2, 1.0, wu])
    _, y = signal.step(sys_, T=t)
    return delta * wu * y


def phase_margin(wu, p2):
    """(wc, PM in degrees) of L(s) = wu / (s (1 + s/p2))."""
    # |L(jw)| = 1: w^2 (1 + w^2/p2^2) = wu^2
    w2 = (-1.0 + np.sqrt(1.0 + 4.0 * wu * wu / (p2 * p2))) * p2 * p2 / 2.0
    wc = float(np.sqrt(w2))
    return wc, float(90.0 - np.degrees(np.arctan(wc / p2)))


def loop_fit(t, y, t_step, t_end, i_step, base_window=20e-9, final_window=30e-9, max_rms_pct=15.0):
    """Fit the two-pole loop to the step response; returns a dict of

    ugb_hz (the loop's unity-gain frequency), pm_deg, c_node (farad), p2_hz, rms_pct (the
    fit's residual, per cent of |delta|), p2_at_bound (the fit found no second pole under 100 x the unity gain), plus
    step_figures(). Raises when the fit's
    residual exceeds max_rms_pct: a response the model cannot describe has no estimate.
    """
    fig = step_figures(t, y, t_step, t_end, base_window, final_window)
    i_step = scalar(i_step, "i_step")
    t, y = pair(t, y, "t", "y")
    sel = (t >= t_step) & (t <= t_end)
    ts, ys = t[sel] - t_step, y[sel] - fig["base"]
    # resample on a uniform grid for the LTI step (the simulator's grid is not uniform)
    tu = np.linspace(0.0, ts[-1], 2000)
    yu = np.interp(tu, ts, ys)
    tau = max(fig["tau"], 1e-11)
    scale = 1.0 / tau

    def resid(p):
        delta, lwu, lp2 = p
        return (_model(tu, delta, scale * np.exp(lwu), scale * np.exp(lp2)) - yu) / abs(fig["delta"])

    best = None
    for p2_start in (2.0, 5.0, 20.0):
        r = optimize.least_squares(resid, [fig["delta"], 0.0, np.log(p2_start)],
                                   bounds=([-np.inf, -6, -6], [np.inf, 6, 8]))
        if best is None or r.cost < best.cost:
            best = r
    delta, lwu, lp2 = best.x
    wu, p2 = scale * np.exp(lwu), scale * np.exp(lp2)
    rms = float(np.sqrt(np.mean(best.fun ** 2)) * 100.0)
    if rms > max_rms_pct:
        raise MeasError(f"loop step: the two-pole fit leaves {rms:.1f}% rms of the step, "
                        f"over {max_rms_pct}%: no estimate")
    wc, pm = phase_margin(wu, p2)
    c_node = i_step / (delta * wu)
    if not c_node > 0:
        raise MeasError(f"loop step: the fit gives a node capacitance of {c_node:.3g} F")
    # a second pole over 100 times the loop's unity gain (or at the fit's bound): the step
    # shows none, and the phase margin reads the first-order loop's 90 deg
    at_bound = bool(p2 > 100 * wc or lp2 > 8 - 1e-3)
    return fig | {"ugb_hz": wc / (2 * np.pi), "pm_deg": pm, "c_node": float(c_node),
                  "p2_hz": p2 / (2 * np.pi), "wu_hz": wu / (2 * np.pi), "rms_pct": rms,
                  "p2_at_bound": at_bound}
