"""Conduction angle, current fundamental and window maximum on synthetic pair currents."""

import numpy as np
import pytest

import meas
from synth import F0, grid

T0 = 1 / F0
T_END = 200e-9
T_FROM = T_END - 100e-9


@pytest.fixture(scope="module")
def t():
    return grid(T_END)


def square_law_pulses(t, phi, peak=1e-3, phase=0.0):
    """One class-C device: peak x ((cos x - cos phi)/(1 - cos phi))^2 where positive."""
    c = np.cos(2 * np.pi * F0 * t + phase)
    u = np.clip(c - np.cos(phi), 0.0, None) / (1 - np.cos(phi))
    return peak * u * u


@pytest.mark.parametrize("phi_deg", [60.0, 90.0, 120.0])
def test_conduction_angle_of_square_law_pulses(t, phi_deg):
    phi = np.radians(phi_deg)
    i = square_law_pulses(t, phi)
    # above 10% of the peak where cos x > cos phi + sqrt(0.1)(1 - cos phi)
    expected = 2 * np.degrees(np.arccos(np.cos(phi) + np.sqrt(0.1) * (1 - np.cos(phi))))
    got = meas.conduction_angle(t, i, T_FROM, T_END, T0)
    assert got == pytest.approx(expected, abs=0.3)
    # a 30% threshold is narrower
    assert meas.conduction_angle(t, i, T_FROM, T_END, T0, frac=0.3) < got


def test_conduction_angle_of_hard_switching(t):
    # current steered fully to one side for half of each period, with ~20 ps edges
    # centred on the zero crossings: above 10% of the peak where sin x > -0.8 s
    s = np.sin(2 * np.pi * F0 * 10e-12)
    i = 2e-3 * np.clip(0.5 + np.sin(2 * np.pi * F0 * t) / (2 * s), 0, 1)
    expected = 180.0 + 2 * np.degrees(np.arcsin(0.8 * s))
    got = meas.conduction_angle(t, i, T_FROM, T_END, T0)
    assert got == pytest.approx(expected, abs=0.1)
    assert got > 180.0


def test_conduction_angle_never_conducts(t):
    with pytest.raises(meas.MeasError, match="no positive current"):
        meas.conduction_angle(t, np.zeros_like(t), T_FROM, T_END, T0)
    with pytest.raises(meas.MeasError, match="outside"):
        meas.conduction_angle(t, square_law_pulses(t, 1.0), T_FROM, T_END + 1e-9, T0)
    with pytest.raises(meas.MeasError, match="shorter"):
        meas.conduction_angle(t, square_law_pulses(t, 1.0), T_END - 0.5 * T0, T_END, T0)


def test_fundamental_of_a_tone_with_harmonics(t):
    w = 2 * np.pi * F0
    y = 1e-3 + 3e-3 * np.sin(w * t + 0.7) + 1e-3 * np.cos(3 * w * t)
    assert meas.fundamental(t, y, T_FROM, T_END, T0) == pytest.approx(3e-3, rel=1e-4)


def test_i1_over_ib_class_b_and_class_c(t):
    ib = 2e-3
    # class B, hard switching: i_p - i_n = +-IB, fundamental 4/pi IB
    x = np.sin(2 * np.pi * F0 * t)
    sq = np.clip(x / np.sin(2 * np.pi * F0 * 2e-12), -1, 1)
    i_p, i_n = ib * (1 + sq) / 2, ib * (1 - sq) / 2
    assert meas.i1_over_ib(t, i_p, i_n, ib, T_FROM, T_END, T0) == pytest.approx(
        4 / np.pi, rel=3e-3)
    # class C: square-law pulses of half-angle 60 deg, scaled to a mean of IB/2 each
    phi = np.radians(60.0)
    p = square_law_pulses(t, phi)
    n = square_law_pulses(t, phi, phase=np.pi)
    k = ib / 2 / meas.cycle_mean(t, p, T_FROM, T_END, T0)
    got = meas.i1_over_ib(t, k * p, k * n, ib, T_FROM, T_END, T0)
    # the same ratio from a fine uniform grid of one period
    th = np.linspace(-np.pi, np.pi, 200001)
    u = np.clip(np.cos(th) - np.cos(phi), 0, None) ** 2
    expected = 2 * np.trapezoid(u * np.cos(th), th) / np.trapezoid(u, th)
    assert 4 / np.pi < got < 2
    assert got == pytest.approx(expected, rel=2e-3)
    with pytest.raises(meas.MeasError, match="not positive"):
        meas.i1_over_ib(t, p, n, 0.0, T_FROM, T_END, T0)


def test_window_max(t):
    v = 1.2 + 0.3 * np.sin(2 * np.pi * F0 * t) * (t > T_FROM)
    assert meas.window_max(t, v, T_FROM, T_END) == pytest.approx(1.5, abs=1e-4)
    # before the window the signal is flat: the maximum there is the flat level
    assert meas.window_max(t, v, 0.0, T_FROM - 1e-9) == pytest.approx(1.2, abs=1e-9)
    with pytest.raises(meas.MeasError, match="outside"):
        meas.window_max(t, v, T_FROM, T_END + 1e-9)
