"""Plot of a cal bench run (benches/cal.sp) for `make sim` (build/cal_tt.png) and `make plots` (doc/cal_tt.png).

Top: the differential tank envelope (per half-cycle peak of v(tank_p) - v(tank_n)) and WAKE.
Bottom: the code (code3..code0 as a number) and done against time. The title carries the
figures of benches/post_cal.py (wake_to_cal_ns, freq_error_mhz, cal_code).

Usage: python3 benches/plot_cal.py [RAW] [-o PNG]
RAW defaults to the newest of build/signoff/pilot_wake/spec/cal/tt/cal.raw (signoff run) and
build/signoff/pilot_wake.sim.cal/spec/cal/tt/cal.raw (signoff sim); PNG to build/cal_tt.png (`make plots` names doc/cal_tt.png).
Exits non-zero, with a message, when the raw file is missing or cannot be measured.
"""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import meas  # noqa: E402
from meas import MeasError  # noqa: E402
import post_cal  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DEFAULT_RAWS = ["build/signoff/pilot_wake/spec/cal/tt/cal.raw",
                "build/signoff/pilot_wake.sim.cal/spec/cal/tt/cal.raw"]


def find_raw():
    found = [os.path.join(ROOT, p) for p in DEFAULT_RAWS if os.path.isfile(os.path.join(ROOT, p))]
    if not found:
        raise MeasError("no cal run found (" + ", ".join(DEFAULT_RAWS) + "): run the cal bench first")
    return max(found, key=os.path.getmtime)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raw", nargs="?", help="the cal run's raw file")
    ap.add_argument("-o", "--out", default=os.path.join(ROOT, "build", "cal_tt.png"))
    args = ap.parse_args(argv[1:])
    try:
        path = args.raw or find_raw()
        fig_vals = post_cal.measure(path)
        d = meas.read_raw(path)
        t, vp, vn, wake, done, *bits = meas.require(d, post_cal.NODES)
        t_pk, a_pk = meas.envelope(t, vp - vn)
    except MeasError as e:
        print(f"plot_cal: FAIL: {e}", file=sys.stderr)
        return 1
    vdd = post_cal.supply(wake)
    code = sum((b > vdd / 2).astype(int) << k for k, b in zip([3, 2, 1, 0], bits))
    # logic traces change only at edges: keep the samples where something changes
    change = (np.diff(code) != 0) | (np.diff(done > vdd / 2) != 0) | (np.diff(wake > vdd / 2) != 0)
    keep = np.unique(np.r_[0, np.flatnonzero(change) + 1, t.size - 1])
    tl = t[keep] * 1e9

    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 4.2), dpi=100,
                                   gridspec_kw={"height_ratios": [3, 2]})
    ax1.plot(t_pk * 1e9, a_pk, lw=0.8, color="C0", label="|v(tank_p) - v(tank_n)| envelope")
    ax1.step(tl, (wake[keep] > vdd / 2) * a_pk.max() * 1.05, where="post", lw=0.8,
             color="0.5", label="WAKE")
    ax1.set_ylabel("V (zero-peak)")
    ax1.legend(loc="lower right", fontsize=7, frameon=False)
    ax1.grid(alpha=0.3)
    ax2.step(tl, code[keep], where="post", lw=1.0, color="C1", label="code")
    ax2.step(tl, (done[keep] > vdd / 2) * 15, where="post", lw=0.8, color="C2", ls="--",
             label="done (x15)")
    ax2.set_ylim(-1, 16)
    ax2.set_yticks([0, 4, 8, 12, 15])
    ax2.set_ylabel("code")
    ax2.set_xlabel("time (ns)")
    ax2.legend(loc="center right", fontsize=7, frameon=False)
    ax2.grid(alpha=0.3)
    ax1.set_title(f"cal: wake to cal {fig_vals['wake_to_cal_ns']:.0f} ns, code {fig_vals['cal_code']}, "
                  f"f - 2.44 GHz = {fig_vals['freq_error_mhz']:+.1f} MHz", fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    fig.savefig(args.out, dpi=100)
    plt.close(fig)
    print(f"plot_cal: wrote {args.out} ({os.path.getsize(args.out) // 1024} kB) from {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
