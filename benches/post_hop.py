"""Post script of the hop bench: reads hop.raw in $SIGNOFF_DIR and prints

settle_ns   worst of the two hops: last instant after the hop at which the envelope is
            outside +-5% of its final value (mean over the last 100 ns before the next
            hop or the end), from the hop
ripple_pct  worst of the two hops: (max - min)/mean of the envelope from 30 ns after the
            hop (the settle limit) to the next hop or the end

The ripple window starts at a fixed 30 ns after each hop, never at the settle instant
(DR-5), and runs to the next hop, so a ring that is still decaying 30 to 100 ns after a
hop is caught (second review, case 1). Figures per hop are printed too.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402

HOPS = [(200e-9, 400e-9), (400e-9, 600e-9)]   # (hop, next hop or end), the deck's PWL
SETTLE = 30e-9

d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "hop.raw"))
t, vp, vn = meas.require(d, ["time", "v(xdut.tank_p)", "v(xdut.tank_n)"])
if t[-1] < HOPS[-1][1] * (1 - 1e-6):
    raise meas.MeasError(f"hop: the record ends at {t[-1]:.4g} s, before {HOPS[-1][1]:.4g} s")
t_pk, a_pk = meas.envelope(t, vp - vn)
settles, ripples = [], []
for k, (t_hop, t_next) in enumerate(HOPS, 1):
    s = meas.settle_time(t_pk, a_pk, t_hop, t_next)
    r = meas.ripple_pct(t_pk, a_pk, t_hop + SETTLE, t_next)
    settles.append(s)
    ripples.append(r)
    print(f"settle_hop{k}_ns = {s * 1e9:.3f}")
    print(f"ripple_hop{k}_pct = {r:.3f}")
print(f"settle_ns = {max(settles) * 1e9:.3f}")
print(f"ripple_pct = {max(ripples):.3f}")
