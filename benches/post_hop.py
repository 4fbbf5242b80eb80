"""Post script of the hop bench: reads hop.raw in $SIGNOFF_DIR and prints

settle_ns      worst of the two hops: last instant after the hop at which the envelope is
               outside +-5% of its final value (mean over the last 100 ns before the next
               hop or the end), from the hop
ripple_pct     worst of the two hops: (max - min)/mean of the envelope from 30 ns after the
               hop (the settle limit) to the next hop or the end
vdev_max_v     the worst device voltage on the tank nodes over the whole run from WAKE,
               against the sg13_lv cards' 1.6 V: max |v(a) - v(b)| over every terminal
               pair of benches/tank_devices.py (pair, varactor, bank, amp_ctl); the log
               names the pair that set it (design review RV-12)
env_peak_pct   worst of the two hops: the envelope's highest between the hop and its settle
               instant over the final value, less 1, in %
env_dip_pct    worst of the two hops: 1 less the envelope's lowest there over the final, in %

The ripple window starts at a fixed 30 ns after each hop, never at the settle instant
(DR-5), and runs to the next hop, so a ring that is still decaying 30 to 130 ns after a
hop is caught (second review, case 1). Figures per hop are printed too.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402
from meas import devv  # noqa: E402
import tank_devices as td  # noqa: E402

T_WAKE = 10e-9                                  # harness .param twake
HOPS = [(100e-9, 230e-9), (230e-9, 360e-9)]    # (hop, next hop or end), the deck's PWL
SETTLE = 30e-9
FINAL = 100e-9                                  # settle's final window (architecture)
PAIRS = td.pair() + td.varactor() + td.bank() + td.amp_ctl()

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "hop.raw"))
t, vp, vn = meas.require(d, ["time", "v(xdut.tank_p)", "v(xdut.tank_n)"])
if t[-1] < HOPS[-1][1] * (1 - 1e-6):
    raise meas.MeasError(f"hop: the record ends at {t[-1]:.4g} s, before {HOPS[-1][1]:.4g} s")
t_pk, a_pk = meas.envelope(t, vp - vn)
label, vmax = devv.worst(devv.pair_voltages(d, PAIRS, T_WAKE, HOPS[-1][1]))
settles, ripples, peaks, dips = [], [], [], []
for k, (t_hop, t_next) in enumerate(HOPS, 1):
    s = meas.settle_time(t_pk, a_pk, t_hop, t_next, final_window=FINAL)
    r = meas.ripple_pct(t_pk, a_pk, t_hop + SETTLE, t_next)
    final = meas.final_amplitude(t_pk, a_pk, t_next, FINAL)
    pk, dp = meas.hop_excursion_pct(t_pk, a_pk, t_hop, s, final)
    settles.append(s)
    ripples.append(r)
    peaks.append(pk)
    dips.append(dp)
    print(f"settle_hop{k}_ns = {s * 1e9:.3f}")
    print(f"ripple_hop{k}_pct = {r:.3f}")
    print(f"env_peak_hop{k}_pct = {pk:.2f}")
    print(f"env_dip_hop{k}_pct = {dp:.2f}")
print(f"settle_ns = {max(settles) * 1e9:.3f}")
print(f"ripple_pct = {max(ripples):.3f}")
print(f"vdev_max_v = {vmax:.4f}")
print(f"env_peak_pct = {max(peaks):.2f}")
print(f"env_dip_pct = {max(dips):.2f}")
print(f"# vdev_max_v is set by {label}")
