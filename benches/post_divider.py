"""Post script of the divider bench: reads divider.raw in $SIGNOFF_DIR and prints

div_ratio      the DIV4 period farthest from 4 input periods over 20-40 ns, in input periods
               (meas.div_ratio: rising crossings of d4p - d4n against those of lo_p - lo_n,
               the buffer's output at the deck's fin): 4 only when every period is 4; 2 when
               the chain divides by 2; when DIV4 makes fewer than two rising crossings there
               (no division) the script fails (meas.MeasError) and the run gives no figure
div_start_ns   the end of the last DIV4 period that is off 4 input periods by more than 2%,
               from t = 0; printed only when every DIV4 period over 20-40 ns is within 2% of 4
s1_swing_v     the first stage's slave output, diff peak over 20-40 ns (information: the
               second stage's clock)
lo_swing_v     the buffer's output, diff peak over 20-40 ns (information)
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402

T0, T1 = 20e-9, 40e-9   # the judged span: the deck runs 40 ns

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "divider.raw"))
t, p, n, s1p, s1n, lop, lon = meas.require(
    d, ["time", "v(d4p)", "v(d4n)", "v(xpre.s1_p)", "v(xpre.s1_n)", "v(lo_p)", "v(lo_n)"])
w = (t >= T0) & (t <= T1)
vd, vlo = p - n, lop - lon
print(f"s1_swing_v = {np.max(np.abs(s1p[w] - s1n[w])):.4f}")
print(f"lo_swing_v = {np.max(np.abs(vlo[w])):.4f}")
print(f"# d4p - d4n peaks at {np.max(np.abs(vd[w])):.4f} V over 20-40 ns")
_, per, _ = meas.div_ratio(t, vd, vlo, T0, T1)
print(f"div_ratio = {float(per[np.argmax(np.abs(per - 4.0))]):.4f}")
if np.max(np.abs(per - 4.0)) > 0.02 * 4:
    print(f"# DIV4 periods over 20-40 ns from {per.min():.3f} to {per.max():.3f} input periods: "
          "not every one is 4; div_start_ns not printed")
    sys.exit(0)
_, per_all, rise = meas.div_ratio(t, vd, vlo, 0.0, T1)
bad = np.nonzero(np.abs(per_all - 4.0) > 0.02 * 4)[0]
print(f"div_start_ns = {(rise[bad[-1] + 1] * 1e9 if bad.size else 0.0):.3f}")
print(f"# {per.size} DIV4 periods over 20-40 ns, {per.min():.4f} to {per.max():.4f} input periods")
