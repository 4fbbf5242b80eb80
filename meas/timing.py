"""Timing on the envelope: final amplitude, start-up, hop settle, ripple, crossings.

All take the envelope as (t_pk, a_pk) from meas.envelope.envelope(), times in
seconds, amplitudes in volts. Definitions (the architecture, section "Benches"):

- final amplitude: mean envelope over the last `window` (100 ns) before t_end;
- start-up: the last instant after WAKE at which the envelope is outside
  +-1 dB of the final amplitude, from WAKE;
- hop settle: the last instant after the hop at which the envelope is outside
  +-5 % of its final value (mean over the last 100 ns before the next hop),
  from the hop; 0 if it never leaves;
- ripple: (max - min) / mean of the envelope over a window the bench names
  (DR-5: from hop + 30 ns, the settle limit, to the next hop or the end; never
  from the settle instant, where the envelope is by definition still 5 % off).
- hop excursion: the envelope's highest and lowest from the hop to its settle
  instant, against the new code's final amplitude, in percent (design review
  RV-12: a code change must neither lift nor collapse the swing).

The instant of leaving a band is interpolated linearly between the last
envelope point outside it and the next one inside.
"""

import numpy as np

from ._util import interp_cross, pair, scalar
from .errors import MeasError


def _env(t_pk, a_pk):
    return pair(t_pk, a_pk, "t_pk", "a_pk", min_len=1)


def _window(t_pk, a_pk, t0, t1, min_samples, what):
    """Envelope points in [t0, t1]; they must be at least min_samples and cover it.

    Covered means no gap between points, or between a point and either end of
    the window, longer than a tenth of the window: an envelope that stopped
    (oscillation lost) is not averaged over what is left of it.
    """
    sel = (t_pk >= t0) & (t_pk <= t1)
    n = int(sel.sum())
    if n < min_samples:
        raise MeasError(f"{what}: {n} envelope point(s) in [{t0:.4g}, {t1:.4g}] s, "
                        f"need {min_samples}")
    tw = t_pk[sel]
    gap = np.max(np.diff(np.r_[t0, tw, t1]))
    if gap > 0.1 * (t1 - t0):
        raise MeasError(f"{what}: the envelope has a gap of {gap:.3g} s in "
                        f"[{t0:.4g}, {t1:.4g}] s (oscillation lost, or the window "
                        f"reaches outside the record)")
    return tw, a_pk[sel]


def final_amplitude(t_pk, a_pk, t_end, window=100e-9, min_samples=10):
    """Mean envelope over [t_end - window, t_end]."""
    t_pk, a_pk = _env(t_pk, a_pk)
    t_end, window = scalar(t_end, "t_end"), scalar(window, "window")
    if window <= 0:
        raise MeasError("window must be positive")
    return float(np.mean(_window(t_pk, a_pk, t_end - window, t_end, min_samples,
                                 "final amplitude")[1]))


def _last_exit(t, a, lo, hi, what):
    """Last instant at which the envelope points (t, a) leave [lo, hi], interpolated.

    Returns None when no point is outside. Raises when the last point is
    outside (the envelope never comes back).
    """
    out = np.flatnonzero((a < lo) | (a > hi))
    if out.size == 0:
        return None
    k = out[-1]
    if k == a.size - 1:
        raise MeasError(f"{what}: the envelope is still outside its band at the end "
                        f"({a[k]:.4g} V against [{lo:.4g}, {hi:.4g}] V)")
    bound = hi if a[k] > hi else lo
    return float(interp_cross(t[k], t[k + 1], a[k], a[k + 1], bound))


def startup_time(t_pk, a_pk, t_wake, t_end, window=100e-9, tol_db=1.0,
                 min_amplitude=10e-3):
    """Seconds from t_wake to the last instant the envelope is outside +-tol_db of final.

    final = mean envelope over the last `window` before t_end. Raises when the
    final amplitude is below min_amplitude (no oscillation) or the envelope is
    still outside the band at t_end. If no envelope point after t_wake is
    outside the band, the first point after t_wake bounds the start-up and is
    returned (an envelope point needs a half-cycle, so nothing earlier is seen).
    """
    t_pk, a_pk = _env(t_pk, a_pk)
    t_wake, t_end = scalar(t_wake, "t_wake"), scalar(t_end, "t_end")
    if not t_wake < t_end - window:
        raise MeasError("start-up: t_wake must precede the final window")
    final = final_amplitude(t_pk, a_pk, t_end, window)
    if final < min_amplitude:
        raise MeasError(f"start-up: final amplitude {final:.3g} V is below "
                        f"{min_amplitude:.3g} V: no oscillation")
    sel = (t_pk > t_wake) & (t_pk <= t_end)
    t, a = t_pk[sel], a_pk[sel]
    g = 10 ** (tol_db / 20)
    t_exit = _last_exit(t, a, final / g, final * g, "start-up")
    if t_exit is None:
        return float(t[0] - t_wake)
    return t_exit - t_wake


