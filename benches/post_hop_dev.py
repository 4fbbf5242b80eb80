"""Post script of the short hop bench (benches/hop_dev.sp): reads hop_dev.raw in
$SIGNOFF_DIR and prints

vdev_max_v       the worst device voltage on the tank nodes over the whole run from WAKE
                 (the wake, both hops), against the sg13_lv cards' 1.6 V: max |v(a) - v(b)|
                 over every terminal pair of benches/tank_devices.py (pair, varactor, bank,
                 amp_ctl); the log names the pair that set it
vdev_hopK_v      the same from hop K to the next hop or the end (information)
env_peak_pct     worst of the two hops: the envelope's highest between the hop and its
                 settle instant over the new code's final amplitude, less 1, in %
env_dip_pct      worst of the two hops: 1 less the envelope's lowest there over the final, in %
settle_hopK_ns   hop K's settle: last instant after the hop outside +-5% of the final value,
                 from the hop (information: the final here is the mean over the last 20 ns
                 before the next hop or the end, not the hop rows' 100 ns; benches/hop.sp
                 holds those rows)

Any measurement that does not trigger raises, and the script exits non-zero with no
figure printed for it.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402
from meas import devv  # noqa: E402
import tank_devices as td  # noqa: E402

T_WAKE = 10e-9                                 # harness .param twake
HOPS = [(60e-9, 110e-9), (110e-9, 160e-9)]    # (hop, next hop or end): the deck's th1, th2, tran
FINAL = 20e-9                                  # final window before the next hop or the end
PAIRS = td.pair() + td.varactor() + td.bank() + td.amp_ctl()

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "hop_dev.raw"))
t, vp, vn = meas.require(d, ["time", "v(xdut.tank_p)", "v(xdut.tank_n)"])
if t[-1] < HOPS[-1][1] * (1 - 1e-6):
    raise meas.MeasError(f"hop_dev: the record ends at {t[-1]:.4g} s, before {HOPS[-1][1]:.4g} s")
t_pk, a_pk = meas.envelope(t, vp - vn)

label, vmax = devv.worst(devv.pair_voltages(d, PAIRS, T_WAKE, HOPS[-1][1]))
lines = [f"vdev_max_v = {vmax:.4f}"]
notes = [f"# vdev_max_v is set by {label}"]
peaks, dips = [], []
for k, (t_hop, t_next) in enumerate(HOPS, 1):
    lb, v = devv.worst(devv.pair_voltages(d, PAIRS, t_hop, t_next))
    final = meas.final_amplitude(t_pk, a_pk, t_next, FINAL)
    s = meas.settle_time(t_pk, a_pk, t_hop, t_next, final_window=FINAL)
    pk, dp = meas.hop_excursion_pct(t_pk, a_pk, t_hop, s, final)
    peaks.append(pk)
    dips.append(dp)
    lines += [f"vdev_hop{k}_v = {v:.4f}", f"settle_hop{k}_ns = {s * 1e9:.3f}",
              f"env_peak_hop{k}_pct = {pk:.2f}", f"env_dip_hop{k}_pct = {dp:.2f}",
              f"final_hop{k}_v = {final:.4f}"]
    notes.append(f"# hop {k}: worst device {v:.4f} V ({lb})")
lines += [f"env_peak_pct = {max(peaks):.2f}", f"env_dip_pct = {max(dips):.2f}"]
print("\n".join(lines + notes))
