"""Hop settle and ripple (DR-5) on synthetic settling envelopes."""

import numpy as np
import pytest

import meas
from synth import carrier, grid

T_HOP, T_NEXT = 200e-9, 400e-9
SETTLE_LIMIT = 30e-9            # specification: within 5 % in <= 30 ns
A = 0.6


@pytest.fixture(scope="module")
def t():
    return grid(T_NEXT + 5e-9)


def hop_envelope(t, after):
    """Steady A before the hop, A * after(t - T_HOP) from it on."""
    x = t - T_HOP
    return np.where(x < 0, A, A * after(np.clip(x, 0, None)))


def env(t, after):
    return meas.envelope(t, carrier(t, hop_envelope(t, after)))


@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_exponential(t, sign):
    tau, step = 5e-9, 0.2
    t_pk, a_pk = env(t, lambda x: 1 + sign * step * np.exp(-x / tau))
    got = meas.settle_time(t_pk, a_pk, T_HOP, T_NEXT)
    assert got == pytest.approx(tau * np.log(step / 0.05), abs=20e-12)


def test_ripple_known_on_a_settling_tail(t):
    # settling tail plus a 20 MHz ripple of 1.0 % peak-to-peak
    tau, step, pp, fr = 5e-9, 0.2, 0.01, 20e6
    t_pk, a_pk = env(t, lambda x: 1 + step * np.exp(-x / tau)
                     + pp / 2 * np.sin(2 * np.pi * fr * x))
    ripple = meas.ripple_pct(t_pk, a_pk, T_HOP + SETTLE_LIMIT, T_NEXT)
    assert ripple == pytest.approx(100 * pp, abs=0.05)
    settle = meas.settle_time(t_pk, a_pk, T_HOP, T_NEXT)
    assert 6e-9 < settle < 8e-9
    # DR-5: a window opened at the settle instant reads the 5 % band itself
    assert meas.ripple_pct(t_pk, a_pk, T_HOP + settle, T_NEXT) > 5.0


def test_issue4_slow_ring_fails_the_ripple_row(t):
    # a 30 MHz ring starting at +-4.8 %, decaying with 60 ns: never outside 5 %, so
    # settle is 0, but it still rings by more than 2 % after the 30 ns limit
    t_pk, a_pk = env(t, lambda x: 1 + 0.048 * np.exp(-x / 60e-9) * np.sin(2 * np.pi * 30e6 * x))
    assert meas.settle_time(t_pk, a_pk, T_HOP, T_NEXT) == 0.0
    assert meas.ripple_pct(t_pk, a_pk, T_HOP + SETTLE_LIMIT, T_NEXT) > 2.0
    # the window of the last 100 ns alone would have passed it
    assert meas.ripple_pct(t_pk, a_pk, T_NEXT - 100e-9, T_NEXT) < 2.0


def test_quiet_hop(t):
    t_pk, a_pk = env(t, lambda x: np.ones_like(x))
    assert meas.settle_time(t_pk, a_pk, T_HOP, T_NEXT) == 0.0
    assert meas.ripple_pct(t_pk, a_pk, T_HOP + SETTLE_LIMIT, T_NEXT) < 1e-3


def test_never_settles(t):
    # the envelope is still sliding at the next hop
    t_pk, a_pk = env(t, lambda x: 1 + 0.5 * x / (T_NEXT - T_HOP))
    with pytest.raises(meas.MeasError, match="outside"):
        meas.settle_time(t_pk, a_pk, T_HOP, T_NEXT)


def test_ripple_window_too_short(t):
    t_pk, a_pk = env(t, lambda x: np.ones_like(x))
    with pytest.raises(meas.MeasError):
        meas.ripple_pct(t_pk, a_pk, T_HOP + 30e-9, T_HOP + 31e-9)   # ~5 points
    with pytest.raises(meas.MeasError):
        meas.ripple_pct(t_pk, a_pk, T_NEXT + 10e-9, T_NEXT + 100e-9)  # past the record


# RV-12: the envelope's highest and lowest from the hop to its settle instant


def test_excursion_overshoot_then_dip(t):
    # +12 % at once, decaying with 5 ns, and a dip of -30 % peaking at 8 ns
    def after(x):
        return 1 + 0.12 * np.exp(-x / 5e-9) - 0.30 * (x / 8e-9) * np.exp(1 - x / 8e-9)
    t_pk, a_pk = env(t, after)
    final = meas.final_amplitude(t_pk, a_pk, T_NEXT, 100e-9)
    s = meas.settle_time(t_pk, a_pk, T_HOP, T_NEXT)
    peak, dip = meas.hop_excursion_pct(t_pk, a_pk, T_HOP, s, final)
    # against the envelope the carrier was built with, at the half-cycles' peaks
    x = t_pk[(t_pk > T_HOP) & (t_pk <= T_HOP + s)] - T_HOP
    y = after(x) * A / final
    assert peak == pytest.approx(100 * (y.max() - 1), abs=0.3)
    assert dip == pytest.approx(100 * (1 - y.min()), abs=0.3)
    assert peak > 10 and dip > 25


def test_excursion_quiet_hop_reads_its_first_point(t):
    t_pk, a_pk = env(t, lambda x: np.ones_like(x))
    peak, dip = meas.hop_excursion_pct(t_pk, a_pk, T_HOP, 0.0, A)
    assert abs(peak) < 0.1 and abs(dip) < 0.1


def test_excursion_only_inside_the_settle(t):
    # a 20 % dip 2 ns after the hop, then a 4 % bump at 20 ns (inside the 5 % band):
    # the settle ends before the bump, so the peak does not see it
    def after(x):
        return (1 - 0.2 * np.exp(-((x - 2e-9) / 1e-9) ** 2)
                + 0.04 * np.exp(-((x - 20e-9) / 2e-9) ** 2))
    t_pk, a_pk = env(t, after)
    s = meas.settle_time(t_pk, a_pk, T_HOP, T_NEXT)
    assert s < 10e-9
    peak, dip = meas.hop_excursion_pct(t_pk, a_pk, T_HOP, s, A)
    assert peak < 1.0
    assert dip == pytest.approx(20.0, abs=0.5)


def test_excursion_reads_zero_on_the_side_it_never_reaches(t):
    # a pure dip: the envelope never rises over the final, so the peak reads 0, not < 0
    t_pk, a_pk = env(t, lambda x: 1 - 0.2 * np.exp(-((x - 2e-9) / 1e-9) ** 2))
    s = meas.settle_time(t_pk, a_pk, T_HOP, T_NEXT)
    peak, dip = meas.hop_excursion_pct(t_pk, a_pk, T_HOP, s, 1.05 * A)
    assert peak == 0.0
    assert dip > 20.0


def test_excursion_fails_loudly(t):
    t_pk, a_pk = env(t, lambda x: np.ones_like(x))
    with pytest.raises(meas.MeasError, match="no envelope point"):
        meas.hop_excursion_pct(t_pk, a_pk, t[-1], 0.0, A)
    with pytest.raises(meas.MeasError, match="not positive"):
        meas.hop_excursion_pct(t_pk, a_pk, T_HOP, 0.0, 0.0)
    with pytest.raises(meas.MeasError, match="negative"):
        meas.hop_excursion_pct(t_pk, a_pk, T_HOP, -1e-9, A)
