"""Post script of the window bench (benches/window.sp): reads window.raw in $SIGNOFF_DIR and
prints

vdev_max_v     the worst device voltage on the tank nodes over the whole run from WAKE (the
               wake's overshoot included; review RV-8), against the sg13_lv cards' 1.6 V:
               max |v(a) - v(b)| over every terminal pair of benches/tank_devices.py (the
               pair, the varactor, every bank switch, the amplitude control's detector);
               the log names the pair that set it and each group's worst
amplitude_v    final differential amplitude, zero-peak: mean envelope over the last 50 ns
overshoot_pct  the envelope's peak after WAKE over amplitude_v, less 1, in %
startup_ns     last instant after WAKE at which the envelope leaves +-1 dB of amplitude_v
ib_ma          the tail current (the two coil currents), cycle mean over the last 50 ns
freq_ghz       frequency over the last 50 ns (an indication: the bench's window is short)
div_ratio      the DIV4 period farthest from 4 tank periods over the last 50 ns, in tank
               periods (meas.div_ratio: rising crossings of div4_p - div4_n against the
               tank's): 4 only when every period is 4; 2 when the prescaler divides by 2;
               not printed when DIV4 makes under two rising crossings there (no division:
               the rows on it then fail for want of the figure; the log says why)

Any measurement that does not trigger raises, and the script exits non-zero with no
figure printed for it.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402
from meas import devv  # noqa: E402
import tank_devices as td  # noqa: E402

T_WAKE = 10e-9   # the deck's WAKE edge (harness .param twake)
WINDOW = 50e-9   # the final window: the bias loop has settled 100 ns after WAKE (RV-3)
PAIRS = td.pair() + td.varactor() + td.bank() + td.amp_ctl()

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "window.raw"))
t, vp, vn, il1, il2, d4p, d4n = meas.require(
    d, ["time", "v(xdut.tank_p)", "v(xdut.tank_n)", "i(l.xdut.xtank.l1)",
        "i(l.xdut.xtank.l2)", "v(div4_p)", "v(div4_n)"])
t_end = t[-1]
vd = vp - vn
t_pk, a_pk = meas.envelope(t, vd)
amp = meas.final_amplitude(t_pk, a_pk, t_end, WINDOW)
after = t_pk >= T_WAKE
if not after.any():
    raise meas.MeasError("window: no envelope point after WAKE")
over = (a_pk[after].max() / amp - 1) * 100
t_su = meas.startup_time(t_pk, a_pk, T_WAKE, t_end, WINDOW)
f = meas.zc_frequency(t, vd, t_end - WINDOW, t_end, min_window=WINDOW)
ib = meas.cycle_mean(t, il1 + il2, t_end - WINDOW, t_end, 1 / f)

try:
    _, per, _ = meas.div_ratio(t, d4p - d4n, vd, t_end - WINDOW, t_end)
    div_worst, div_why = float(per[np.argmax(np.abs(per - 4.0))]), ""
except meas.MeasError as e:
    div_worst, div_why = None, str(e)

volts = devv.pair_voltages(d, PAIRS, T_WAKE, t_end)
label, vmax = devv.worst(volts)

print(f"vdev_max_v = {vmax:.4f}")
print(f"amplitude_v = {amp:.4f}")
print(f"overshoot_pct = {over:.2f}")
print(f"startup_ns = {t_su * 1e9:.3f}")
print(f"ib_ma = {ib * 1e3:.4f}")
print(f"freq_ghz = {f / 1e9:.4f}")
if div_worst is None:
    print(f"# div_ratio not printed: {div_why}")
else:
    print(f"div_ratio = {div_worst:.4f}")
print(f"# vdev_max_v is set by {label}")
for k in sorted({td.kind(lb) for lb in volts}):
    lb, v = devv.worst({x: y for x, y in volts.items() if td.kind(x) == k})
    print(f"# worst {k}: {v:.4f} V ({lb})")
