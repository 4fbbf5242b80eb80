"""Post script of the tune bench (review RV-6, the chirp plan): reads tune.raw in $SIGNOFF_DIR.

One code per run (the deck's .param code). The deck (benches/tune.sp) holds VTUNE at
mid-scale with a 30 mV supply step, then sweeps it; this script prints

f_lo_ghz, f_mid_ghz, f_hi_ghz
             the frequency at VTUNE = 0.1, 0.5 and 0.9 VDD, read on the sweep (below)
kv_max_mhz_v, kv_min_mhz_v, kv_ratio
             the tuning gain df/dVTUNE over 0.1-0.9 VDD, each of eight 0.1 VDD segments
             as the chord of the swept curve; its largest, smallest and their ratio (the
             ratio only when the smallest is positive; no row judges these)
push_mhz_v   supply pushing at mid-scale: df/dVDD with VTUNE held at its mid-scale voltage,
             from hold 1 (40-50 ns) and hold 2 (70-80 ns, VDD 30 mV lower)
in_window    1 when f_mid lies within 2.390-2.475 GHz (a code the search can end on at
             this corner: architecture, chirp plan, with the search's -40/+25 MHz and 10 MHz
             either side), else 0
down_short_mhz, up_short_mhz
             the chirp plan's shortfall at an in-window code: max(0, f_lo - 2400 MHz) and
             max(0, 2483.5 MHz - f_hi); 0 at a code outside the window, which the plan asks
             nothing of (its f_lo and f_hi are still printed). The rows judge these at max 0
down_margin_mhz, up_margin_mhz
             2400 - f_lo and f_hi - 2483.5 (MHz), printed at in-window codes only
amplitude_v  differential zero-peak amplitude in hold 1 (mean envelope); amp_min_v,
             amp_max_v over the sweep's 0.1-0.9 VDD
vb_v         the varactor's channel bias (cycle mean, hold 1); f_hold_mid_ghz and
             sweep_err_mhz: hold 1's frequency, corrected to the gates at VTUNE, and the
             sweep's f_mid less it (the sweep's own error, a check)

Reading the sweep. VTUNE reaches the varactor only through rg to its gates (no DC current),
so held at x the gates sit at x and the channel line at its DC level vb (which does not
depend on VTUNE): the varactor's VSG is vb - x. The sweep moves the gates ~10 ns behind
VTUNE (rg (CC + Cv)) and the gates' move pulls vb (which its follower sinks fast and xrs
pulls up slowly), so the script reads the frequency against the varactor's own VSG on the
rising passage (VTUNE from 0 to VDD): at each instant the VTUNE that would hold that
VSG statically is x = vb_hold - (vb - g), with vb and g (the two gates' mean) cycle means
over the same four periods as the frequency, and vb_hold vb's cycle mean in hold 1. The
frequency is the zero-crossing fit (meas.zc_frequency's) over those four periods. What the
sweep does not make static is the amplitude (the bias loop, ~10-15 ns); sweep_err_mhz
states its effect at mid-scale.

Pushing: between the two holds the gates are kicked by the supply step through CC and
settle back to VTUNE in ~10 ns; the residual is taken out to first order with the sweep's
gain at mid-scale: push = (f2 - f1 - kv_mid (g2 - g1)) / (VDD2 - VDD1).

Any measurement that does not trigger raises and the script exits non-zero with no figure
printed for it.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402
from meas.envelope import zero_crossings  # noqa: E402

T_WAKE = 10e-9
HOLD1 = (40e-9, 50e-9)
HOLD2 = (70e-9, 80e-9)
T_SWEEP = 80e-9           # VTUNE drops to 0, then rises from 105 ns
HALF = 8                  # half-periods per frequency reading (four periods)
F_BAND = (2400.0, 2483.5)  # MHz, the ISM band the chirp must reach
WINDOW = (2390.0, 2475.0)  # MHz, mid-scale frequencies the search can end on
FRACS = np.round(np.arange(0.1, 0.9001, 0.1), 3)

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "tune.raw"))
t, vp, vn, vt, vdd, gp, gn, vb = meas.require(d, [
    "time", "v(xdut.tank_p)", "v(xdut.tank_n)", "v(vtune)", "v(vdd)",
    "v(xdut.xvar.gp)", "v(xdut.xvar.gn)", "v(xdut.xvar.vb)"])
bits = meas.require(d, [f"v(code{k})" for k in (3, 2, 1, 0)])
vd = vp - vn
g = 0.5 * (gp + gn)
vnom = float(vdd[0])
code = sum(int(b[-1] > vnom / 2) << (3 - k) for k, b in enumerate(bits))
if t[-1] < 164e-9:
    raise meas.MeasError(f"tune: the record ends at {t[-1]:.4g} s, before 165 ns")


def hold(t0, t1):
    f = meas.zc_frequency(t, vd, t0, t1, min_window=t1 - t0)
    p = 1.0 / f
    return (f, meas.cycle_mean(t, g, t0, t1, p), meas.cycle_mean(t, vb, t0, t1, p),
            meas.cycle_mean(t, vdd, t0, t1, p))


f1, g1, vb1, vdd1 = hold(*HOLD1)
f2, g2, vb2, vdd2 = hold(*HOLD2)

# the sweep: frequency and the static-equivalent VTUNE x every half period
tc = zero_crossings(t, vd)
tc = tc[tc >= T_SWEEP]
xs, fs, ts = [], [], []
for i in range(0, tc.size - HALF):
    a, b = tc[i], tc[i + HALF]
    k = np.arange(HALF + 1, dtype=float)
    slope = np.polyfit(k, tc[i:i + HALF + 1], 1)[0]
    p = (b - a) / (HALF / 2)
    vsg = meas.cycle_mean(t, vb - g, a, b, p)
    xs.append(vb1 - vsg)
    fs.append(0.5 / slope)
    ts.append(0.5 * (a + b))
xs, fs, ts = np.array(xs) / vnom, np.array(fs) / 1e6, np.array(ts)
if xs.size < 20:
    raise meas.MeasError(f"tune: {xs.size} frequency readings on the sweep")
# the rising passage: from the lowest x to the end
i0 = int(np.argmin(xs))
xs, fs, ts = xs[i0:], fs[i0:], ts[i0:]
if xs[0] > 0.1 or xs.max() < 0.9:
    raise meas.MeasError(f"tune: the sweep spans {xs[0]:.3f} to {xs.max():.3f} VDD, not 0.1 to 0.9")
i1 = int(np.argmax(xs >= 0.9))
if np.any(np.diff(xs[:i1 + 1]) < -0.01):
    raise meas.MeasError("tune: the gates' sweep is not monotonic")
xs, fs, ts = xs[:i1 + 1], fs[:i1 + 1], ts[:i1 + 1]
order = np.argsort(xs)
xs_s, fs_s = xs[order], fs[order]
fx = np.interp(FRACS, xs_s, fs_s)
f_lo, f_mid, f_hi = fx[0], fx[4], fx[8]
kv = np.diff(fx) / (0.1 * vnom)       # MHz/V per 0.1 VDD segment
kv_mid = 0.5 * (kv[3] + kv[4])

push = (f2 / 1e6 - f1 / 1e6 - kv_mid * (g2 - g1)) / (vdd2 - vdd1)
f_hold = f1 / 1e6 - kv_mid * (g1 - 0.5 * vnom)

t_pk, a_pk = meas.envelope(t, vd)
sel = (t_pk >= HOLD1[0]) & (t_pk <= HOLD1[1])
if sel.sum() < 10:
    raise meas.MeasError("tune: too few envelope peaks in hold 1")
amp = float(np.mean(a_pk[sel]))
sweep_t = ts[(xs >= 0.1) & (xs <= 0.9)]
sel = (t_pk >= sweep_t.min()) & (t_pk <= sweep_t.max())
amp_min, amp_max = float(a_pk[sel].min()), float(a_pk[sel].max())

inw = int(WINDOW[0] <= f_mid <= WINDOW[1])
down_short = max(0.0, f_lo - F_BAND[0]) if inw else 0.0
up_short = max(0.0, F_BAND[1] - f_hi) if inw else 0.0

print(f"code = {code}")
print(f"f_lo_ghz = {f_lo / 1e3:.4f}")
print(f"f_mid_ghz = {f_mid / 1e3:.4f}")
print(f"f_hi_ghz = {f_hi / 1e3:.4f}")
print(f"kv_max_mhz_v = {kv.max():.1f}")
print(f"kv_min_mhz_v = {kv.min():.1f}")
if kv.min() > 0:
    print(f"kv_ratio = {kv.max() / kv.min():.2f}")
else:
    print("# kv_ratio not printed: a segment's gain is not positive (the C-V's flat end)")
print(f"push_mhz_v = {push:.1f}")
for x, fv in zip(FRACS, fx):   # the curve, for the datasheet's plot (benches/plot_tank.py)
    print(f"f_v{int(round(x * 100)):02d}_mhz = {fv:.2f}")
print(f"in_window = {inw}")
print(f"down_short_mhz = {down_short:.2f}")
print(f"up_short_mhz = {up_short:.2f}")
if inw:
    print(f"down_margin_mhz = {F_BAND[0] - f_lo:.2f}")
    print(f"up_margin_mhz = {f_hi - F_BAND[1]:.2f}")
print(f"amplitude_v = {amp:.4f}")
print(f"amp_min_v = {amp_min:.4f}")
print(f"amp_max_v = {amp_max:.4f}")
print(f"vb_v = {vb1:.4f}")
print(f"f_hold_mid_ghz = {f_hold / 1e3:.4f}")
print(f"sweep_err_mhz = {f_mid - f_hold:.2f}")
print("# kv per 0.1 VDD from 0.1 (MHz/V): " + " ".join(f"{k:.0f}" for k in kv))
print("# f at 0.1..0.9 VDD (MHz): " + " ".join(f"{f:.1f}" for f in fx))
