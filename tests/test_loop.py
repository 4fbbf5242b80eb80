"""The bias loop's step figures and two-pole fit (meas/loop.py) on synthetic responses."""

import numpy as np
import pytest
from scipy import signal

from meas import MeasError
from meas.loop import loop_fit, phase_margin, step_figures

T_STEP, T_END = 160e-9, 320e-9
I_STEP = 10e-6


def grid():
    return np.linspace(0.0, T_END, 16001)


def response(t, c, wu, p2, base=0.55):
    """The node's response to I_STEP at T_STEP through Z(s) = (1 + s/p2) / (C (s^2/p2 + s + wu))."""
    y = np.full_like(t, base)
    after = t >= T_STEP
    sys_ = signal.lti([1.0 / p2, 1.0], [c / p2, c, c * wu])
    _, r = signal.step(sys_, T=t[after] - T_STEP)
    y[after] += I_STEP * r
    return y


def test_first_order_step_reads_its_time_constant():
    t = grid()
    tau = 10e-9
    y = 0.5 + 20e-3 * np.where(t >= T_STEP, 1 - np.exp(-(t - T_STEP) / tau), 0.0)
    f = step_figures(t, y, T_STEP, T_END)
    assert f["tau"] == pytest.approx(tau, rel=2e-3)
    assert f["delta"] == pytest.approx(20e-3, rel=1e-4)
    assert f["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)   # the final window sits a hair under the asymptote


def test_falling_step_reads_the_same():
    t = grid()
    tau = 6e-9
    y = 0.5 - 15e-3 * np.where(t >= T_STEP, 1 - np.exp(-(t - T_STEP) / tau), 0.0)
    f = step_figures(t, y, T_STEP, T_END)
    assert f["tau"] == pytest.approx(tau, rel=2e-3)
    assert f["delta"] == pytest.approx(-15e-3, rel=1e-4)


def test_underdamped_overshoot_is_measured():
    # second order, zeta 0.5: overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3%
    t = grid()
    zeta, wn = 0.5, 2 * np.pi * 30e6
    sys_ = signal.lti([wn * wn], [1, 2 * zeta * wn, wn * wn])
    y = np.zeros_like(t)
    after = t >= T_STEP
    y[after] = 10e-3 * signal.step(sys_, T=t[after] - T_STEP)[1]
    f = step_figures(t, y, T_STEP, T_END)
    assert f["overshoot_pct"] == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), abs=0.2)


@pytest.mark.parametrize("fu, fp2", [(20e6, 100e6), (15e6, 25e6), (30e6, 60e6)])
def test_fit_recovers_the_loop(fu, fp2):
    t = grid()
    c, wu, p2 = 7.6e-12, 2 * np.pi * fu, 2 * np.pi * fp2
    y = response(t, c, wu, p2)
    # a carrier residue the cycle mean leaves: 0.3% of the step at 100 MHz
    y += 0.003 * I_STEP / (c * wu) * np.sin(2 * np.pi * 100e6 * t)
    r = loop_fit(t, y, T_STEP, T_END, I_STEP)
    wc, pm = phase_margin(wu, p2)
    assert r["ugb_hz"] == pytest.approx(wc / (2 * np.pi), rel=0.03)
    assert r["pm_deg"] == pytest.approx(pm, abs=2.0)
    assert r["c_node"] == pytest.approx(c, rel=0.03)
    assert not r["p2_at_bound"]


def test_a_first_order_response_shows_no_second_pole():
    t = grid()
    y = 0.5 + 14e-3 * np.where(t >= T_STEP, 1 - np.exp(-(t - T_STEP) / 10e-9), 0.0)
    r = loop_fit(t, y, T_STEP, T_END, I_STEP)
    assert r["p2_at_bound"] and r["pm_deg"] == pytest.approx(90.0, abs=0.5)


def test_phase_margin_of_known_loops():
    # p2 = wu: |L| = 1 at wc^2 = wu^2 (sqrt(5) - 1)/2, PM = 90 - atan(0.786) = 51.8 deg
    assert phase_margin(1.0, 1.0)[1] == pytest.approx(51.83, abs=0.05)
    # p2 far above: PM -> 90
    assert phase_margin(1.0, 1e4)[1] == pytest.approx(90.0, abs=0.01)


def test_a_node_that_does_not_move_fails():
    t = grid()
    with pytest.raises(MeasError):
        step_figures(t, np.full_like(t, 0.5), T_STEP, T_END)


def test_a_response_the_model_cannot_describe_fails():
    # a sustained ring (squegging) is no two-pole loop's step response
    t = grid()
    y = 0.5 + 10e-3 * np.where(t >= T_STEP, 1 + 0.8 * np.sin(2 * np.pi * 40e6 * (t - T_STEP)), 0.0)
    with pytest.raises(MeasError):
        loop_fit(t, y, T_STEP, T_END, I_STEP)


def test_windows_outside_the_record_fail():
    t = np.linspace(0.0, 200e-9, 2001)
    with pytest.raises(MeasError):
        step_figures(t, np.ones_like(t), T_STEP, T_END)
