"""Post script of the loop bench: reads loop.raw in $SIGNOFF_DIR and prints

loop_tau_ns        from the step to the first 63% crossing of the cycle mean of vbias
loop_overshoot_pct its largest excursion beyond the final value, per cent of the step
loop_ugb_mhz       the loop's unity-gain frequency, from a two-pole fit (an estimate)
loop_pm_deg        its phase margin, from the same fit (an estimate)
loop_cnode_pf      the capacitance on vbias that the fit sees in the loop's band
loop_dv_mv         the step's final move of vbias
loop_fit_rms_pct   the fit's residual, per cent of the step

The step (10 uA at 160 ns) and its windows are the deck's. meas/loop.py has the model.
A response that does not move, never reaches 63%, or that the fit cannot describe fails
the run with no figure.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402
from meas.loop import loop_fit  # noqa: E402

T_STEP = 160e-9     # the deck's istep edge
I_STEP = 10e-6      # the deck's istep
T_END = 320e-9

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "loop.raw"))
t, vb, vp, vn = meas.require(d, ["time", "v(xdut.xcore.vbias)", "v(xdut.tank_p)", "v(xdut.tank_n)"])
if t[-1] < T_END * (1 - 1e-6):
    raise meas.MeasError(f"loop: the record ends at {t[-1]:.4g} s, before {T_END:.4g} s")
f = meas.zc_frequency(t, vp - vn, T_STEP - 100e-9, T_STEP)
tm, vb_avg = meas.moving_cycle_mean(t, vb, 1.0 / f)
r = loop_fit(tm, vb_avg, T_STEP, tm[-1], I_STEP)
print(f"loop_tau_ns = {r['tau'] * 1e9:.3f}")
print(f"loop_overshoot_pct = {r['overshoot_pct']:.2f}")
print(f"loop_ugb_mhz = {r['ugb_hz'] / 1e6:.2f}")
print(f"loop_pm_deg = {r['pm_deg']:.1f}")
print(f"loop_cnode_pf = {r['c_node'] * 1e12:.3f}")
print(f"loop_dv_mv = {r['delta'] * 1e3:.3f}")
print(f"loop_fit_rms_pct = {r['rms_pct']:.2f}")
print(f"# second pole of the fit {r['p2_hz'] / 1e6:.1f} MHz, wu {r['wu_hz'] / 1e6:.2f} MHz")
if r["p2_at_bound"]:
    print("# the fit finds no second pole under 100 x the unity gain: the step is first order, and "
          "loop_pm_deg is the first-order loop's 90 deg, an estimate that sees no RB-CB pole")
