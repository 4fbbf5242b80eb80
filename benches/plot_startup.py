"""Plot of the startup bench at the four corners for the datasheet: doc/startup_corners.png.

The differential tank envelope (per half-cycle peak of v(tank_p) - v(tank_n)) from WAKE,
one curve per corner, with each corner's startup_ns and amplitude_v from the same
measurement functions as benches/post_startup.py.

Usage: python3 benches/plot_startup.py [RUN_DIR] [-o PNG]
RUN_DIR defaults to build/signoff/pilot_wake/spec/startup (a `signoff run`); it holds one
folder per corner with startup.raw. Exits non-zero, with a message, when a corner's raw
file is missing or cannot be measured.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
T_WAKE = 10e-9


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir", nargs="?",
                    default=os.path.join(ROOT, "build/signoff/pilot_wake/spec/startup"))
    ap.add_argument("-o", "--out", default=os.path.join(ROOT, "doc", "startup_corners.png"))
    args = ap.parse_args(argv[1:])
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    try:
        for c in CORNERS:
            d = meas.read_raw(os.path.join(args.run_dir, c, "startup.raw"))
            t, vp, vn = meas.require(d, ["time", "v(xdut.tank_p)", "v(xdut.tank_n)"])
            t_pk, a_pk = meas.envelope(t, vp - vn)
            amp = meas.final_amplitude(t_pk, a_pk, t[-1])
            t_su = meas.startup_time(t_pk, a_pk, T_WAKE, t[-1])
            sel = t_pk < 80e-9
            ax.plot((t_pk[sel] - T_WAKE) * 1e9, a_pk[sel], lw=0.9,
                    label=f"{c}: {t_su * 1e9:.1f} ns, {amp:.3f} V")
    except meas.MeasError as e:
        print(f"plot_startup: FAIL: {e}", file=sys.stderr)
        return 1
    ax.axvline(40, color="0.5", lw=0.8, ls="--")
    ax.text(40.5, 0.02, "40 ns", fontsize=7, color="0.4")
    ax.set_xlabel("time from WAKE (ns)")
    ax.set_ylabel("envelope, V diff zero-peak")
    ax.set_title("start-up from a 1 mV kick at WAKE, code 1000", fontsize=9)
    ax.legend(fontsize=7, frameon=False, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"plot_startup: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
