"""Post script of the divider bench: reads divider.raw in $SIGNOFF_DIR and prints

div_start_ns   the end of the last DIV4 period (rising crossings of d4p - d4n) that is off
               4 input periods by more than 2%, from t = 0; 0 if none is

Fails (no figure) when DIV4 makes fewer than 5 periods, or when its last period is still
off: the divider did not leave its balanced point, or does not divide by 4.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402

FIN = 2.44e9        # the deck's fin

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "divider.raw"))
t, p, n = meas.require(d, ["time", "v(d4p)", "v(d4n)"])
vd = p - n
rising = [tc for tc in meas.zero_crossings(t, vd) if np.interp(tc + 10e-12, t, vd) > 0]
if len(rising) < 6:
    raise meas.MeasError(f"divider: {len(rising)} rising DIV4 crossings in 40 ns, need 6 "
                         "(the divider did not leave its balanced point)")
ends = np.array(rising[1:])
err = np.abs(np.diff(rising) * FIN - 4.0)
if err[-1] > 0.02 * 4:
    raise meas.MeasError(f"divider: the last DIV4 period is {np.diff(rising)[-1] * FIN:.3f} input periods, not 4")
bad = np.nonzero(err > 0.02 * 4)[0]
print(f"div_start_ns = {(ends[bad[-1]] * 1e9 if bad.size else 0.0):.3f}")
print(f"# {len(rising) - 1} DIV4 periods, the last {np.diff(rising)[-1] * FIN:.4f} input periods")
