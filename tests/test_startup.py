"""Envelope, final amplitude and start-up time on synthetic carriers with known envelopes."""

import numpy as np
import pytest

import meas
from synth import F0, carrier, exp_rise, grid, logistic

T_WAKE, T_END = 10e-9, 400e-9
A = 0.6
DB1 = 10 ** (-1 / 20)          # 1 dB below final


@pytest.fixture(scope="module")
def t():
    return grid(T_END)


def test_envelope_of_a_steady_tone(t):
    vd = carrier(t, A)
    t_pk, a_pk = meas.envelope(t, vd)
    # one point per half-cycle, every one within 1e-5 of the amplitude
    assert t_pk.size == pytest.approx(2 * F0 * T_END, abs=2)
    np.testing.assert_allclose(a_pk, A, rtol=1e-5)
    # the peaks sit a quarter period after the crossings, half a period apart
    np.testing.assert_allclose(np.diff(t_pk), 0.5 / F0, rtol=1e-3)
    # same envelope for either polarity
    np.testing.assert_allclose(meas.envelope(t, -vd)[1], a_pk, rtol=1e-12)


@pytest.mark.parametrize("tau", [3e-9, 8e-9])
def test_startup_exponential(t, tau):
    vd = carrier(t, exp_rise(t, A, T_WAKE, tau))
    t_pk, a_pk = meas.envelope(t, vd)
    expected = -tau * np.log(1 - DB1)                   # A (1 - e^-x/tau) = A 10^(-1/20)
    got = meas.startup_time(t_pk, a_pk, T_WAKE, T_END)
    assert got == pytest.approx(expected, abs=10e-12)
    assert meas.final_amplitude(t_pk, a_pk, T_END) == pytest.approx(A, rel=1e-5)


def test_startup_logistic_from_1mv(t):
    tau, a0 = 2.5e-9, 1e-3
    vd = carrier(t, logistic(t, A, a0, T_WAKE, tau))
    t_pk, a_pk = meas.envelope(t, vd)
    k = A / a0 - 1
    expected = tau * np.log(k / (1 / DB1 - 1))          # A / (1 + k e^-x/tau) = A 10^(-1/20)
    got = meas.startup_time(t_pk, a_pk, T_WAKE, T_END)
    assert got == pytest.approx(expected, abs=10e-12)


def test_startup_overshoot_uses_the_upper_bound(t):
    # rises fast, overshoots by 30 %, decays back with 10 ns: the last exit is through +1 dB
    tau_r, tau_o, over = 1e-9, 10e-9, 0.3
    x = np.clip(t - T_WAKE, 0, None)
    amp = A * (-np.expm1(-x / tau_r)) * (1 + over * np.exp(-x / tau_o))
    t_pk, a_pk = meas.envelope(t, carrier(t, amp))
    expected = tau_o * np.log(over / (1 / DB1 - 1))     # 1 + 0.3 e^-x/tau_o = 10^(1/20)
    assert meas.startup_time(t_pk, a_pk, T_WAKE, T_END) == pytest.approx(expected, abs=20e-12)


def test_flat_zero_never_triggers(t):
    with pytest.raises(meas.MeasError):
        meas.envelope(t, np.zeros_like(t))
    with pytest.raises(meas.MeasError):
        meas.envelope(t, np.full_like(t, 0.5))        # constant: no crossing
    # a flat zero envelope handed to the timing: no oscillation
    t_pk = np.arange(0, T_END, 0.5 / F0)
    with pytest.raises(meas.MeasError, match="no oscillation"):
        meas.startup_time(t_pk, np.zeros_like(t_pk), T_WAKE, T_END)


def test_too_small_to_be_oscillation(t):
    t_pk, a_pk = meas.envelope(t, carrier(t, exp_rise(t, 5e-3, T_WAKE, 5e-9)))
    with pytest.raises(meas.MeasError, match="no oscillation"):
        meas.startup_time(t_pk, a_pk, T_WAKE, T_END)


def test_never_within_1db(t):
    # still ramping at the end: the last envelope points are more than 1 dB off the mean
    t_pk, a_pk = meas.envelope(t, carrier(t, A * np.clip(t - T_WAKE, 0, None) / T_END))
    with pytest.raises(meas.MeasError, match="outside"):
        meas.startup_time(t_pk, a_pk, T_WAKE, T_END)


def test_oscillation_lost_before_the_end(t):
    # grows, then dies at 250 ns: the final window has no envelope to average
    amp = exp_rise(t, A, T_WAKE, 5e-9) * (t < 250e-9)
    t_pk, a_pk = meas.envelope(t, carrier(t, amp))
    with pytest.raises(meas.MeasError):
        meas.final_amplitude(t_pk, a_pk, T_END)
    with pytest.raises(meas.MeasError):
        meas.startup_time(t_pk, a_pk, T_WAKE, T_END)
