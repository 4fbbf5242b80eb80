"""Post script of the startup bench: reads startup.raw in $SIGNOFF_DIR and prints

startup_ns   last instant after WAKE at which the envelope leaves +-1 dB of final, from WAKE
amplitude_v  final differential amplitude, zero-peak: mean envelope over the last 100 ns
power_mw     VDD x I(VDD) of the macro, cycle-averaged over the last 100 ns (the bench's
             IREF comes from its own source and is not counted)
vcm_v        mean tail node over the last 100 ns (DR-1)
bias_ns      from WAKE until the cycle-averaged tail current (the two coil currents)
             first reaches 90% of its final value (DR-4)
freq_ghz     oscillation frequency over the last 100 ns (code 1000, mid-scale varactor)

Definitions: architecture, section Benches. Any measurement that does not trigger raises
and the script exits non-zero with no figure printed for it.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402

T_WAKE = 10e-9   # the deck's WAKE edge (.param twake)
WINDOW = 100e-9

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "startup.raw"))
t, vp, vn, idd, vdd, vcm, il1, il2 = meas.require(d, [
    "time", "v(xdut.tank_p)", "v(xdut.tank_n)", "i(vdd)", "v(vdd)",
    "v(xdut.xcore.vcm)", "i(l.xdut.xtank.l1)", "i(l.xdut.xtank.l2)"])
t_end = t[-1]
vd = vp - vn
t_pk, a_pk = meas.envelope(t, vd)
amp = meas.final_amplitude(t_pk, a_pk, t_end, WINDOW)
t_su = meas.startup_time(t_pk, a_pk, T_WAKE, t_end, WINDOW)
f = meas.zc_frequency(t, vd, t_end - WINDOW, t_end)
period = 1.0 / f
p = meas.cycle_mean(t, -idd * vdd, t_end - WINDOW, t_end, period)
vcm_avg = meas.cycle_mean(t, vcm, t_end - WINDOW, t_end, period)
itail = il1 + il2
ib_final = meas.cycle_mean(t, itail, t_end - WINDOW, t_end, period)
tm, ib_avg = meas.moving_cycle_mean(t, itail, period)
t_bias = meas.rise_time_to(tm, ib_avg, T_WAKE, ib_final, 0.9)

print(f"startup_ns = {t_su * 1e9:.3f}")
print(f"amplitude_v = {amp:.4f}")
print(f"power_mw = {p * 1e3:.3f}")
print(f"vcm_v = {vcm_avg:.4f}")
print(f"bias_ns = {t_bias * 1e9:.3f}")
print(f"ib_ma = {ib_final * 1e3:.4f}")
print(f"freq_ghz = {f / 1e9:.4f}")
