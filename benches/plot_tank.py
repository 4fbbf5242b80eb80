"""The datasheet's tank plots from a `signoff run` (`make plots`):

  doc/tuning_tt.png   f against VTUNE (0.1 to 0.9 VDD) for each code run at tt (the codes that
                      can lie in the search's window and one either side), from the tune
                      bench's runs (benches/post_tune.py prints the curve as f_vNN_mhz), with
                      the ISM band the chirp must reach and the codes the search can end on
  doc/window.png      the amplitude and the highest device voltage on the tank over the codes
                      at the corners, from the window bench's runs (benches/post_window.py),
                      against the window: >= 0.40 V, < 1.6 V

Usage: python3 benches/plot_tank.py RUN_SPEC_FOLDER -o DOC_FOLDER
(RUN_SPEC_FOLDER: build/signoff/pilot_wake/spec). Exits non-zero, with a message, when a run's
post log is missing or lacks a figure.
"""
import argparse
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FRACS = [10, 20, 30, 40, 50, 60, 70, 80, 90]


def figures(folder):
    """{name: value} printed by a run's post script (post.log: 'name = number' lines)."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise SystemExit(f"plot_tank: no {path}")
    out = {}
    for ln in open(path):
        m = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", ln)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def params(folder):
    """The run's `at` values from its folder name (CORNER_key_value_...)."""
    name = os.path.basename(folder.rstrip("/"))
    p = {"corner": name.split("_code")[0].split("_temp")[0].split("_vtune")[0]}
    for k, v in re.findall(r"(code|temp|vtune_frac)_(-?[\d.]+)", name):
        p[k] = float(v)
    return p


def need(fig, name, where):
    if name not in fig:
        raise SystemExit(f"plot_tank: {where} has no {name}")
    return fig[name]


def tuning(spec, out):
    runs = sorted(glob.glob(os.path.join(spec, "tune", "tt*")))
    if not runs:
        raise SystemExit(f"plot_tank: no tune runs at tt under {spec}")
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for code, r, f in sorted((int(need(figures(r), "code", r)), r, figures(r)) for r in runs):
        ys = [need(f, f"f_v{x:02d}_mhz", r) for x in FRACS]
        inw = need(f, "in_window", r) > 0.5
        ax.plot([x / 100 for x in FRACS], ys, "-o" if inw else "-", ms=3,
                lw=2 if inw else 0.8, label=f"code {code}" + (" (search's)" if inw else ""))
    ax.axhspan(2400, 2483.5, color="0.85", zorder=0, label="2.400-2.4835 GHz")
    ax.set_xlabel("VTUNE / VDD")
    ax.set_ylabel("f (MHz)")
    ax.set_title("Tuning curves at tt (tune bench, oscillating)")
    ax.legend(fontsize=6, ncol=3, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def window(spec, out):
    runs = sorted(glob.glob(os.path.join(spec, "window", "*code*")))
    if not runs:
        raise SystemExit(f"plot_tank: no window runs under {spec}")
    series = {}
    for r in runs:
        p = params(r)
        f = figures(r)
        key = (p["corner"], p.get("temp"), p.get("vtune_frac"))
        series.setdefault(key, []).append((p["code"], need(f, "amplitude_v", r), need(f, "vdev_max_v", r)))
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 4))
    for (corner, temp, vt), pts in sorted(series.items(), key=lambda kv: str(kv[0])):
        pts.sort()
        lab = corner + (f" {temp:g} C" if temp is not None and corner.startswith("ff") else "") + \
            (f", VTUNE {vt:g} VDD" if vt is not None else "")
        a1.plot([c for c, _, _ in pts], [a for _, a, _ in pts], "-o", ms=3, label=lab)
        a2.plot([c for c, _, _ in pts], [v for _, _, v in pts], "-o", ms=3, label=lab)
    a1.axhline(0.40, color="r", lw=0.8)
    a2.axhline(1.6, color="r", lw=0.8)
    a1.set_title("Amplitude, diff zero-peak (window bench)")
    a2.set_title("Highest device voltage, whole run")
    for a, yl in ((a1, "V"), (a2, "V")):
        a.set_xlabel("code")
        a.set_ylabel(yl)
        a.grid(alpha=0.3)
    a2.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec", help="a signoff run's spec folder")
    ap.add_argument("-o", "--out", default="doc")
    a = ap.parse_args(argv[1:])
    os.makedirs(a.out, exist_ok=True)
    tuning(a.spec, os.path.join(a.out, "tuning_tt.png"))
    window(a.spec, os.path.join(a.out, "window.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
