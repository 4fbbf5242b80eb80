"""Post script of the cal bench (benches/cal.sp): reads $SIGNOFF_DIR/cal.raw and prints

    wake_to_cal_ns = X    the LAST rising WAKE edge to done rising (architecture, "Benches";
                          DR-3: counted from the last WAKE rise)
    freq_error_mhz = Y    the tank's frequency after done, less 2440 MHz: interpolated zero
                          crossings of both polarities of v(tank_p) - v(tank_n) over the whole
                          stretch from done + SETTLE to the end (at least 100 ns)
    cal_code = N          the final code, code3..code0 read as a binary number
    f_gate_mhz = F        the tank's frequency at code 1000 (VTUNE mid-scale) in the first gate
                          of the search that completes: from GATE_FROM after the last WAKE
                          rise to the first code change (review RV-7: the cal bench's figure
                          against the startup bench's freq_ghz at the same corner)
    vdev_tank_max_v = V   the worst device voltage on the tank over the whole run after the
                          first WAKE rise (design review RV-2, RV-8: the model cards' 1.6 V):
                          max |v(a) - v(b)| over every terminal pair of benches/tank_devices.py
                          (the pair, the varactor, the bank's switches, the amplitude
                          control's detector); the search visits codes above 2.44 GHz

and fails (non-zero exit, a message, no figure) when the raw file is missing, truncated or
lacks a node; when done never rises after the last WAKE rise, or falls again; when the code is
not 1000 with done low while WAKE is low; or when done or a code bit is undefined (the
dac_bridge's out_undef level, vdd/2: band_cal's output was X or Z) at any time after the
first WAKE edge, or not steady over the frequency window.

Usage: python3 benches/post_cal.py [RAW]   (default $SIGNOFF_DIR/cal.raw)
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import meas  # noqa: E402
from meas import devv  # noqa: E402
from meas import MeasError  # noqa: E402
import tank_devices as td  # noqa: E402

F_TARGET = 2.44e9          # Hz
SETTLE = 20e-9             # s after done before the frequency window (a code step settles in a few ns)
MIN_WINDOW = 100e-9        # s, the architecture's least frequency window
GATE_FROM = 100e-9         # s after the last WAKE rise: the envelope and the bias loop have settled
UNDEF_BAND = 0.15          # a logic node within +-15 % of vdd/2 ...
UNDEF_LONG = 100e-12       # ... for longer than this is undefined (edges are 10 ps)

NODES = ["time", "v(xdut.tank_p)", "v(xdut.tank_n)", "v(wake)", "v(done)",
         "v(code3)", "v(code2)", "v(code1)", "v(code0)"]


def raw_path(argv):
    if len(argv) > 1:
        return argv[1]
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasError("SIGNOFF_DIR is not set and no raw file was named")
    return os.path.join(d, "cal.raw")


def supply(wake):
    """vdd: the corner's, else the WAKE pulse's high level."""
    v = os.environ.get("SIGNOFF_VDD")
    if v:
        return float(v)
    return float(np.max(wake))


def undefined_stretches(t, y, vdd, t_from):
    """[t_start, t_end] of each stretch after t_from longer than UNDEF_LONG near vdd/2."""
    mid = np.abs(y - vdd / 2) < UNDEF_BAND * vdd
    mid &= t >= t_from
    if not mid.any():
        return []
    edges = np.flatnonzero(np.diff(np.r_[0, mid.astype(int), 0]))
    out = []
    for a, b in zip(edges[0::2], edges[1::2]):
        t0, t1 = t[a], t[min(b, t.size - 1)]
        if t1 - t0 > UNDEF_LONG:
            out.append((t0, t1))
    return out


def measure(path):
    return measure_plot(meas.read_raw(path))


def measure_plot(d):
    """The figures from one transient plot (a dict of vectors, as meas.read_raw gives)."""
    t, vp, vn, wake, done, *bits = meas.require(d, NODES)
    vdd = supply(wake)
    lvl = vdd / 2

    # WAKE: first and last rising edges
    t_w_first = meas.crossing_time(t, wake, lvl, rising=True)
    t_w = t_w_first
    while True:
        try:
            t_w = meas.crossing_time(t, wake, lvl, rising=True, after=t_w + 1e-12)
        except MeasError:
            break
    if wake[-1] < lvl:
        raise MeasError("WAKE is low at the end of the run")

    # done and code: never undefined after the first WAKE edge
    for name, y in zip(["done", "code3", "code2", "code1", "code0"], [done] + bits):
        bad = undefined_stretches(t, y, vdd, t_w_first)
        if bad:
            t0, t1 = bad[0]
            raise MeasError(f"{name} is undefined (X/Z from band_cal, {y[np.searchsorted(t, t0)]:.3g} V) "
                            f"from {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns, "
                            f"{len(bad)} stretch(es) after the first WAKE rise")

    # asleep (WAKE low, from 1 ns after power-up or a WAKE fall): code 1000 and done low. An X
    # that band_cal never drove to a value reaches the bridges as their initial 0, so this
    # also catches registers left unreset (code 0000 asleep).
    wl = wake < lvl
    t_fall = np.r_[0.0, meas.zero_crossings(t, wake - lvl)]
    since = t - t_fall[np.maximum(np.searchsorted(t_fall, t, side="right") - 1, 0)]
    asleep = wl & (since > 1e-9)
    want = [vdd, 0.0, 0.0, 0.0]
    for name, y, v in zip(["done", "code3", "code2", "code1", "code0"], [done] + bits, [0.0] + want):
        off = asleep & (np.abs(y - v) > 0.2 * vdd)
        if off.any():
            k = np.flatnonzero(off)[0]
            raise MeasError(f"asleep at {t[k] * 1e9:.3f} ns, {name} is {y[k]:.3g} V, not "
                            f"{v:.3g} V (code 1000 and done low asleep; band_cal not reset?)")

    # done rises after the last WAKE rise and stays high
    try:
        t_done = meas.crossing_time(t, done, lvl, rising=True, after=t_w)
    except MeasError:
        raise MeasError(f"done never rises after the last WAKE rise ({t_w * 1e9:.3f} ns; "
                        f"the run ends at {t[-1] * 1e9:.1f} ns)") from None
    low = np.flatnonzero((t > t_done + UNDEF_LONG) & (done < lvl))
    if low.size:
        raise MeasError(f"done falls again at {t[low[0]] * 1e9:.3f} ns with WAKE high")

    # the code over the frequency window: defined and steady
    t0, t1 = t_done + SETTLE, t[-1]
    if t1 - t0 < MIN_WINDOW:
        raise MeasError(f"only {(t1 - t0) * 1e9:.1f} ns after done + {SETTLE * 1e9:.0f} ns: "
                        f"the frequency needs {MIN_WINDOW * 1e9:.0f} ns (run longer)")
    sel = (t >= t_done + 1e-9) & (t <= t1)
    code = 0
    for k, y in zip([3, 2, 1, 0], bits):
        w = y[sel]
        hi, lo = np.all(w > 0.8 * vdd), np.all(w < 0.2 * vdd)
        if not (hi or lo):
            raise MeasError(f"code{k} is not a steady logic level after done "
                            f"({w.min():.3g} to {w.max():.3g} V)")
        code |= int(hi) << k

    f = meas.zc_frequency(t, vp - vn, t0, t1, min_window=MIN_WINDOW)

    # code 1000 from the last WAKE rise to the first decision: its frequency (RV-7)
    g0 = t_w + GATE_FROM
    chg = []
    for y, leaves_up in zip(bits, [False, True, True, True]):   # code3 falls, the others rise
        try:
            chg.append(meas.crossing_time(t, y, lvl, rising=leaves_up, after=t_w + 1e-9))
        except MeasError:
            pass
    if not chg:
        raise MeasError("the code never leaves 1000 after the last WAKE rise")
    t_chg = min(chg) - 1e-9          # the window ends 1 ns before the code's edge
    if t_chg - g0 < MIN_WINDOW:
        raise MeasError(f"the code changes {(t_chg - t_w) * 1e9:.1f} ns after the last WAKE rise: "
                        f"no {MIN_WINDOW * 1e9:.0f} ns window at code 1000 from {GATE_FROM * 1e9:.0f} ns")
    selg = (t >= g0) & (t <= t_chg)
    for k, y, v in zip([3, 2, 1, 0], bits, [vdd, 0.0, 0.0, 0.0]):
        if np.any(np.abs(y[selg] - v) > 0.2 * vdd):
            raise MeasError(f"code{k} is not at code 1000's level in the first gate window")
    f_gate = meas.zc_frequency(t, vp - vn, g0, t_chg, min_window=MIN_WINDOW)
    volts = devv.pair_voltages(d, td.pair() + td.varactor() + td.bank() + td.amp_ctl(),
                               t_w_first, t[-1])
    return {
        "vdev_tank_max_v": devv.worst(volts)[1],
        "vdev_worst": devv.worst(volts)[0],
        "wake_to_cal_ns": (t_done - t_w) * 1e9,
        "freq_error_mhz": (f - F_TARGET) / 1e6,
        "cal_code": code,
        "f_gate_mhz": f_gate / 1e6,
    }


def main(argv):
    try:
        r = measure(raw_path(argv))
    except MeasError as e:
        print(f"post_cal: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"wake_to_cal_ns = {r['wake_to_cal_ns']:.3f}")
    print(f"freq_error_mhz = {r['freq_error_mhz']:.3f}")
    print(f"cal_code = {r['cal_code']}")
    print(f"f_gate_mhz = {r['f_gate_mhz']:.2f}")
    print(f"vdev_tank_max_v = {r['vdev_tank_max_v']:.4f}")
    print(f"# vdev_tank_max_v is set by {r['vdev_worst']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
