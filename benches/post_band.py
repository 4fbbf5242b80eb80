"""Post script of the band bench: reads band.raw in $SIGNOFF_DIR and prints

f_code0_ghz   frequency at code 0 (the top of the band), 45 to 160 ns
f_code15_ghz  frequency at code 15 (the bottom), 195 to 310 ns

Interpolated zero crossings of both polarities over >= 100 ns (architecture, Benches).
The code steps at 160 ns (WAKE at 10 ns plus 150 ns); the bank's switch nodes settle
with ~5 ns, so the second window starts 35 ns later.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "band.raw"))
t, vp, vn = meas.require(d, ["time", "v(xdut.tank_p)", "v(xdut.tank_n)"])
vd = vp - vn
if t[-1] < 309e-9:
    raise meas.MeasError(f"band: the record ends at {t[-1]:.4g} s, before 310 ns")
f0 = meas.zc_frequency(t, vd, 45e-9, 160e-9)
f15 = meas.zc_frequency(t, vd, 195e-9, 310e-9)
print(f"f_code0_ghz = {f0 / 1e9:.4f}")
print(f"f_code15_ghz = {f15 / 1e9:.4f}")
