"""Plot of a hop bench run (benches/hop.sp) for the datasheet: doc/hop_tt.png.

The differential tank envelope (per half-cycle peak of v(tank_p) - v(tank_n)) with the two
one-code hops (0111 -> 1000 at 100 ns and back at 230 ns), each hop's settle time and
ripple from the same measurement functions as benches/post_hop.py.

Usage: python3 benches/plot_hop.py RAW [-o PNG]
Exits non-zero, with a message, when the raw file is missing or cannot be measured.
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

HOPS = [(100e-9, 230e-9), (230e-9, 360e-9)]   # as benches/post_hop.py
SETTLE = 30e-9


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raw")
    ap.add_argument("-o", "--out", default=os.path.join(ROOT, "doc", "hop_tt.png"))
    a = ap.parse_args(argv)
    try:
        d = meas.read_raw(a.raw)
        t, vp, vn = meas.require(d, ["time", "v(xdut.tank_p)", "v(xdut.tank_n)"])
        t_pk, a_pk = meas.envelope(t, vp - vn)
        marks = []
        for t_hop, t_next in HOPS:
            s = meas.settle_time(t_pk, a_pk, t_hop, t_next)
            r = meas.ripple_pct(t_pk, a_pk, t_hop + SETTLE, t_next)
            marks.append((t_hop, s, r))
    except (meas.MeasError, OSError) as e:
        print(f"plot_hop: FAIL: {e}", file=sys.stderr)
        return 1
    fig, ax = plt.subplots(figsize=(8, 3))
    ax.plot(t_pk * 1e9, a_pk, lw=1)
    for k, ((t_hop, s, r), lab) in enumerate(zip(marks, ["0111 -> 1000", "1000 -> 0111"])):
        ax.axvline(t_hop * 1e9, color="k", lw=0.5)
        ax.axvline((t_hop + s) * 1e9, color="C3", lw=0.5, ls="--")
        ax.text(20, 0.06 + 0.09 * k, f"hop at {t_hop * 1e9:.0f} ns, {lab}: settle {s * 1e9:.1f} ns, "
                f"ripple {r:.2f}%", fontsize=7)
    ax.set_xlabel("ns", fontsize=8)
    ax.set_ylabel("envelope, V (diff 0-pk)", fontsize=8)
    ax.set_ylim(0, None)
    ax.set_title("hop bench: " + os.path.basename(os.path.dirname(a.raw)), fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.out, dpi=80)
    print(f"plot_hop: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
