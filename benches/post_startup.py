"""Post script of the startup bench: reads startup.raw in $SIGNOFF_DIR and prints

startup_ns   last instant after WAKE at which the envelope leaves +-1 dB of final, from WAKE
amplitude_v  final differential amplitude, zero-peak: mean envelope over the last 100 ns
power_mw     VDD x I(VDD) of the macro, cycle-averaged over the last 100 ns (the bench's
             IREF comes from its own source and is not counted)
vcm_v        mean tail node over the last 100 ns (DR-1)
bias_ns      from WAKE until the cycle-averaged tail current (the two coil currents)
             first reaches 90% of its final value (DR-4)
ib_ma        the tail current: cycle mean of the two coil currents over the last 100 ns
freq_ghz     oscillation frequency over the last 100 ns (code 1000, VTUNE as the deck sets it)
conduction_deg  the pair's conduction angle (review RV-1): the share of each period in which
             a pair device carries more than 10% of that period's peak current, times 360;
             mean over the whole periods of the last 100 ns, the larger of the two devices.
             Drain currents from the deck's sense copies of the pair devices
i1_over_ib   fundamental amplitude of i(drain p) - i(drain n) over ib (class-B hard
             switching 4/pi = 1.27, ideal class-C 2), same periods
vdev_max_v   the worst device voltage on the tank nodes over the whole run from WAKE, the
             wake's overshoot included (review RV-2, RV-8), against the sg13_lv model cards'
             1.6 V: max |v(a) - v(b)| over every terminal pair of benches/tank_devices.py
             (the pair; the varactor, pMOS on its bias line vb with gates AC-coupled to the tank:
             |gate - vb|; every bank switch; the amplitude control's detector)
               vdev_pair_v, vdev_varactor_v, vdev_bank_v, vdev_detector_v: each group's worst
             the log names the pair that set it

Definitions: architecture, section Benches. Any measurement that does not trigger raises
and the script exits non-zero with no figure printed for it.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402
from meas import devv  # noqa: E402
import tank_devices as td  # noqa: E402

T_WAKE = 10e-9   # the deck's WAKE edge (.param twake)
WINDOW = 100e-9

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "startup.raw"))
t, vp, vn, idd, vdd, vcm, il1, il2 = meas.require(d, [
    "time", "v(xdut.tank_p)", "v(xdut.tank_n)", "i(vdd)", "v(vdd)",
    "v(xdut.xcore.vcm)", "i(l.xdut.xtank.l1)", "i(l.xdut.xtank.l2)"])
gp, gn, ip, in_, vtune = meas.require(d, [
    "v(xdut.xcore.xpair.gp)", "v(xdut.xcore.xpair.gn)",
    "i(@n.xsp.nsg13_lv_nmos[ids])", "i(@n.xsn.nsg13_lv_nmos[ids])", "v(vtune)"])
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

t0 = t_end - WINDOW
cond = max(meas.conduction_angle(t, ip, t0, t_end, period),
           meas.conduction_angle(t, in_, t0, t_end, period))
i1_ib = meas.i1_over_ib(t, ip, in_, ib_final, t0, t_end, period)

volts = devv.pair_voltages(d, td.pair() + td.varactor() + td.bank() + td.amp_ctl(), T_WAKE, t_end)
label, vmax = devv.worst(volts)
group = {k: devv.worst({x: y for x, y in volts.items() if td.kind(x) == k})[1]
         for k in ("pair", "varactor", "bank", "detector")}

print(f"startup_ns = {t_su * 1e9:.3f}")
print(f"amplitude_v = {amp:.4f}")
print(f"power_mw = {p * 1e3:.3f}")
print(f"vcm_v = {vcm_avg:.4f}")
print(f"bias_ns = {t_bias * 1e9:.3f}")
print(f"ib_ma = {ib_final * 1e3:.4f}")
print(f"freq_ghz = {f / 1e9:.4f}")
print(f"conduction_deg = {cond:.1f}")
print(f"i1_over_ib = {i1_ib:.4f}")
print(f"vdev_max_v = {vmax:.4f}")
for k, v in group.items():
    print(f"vdev_{k}_v = {v:.4f}")
print(f"# vdev_max_v is set by {label} (VTUNE {float(vtune[-1]):.3f} V)")
