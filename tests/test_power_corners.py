"""Cycle means, bias rise time and worst-corner picks."""

import numpy as np
import pytest

import meas
from synth import F0, grid

P = 1 / F0


@pytest.fixture(scope="module")
def t():
    return grid(300e-9, seed=3)


def test_cycle_mean_removes_the_carrier(t):
    w = 2 * np.pi * F0 * t
    i = 6.3e-3 + 2e-3 * np.sin(w + 0.2) + 1e-3 * np.sin(2 * w)      # the supply current
    got = meas.cycle_mean(t, i, 100.1e-9, 300e-9, P)
    assert got == pytest.approx(6.3e-3, rel=1e-6)
    with pytest.raises(meas.MeasError):
        meas.cycle_mean(t, i, 200e-9, 200.2e-9, P)                  # under one period
    with pytest.raises(meas.MeasError):
        meas.cycle_mean(t, i, 200e-9, 400e-9, P)                    # past the record


@pytest.mark.parametrize("sign", [+1, -1])
def test_rise_time_of_a_cycle_averaged_current(t, sign):
    # tail current rising with 3 ns from a wake at 10 ns, plus a carrier ripple at 2 F0
    # from the wake on; ngspice gives a supply's i(vdd) negative, hence both signs.
    # (A ripple proportional to the rising current would leave a bias of about
    # slope x P/(4 pi) x its depth in the per-cycle mean: 16 ps here at 50 % depth.)
    t_wake, tau, i_f = 10e-9, 3e-9, 2.5e-3
    x = np.clip(t - t_wake, 0, None)
    ripple = 0.5 * i_f * np.sin(4 * np.pi * F0 * t) * (t > t_wake)
    i = sign * (i_f * -np.expm1(-x / tau) + ripple)
    tm, avg = meas.moving_cycle_mean(t, i, P)
    final = meas.cycle_mean(t, i, 200e-9, 300e-9, P)
    assert final == pytest.approx(sign * i_f, rel=1e-6)
    got = meas.rise_time_to(tm, avg, t_wake, final, frac=0.9)
    assert got == pytest.approx(tau * np.log(10), abs=10e-12)
    with pytest.raises(meas.MeasError):
        meas.rise_time_to(tm, avg, t_wake, 2 * final)               # never reaches 90 %
    with pytest.raises(meas.MeasError):
        meas.rise_time_to(tm, avg, t_wake, 0.0)


@pytest.mark.parametrize("order", [+1, -1])
def test_worst_corner_either_order(order):
    startup = dict(list({"tt": 24.1, "ss_cold": 31.5, "ss_hot": 36.2, "ff_hot": 19.8}.items())[::order])
    amplitude = dict(list({"tt": 0.61, "ss_cold": 0.47, "ss_hot": 0.44, "ff_hot": 0.72}.items())[::order])
    assert meas.worst(startup, "max") == ("ss_hot", 36.2)
    assert meas.worst(startup, "min") == ("ff_hot", 19.8)
    assert meas.worst(amplitude, "min") == ("ss_hot", 0.44)
    assert meas.worst(amplitude, "max") == ("ff_hot", 0.72)


def test_worst_two_unequal_values_both_orders():
    for a, b in ((1.0, 2.0), (2.0, 1.0)):
        v = {"x": a, "y": b}
        hi, lo = ("x", "y") if a > b else ("y", "x")
        assert meas.worst(v, "max") == (hi, max(a, b))
        assert meas.worst(v, "min") == (lo, min(a, b))


@pytest.mark.parametrize("values,sense", [
    ({}, "max"),
    ({"tt": 1.0, "ss_hot": float("nan")}, "max"),
    ({"tt": float("nan"), "ss_hot": 1.0}, "min"),
    ({"tt": 1.0, "ss_hot": float("inf")}, "min"),
    ({"tt": None}, "max"),
    ({"tt": 1.0}, "worst"),
])
def test_worst_refuses(values, sense):
    with pytest.raises(meas.MeasError):
        meas.worst(values, sense)
