"""Post script of the noise bench: reads noise.raw (ngspice's noise1 plot at 1 MHz) and
prints vbias_nv, the output noise density of vbias in nV/rtHz, and the three largest
contributors by name and share (DR-7). An estimate: the pair is at its DC point.
A missing spectrum, or a plot with no per-device contributions, fails the run."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402

# ngspice names two flicker generators of one PSP device alike: keep both (NAME#2)
d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "noise.raw"), keep_duplicates=True)
onoise = meas.require(d, "onoise_spectrum")
v = float(np.abs(np.atleast_1d(onoise))[0])
names = [k for k in d if k.startswith("onoise_") and k != "onoise_spectrum"]
# a device with several generators has a total (onoise_DEV) and one vector per
# generator (onoise_DEV_GEN): count the totals only
totals = [k for k in names if not any(k != o and k.startswith(o + "_") for o in names)
          and "#" not in k]
parts = {k[len("onoise_"):]: float(np.abs(np.atleast_1d(d[k]))[0]) ** 2 for k in totals}
if not parts:
    raise meas.MeasError("noise: the plot holds no per-device contributions")
total = sum(parts.values())
if not np.isclose(total, v * v, rtol=0.05):
    raise meas.MeasError(f"noise: the contributions sum to {np.sqrt(total):.4g} V/rtHz, "
                         f"the spectrum reads {v:.4g}")
print(f"vbias_nv = {v * 1e9:.4f}")
for k, (name, p) in enumerate(sorted(parts.items(), key=lambda kv: -kv[1])[:3], 1):
    print(f"# contributor {k}: {name} {np.sqrt(p) * 1e9:.3f} nV/rtHz, {p / total * 100:.1f}% of the power")
    print(f"vbias_top{k}_pct = {p / total * 100:.2f}")
