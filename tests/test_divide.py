"""meas.div_ratio: synthetic divider outputs against a known clock."""
import numpy as np
import pytest

import meas

F = 2.5e9
T = np.linspace(0, 40e-9, 40001)
CLK = np.sin(2 * np.pi * F * T)


def _square(div, phase=0.3):
    return np.sign(np.sin(2 * np.pi * F / div * T + phase)) * 0.25


@pytest.mark.parametrize("div", [4, 2])
def test_ratio_of_a_clean_divider(div):
    r, per, rise = meas.div_ratio(T, _square(div), CLK, 20e-9, 40e-9)
    assert r == pytest.approx(div, abs=2e-3)
    assert np.all(np.abs(per - div) < 2e-3)
    assert rise.size == per.size + 1


def test_both_polarities_read_the_same():
    a = meas.div_ratio(T, _square(4), CLK, 20e-9, 40e-9)[0]
    b = meas.div_ratio(T, -_square(4), -CLK, 20e-9, 40e-9)[0]
    assert a == pytest.approx(b, abs=2e-3)


def test_a_stopped_divider_raises():
    with pytest.raises(meas.MeasError):
        meas.div_ratio(T, np.full_like(T, 0.01), CLK, 20e-9, 40e-9)


def test_a_missed_edge_shows_in_the_periods():
    y = _square(4)
    y[(T > 30e-9) & (T < 31.6e-9)] = 0.25          # one low half-period lost
    r, per, _ = meas.div_ratio(T, y, CLK, 20e-9, 40e-9)
    assert per.max() > 4.5


def test_a_stopped_clock_raises():
    with pytest.raises(meas.MeasError):
        meas.div_ratio(T, _square(4), np.zeros_like(T) + 0.1, 20e-9, 40e-9)


def test_a_window_outside_the_record_raises():
    with pytest.raises(meas.MeasError):
        meas.div_ratio(T, _square(4), CLK, 20e-9, 50e-9)