def settle_time(t_pk, a_pk, t_hop, t_next, tol=0.05, final_window=100e-9,
                min_amplitude=10e-3):
    """Seconds from t_hop to the last instant the envelope is outside +-tol of final.

    final = mean envelope over the last final_window before t_next. Returns 0
    when the envelope never leaves the band after t_hop; raises when it is
    still outside at t_next or the amplitude is below min_amplitude.
    """
    t_pk, a_pk = _env(t_pk, a_pk)
    t_hop, t_next = scalar(t_hop, "t_hop"), scalar(t_next, "t_next")
    if not t_hop < t_next - final_window:
        raise MeasError("settle: t_hop must precede the final window")
    final = final_amplitude(t_pk, a_pk, t_next, final_window)
    if final < min_amplitude:
        raise MeasError(f"settle: final amplitude {final:.3g} V is below "
                        f"{min_amplitude:.3g} V: no oscillation")
    sel = (t_pk > t_hop) & (t_pk <= t_next)
    t, a = t_pk[sel], a_pk[sel]
    t_exit = _last_exit(t, a, final * (1 - tol), final * (1 + tol), "settle")
    if t_exit is None:
        return 0.0
    return max(t_exit - t_hop, 0.0)


def ripple_pct(t_pk, a_pk, t_from, t_to, min_samples=10):
    """(max - min) / mean of the envelope over [t_from, t_to], in percent.

    The hop bench calls it with t_from = t_hop + 30 ns (the settle limit) and
    t_to = the next hop or the end (DR-5): a ring decaying slowly between 30
    and 100 ns after the hop is caught, which the last 100 ns alone would miss.
    """
    t_pk, a_pk = _env(t_pk, a_pk)
    t_from, t_to = scalar(t_from, "t_from"), scalar(t_to, "t_to")
    if not t_from < t_to:
        raise MeasError("ripple: empty window")
    _, a = _window(t_pk, a_pk, t_from, t_to, min_samples, "ripple")
    mean = float(np.mean(a))
    if mean <= 0:
        raise MeasError("ripple: mean envelope is not positive")
    return float((a.max() - a.min()) / mean * 100.0)


def hop_excursion_pct(t_pk, a_pk, t_hop, t_settle, final):
    """(peak, dip) of the envelope over (t_hop, t_hop + t_settle], in percent of final.

    peak = 100 (max / final - 1), dip = 100 (1 - min / final), each 0 when the envelope
    never rises over (falls under) the new code's final amplitude there. t_settle is
    the hop's settle time (settle_time()); the first envelope point after the hop is
    always taken, so a hop that never leaves the band still reads its first half-cycle.
    Raises when no envelope point follows the hop or final is not positive.
    """
    t_pk, a_pk = _env(t_pk, a_pk)
    t_hop, t_settle = scalar(t_hop, "t_hop"), scalar(t_settle, "t_settle")
    final = scalar(final, "final")
    if t_settle < 0:
        raise MeasError("hop excursion: negative settle time")
    if final <= 0:
        raise MeasError("hop excursion: the final amplitude is not positive")
    after = np.flatnonzero(t_pk > t_hop)
    if after.size == 0:
        raise MeasError(f"hop excursion: no envelope point after the hop at {t_hop:.4g} s")
    sel = (t_pk > t_hop) & (t_pk <= t_hop + t_settle)
    sel[after[0]] = True
    a = a_pk[sel]
    return (max(0.0, float((a.max() / final - 1) * 100.0)),
            max(0.0, float((1 - a.min() / final) * 100.0)))


def crossing_time(t, y, level, rising=True, after=0.0):
    """First interpolated instant at or after `after` at which y crosses level.

    rising: True for a crossing upwards (y goes from below to at or above
    level), False for downwards. Raises when there is none.
    """
    t, y = pair(t, y, "t", "y")
    level, after = scalar(level, "level"), scalar(after, "after")
    if rising:
        i = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    else:
        i = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    tc = interp_cross(t[i], t[i + 1], y[i], y[i + 1], level)
    tc = tc[tc >= after]
    if tc.size == 0:
        raise MeasError(f"y never crosses {level:.4g} "
                        f"{'upwards' if rising else 'downwards'} after {after:.4g} s")
    return float(tc[0])
