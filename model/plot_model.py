"""Datasheet plots of the model: doc/model_startup.png and doc/freq_table.png.

    python3 model/plot_model.py [RUN_DIR] [--table model/freq_table.txt] [-o DOC_DIR]

RUN_DIR (default build/signoff/pilot_wake/spec/model, a `signoff run`) holds one model bench
run per corner (benches/model.py): the transistors' startup.raw and the model's
model_run.dat. The first plot overlays the two envelopes from WAKE at each corner, with the
figures measured as the bench does; the second draws f(code, VTUNE) of the committed table.
A missing run or file fails.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import numpy as np  # noqa: E402

import meas  # noqa: E402
from meas import model_fit as mf  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
T_WAKE = 10e-9
T_END = 300e-9


def startup_plot(run_dir, png):
    fig, axs = plt.subplots(1, 4, figsize=(12, 3.0), sharey=True)
    for ax, c in zip(axs, CORNERS):
        d = os.path.join(run_dir, c)
        r = meas.read_raw(os.path.join(d, "startup.raw"))
        t, vp, vn = meas.require(r, ["time", "v(xdut.tank_p)", "v(xdut.tank_n)"])
        tp, ap = meas.envelope(t, vp - vn)
        tm, am, _, _, fm = mf.read_wrdata(os.path.join(d, "model_run.dat"), 4)
        th = np.arange(T_WAKE, T_END, 0.5 / float(np.mean(fm[-10:]) * 1e9))
        ah = np.interp(th, tm, am)
        st = meas.startup_time(tp, ap, T_WAKE, T_END) * 1e9
        sm = meas.startup_time(th, ah, T_WAKE, T_END) * 1e9
        ax.plot((tp - T_WAKE) * 1e9, ap, label=f"transistors {st:.1f} ns")
        ax.plot((tm - T_WAKE) * 1e9, am, "--", label=f"model {sm:.1f} ns")
        ax.set_xlim(0, 40)
        ax.set_title(f"{c}: {100 * (sm - st) / st:+.1f}%", fontsize=9)
        ax.set_xlabel("ns after WAKE", fontsize=8)
        ax.legend(fontsize=7, loc="lower right")
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("envelope, V (diff 0-pk)", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def table_plot(table, png):
    rows = {}
    with open(table) as fh:
        for line in fh:
            if line.startswith("#") or not line.strip():
                continue
            f = line.split()
            rows[(f[0], int(f[1]))] = [float(x) for x in f[2:]]
    vt = np.array([0, 0.25, 0.5, 0.75, 1.0])
    fig, axs = plt.subplots(1, 2, figsize=(10, 3.4))
    for code in range(16):
        axs[0].plot(vt, np.array(rows[("tt", code)]) / 1e3, "o-", ms=2, lw=0.8)
    axs[0].set_xlabel("VTUNE / VDD", fontsize=8)
    axs[0].set_ylabel("f, GHz (tt)", fontsize=8)
    axs[0].set_title("model: f(code, VTUNE) at tt, codes 0 (top) to 15", fontsize=9)
    axs[0].axhline(2.44, color="k", lw=0.5)
    for c in CORNERS:
        axs[1].plot(range(16), [rows[(c, k)][2] / 1e3 for k in range(16)], "o-", ms=3, label=c)
    axs[1].axhline(2.44, color="k", lw=0.5)
    axs[1].set_xlabel("code (VTUNE = VDD/2)", fontsize=8)
    axs[1].set_ylabel("f, GHz", fontsize=8)
    axs[1].set_title("model: f(code) at mid-scale, four corners", fontsize=9)
    axs[1].legend(fontsize=7)
    for ax in axs:
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir", nargs="?", default=os.path.join(ROOT, "build/signoff/pilot_wake/spec/model"))
    ap.add_argument("--table", default=os.path.join(ROOT, "model/freq_table.txt"))
    ap.add_argument("-o", default=os.path.join(ROOT, "doc"))
    a = ap.parse_args(argv)
    startup_plot(a.run_dir, os.path.join(a.o, "model_startup.png"))
    table_plot(a.table, os.path.join(a.o, "freq_table.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
