"""pilot-wake measurements: ngspice raw files, envelope, timing, frequency, power, corners.

numpy and scipy only. Every function raises MeasError (a ValueError) when its
measurement never triggers or its input cannot be measured; none returns NaN,
zero or an old value in its place. The definitions are those of
the architecture (pilot-wake: architecture and budgets), section "Benches".

A bench post script runs as `python3 benches/post_X.py` from the project root
and finds this package by putting the root on sys.path:

    import os, sys
    ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sys.path.insert(0, ROOT)
    import meas

    d = meas.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "startup.raw"))
    t, vp, vn = meas.require(d, ["time", "v(tank_p)", "v(tank_n)"])
    t_pk, a_pk = meas.envelope(t, vp - vn)
    print(f"startup_ns = {meas.startup_time(t_pk, a_pk, 10e-9, t[-1]) * 1e9:.3f}")

Let MeasError propagate: the script then exits non-zero and prints no
figure, and the run fails, as a measurement that never triggers must.
"""

from .corners import worst
from .divide import div_ratio
from .envelope import envelope, zero_crossings
from .errors import MeasError
from .freq import zc_frequency
from .pair import conduction_angle, fundamental, i1_over_ib, window_max
from .power import cycle_mean, moving_cycle_mean, rise_time_to
from .raw import RawPlot, read_raw, read_raw_all, require
from .timing import (crossing_time, final_amplitude, hop_excursion_pct, ripple_pct,
                     settle_time, startup_time)

__all__ = [
    "MeasError", "RawPlot", "read_raw", "read_raw_all", "require",
    "envelope", "zero_crossings", "final_amplitude", "startup_time",
    "settle_time", "ripple_pct", "hop_excursion_pct", "crossing_time", "zc_frequency",
    "cycle_mean", "moving_cycle_mean", "rise_time_to", "worst", "div_ratio",
    "conduction_angle", "fundamental", "i1_over_ib", "window_max",
]
