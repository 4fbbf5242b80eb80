"""Post script of the bank's block deck (benches/blk_bank.sp): reads blk_bank.raw in
$SIGNOFF_DIR and prints, in ns from the code edge (0111 -> 1000 at 20 ns: bit 3 on, bits
0-2 off; back at 60 ns: bits 0-2 on, bit 3 off):

pd_on_ns        the turning-on bit's pull-down line crosses VDD/2 (bit 3; bit 0 on the way back)
node_half_ns    its switch nodes' cycle mean falls under VDD/2 (bit 3's mp; bit 0's)
node_low_ns     the same under 0.1 VDD
g_on_ns         the turning-on bits' switch gates rise through VDD/2 (the last of them)
g_off_ns        the turning-off bits' switch gates fall through VDD/2 (the first of them)
mbb_ns          g_off_ns less the last g_on_ns: a bit turning off opens that long after the
                bits turning on close (make-before-break: positive)
cm_mv           the tank's common mode, (v(tank_p) + v(tank_n))/2 - VDD, its largest
                excursion within 15 ns of either edge

each with _up (the first edge) and _down (the second). Any measurement that does not
trigger raises, and the script exits non-zero with no figure printed for it.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402

EDGES = [("up", 20e-9, [3], [0, 1, 2]), ("down", 60e-9, [0, 1, 2], [3])]  # (name, edge, bits on, bits off)
PERIOD = 1 / 2.44e9

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "blk_bank.raw"))
names = ["time", "v(tank_p)", "v(tank_n)", "v(code3)", "v(xb.m3p)", "v(xb.m0p)",
         "v(xb.g0)", "v(xb.g1)", "v(xb.g2)", "v(xb.g3)", "v(xb.pd0)", "v(xb.pd3)"]
t, vp, vn, c3, m3p, m0p, g0, g1, g2, g3, pd0, pd3 = meas.require(d, names)
vdd = float(np.max(c3))
g = [g0, g1, g2, g3]
pd = {0: pd0, 3: pd3}
node = {0: m0p, 3: m3p}
out = []
for name, te, on, offs in EDGES:
    def after(y, level, rising):
        return (meas.crossing_time(t, y, level, rising, te) - te) * 1e9
    first = on[0]                                      # the bit whose line and nodes are saved
    tm, mm = meas.moving_cycle_mean(t, node[first], PERIOD)
    half = (meas.crossing_time(tm, mm, vdd / 2, False, te) - te) * 1e9
    low = (meas.crossing_time(tm, mm, 0.1 * vdd, False, te) - te) * 1e9
    g_on = max(after(g[k], vdd / 2, True) for k in on)
    g_off = min(after(g[k], vdd / 2, False) for k in offs)
    sel = (t > te) & (t < te + 15e-9)
    cm = (vp + vn)[sel] / 2 - vdd
    out += [f"pd_on_{name}_ns = {after(pd[first], vdd / 2, True):.3f}",
            f"node_half_{name}_ns = {half:.3f}", f"node_low_{name}_ns = {low:.3f}",
            f"g_on_{name}_ns = {g_on:.3f}", f"g_off_{name}_ns = {g_off:.3f}",
            f"mbb_{name}_ns = {g_off - g_on:.3f}",
            f"cm_{name}_mv = {np.max(np.abs(cm)) * 1e3:.1f}"]
print("\n".join(out))
