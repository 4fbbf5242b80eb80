"""The bank's capacitance from an AC run and its steps (meas.bank)."""

import numpy as np
import pytest

import meas
from meas.bank import bank_steps, cdiff

F0 = 2.4e9
W = 2 * np.pi * F0


def ac_nodes(c, g=1e-4, f=(2.3e9, 2.4e9, 2.5e9)):
    """v(tank_p), v(tank_n) for 1 A into a capacitance c with a loss g, split evenly."""
    f = np.asarray(f, dtype=float)
    z = 1.0 / (g + 1j * 2 * np.pi * f * c)
    return f, 0.5 * z, -0.5 * z


def test_cdiff_reads_a_lossy_capacitance():
    f, vp, vn = ac_nodes(1.2e-12)
    assert cdiff(f, vp, vn, F0) == pytest.approx(1.2e-12, rel=1e-9)


def test_cdiff_takes_the_asked_frequency():
    # a different capacitance at each frequency: the asked point is read, not the first
    f = np.array([2.3e9, 2.4e9, 2.5e9])
    c = np.array([1.0e-12, 0.9e-12, 0.8e-12])
    z = 1.0 / (1j * 2 * np.pi * f * c)
    assert cdiff(f, z, np.zeros(3, complex), 2.4e9) == pytest.approx(0.9e-12, rel=1e-9)


def test_cdiff_fails_off_its_frequency():
    f, vp, vn = ac_nodes(1e-12, f=(2.3e9, 2.5e9))
    with pytest.raises(meas.MeasError, match="not among"):
        cdiff(f, vp, vn, F0)


def test_cdiff_fails_on_an_inductive_node():
    f = np.array([F0])
    z = 1j * W * 1e-9          # 1 nH: no capacitance
    with pytest.raises(meas.MeasError, match="not a capacitance"):
        cdiff(f, np.array([z]), np.array([0j]), F0)


def test_cdiff_fails_on_nan_and_on_lengths():
    f, vp, vn = ac_nodes(1e-12)
    vp[1] = np.nan
    with pytest.raises(meas.MeasError, match="NaN"):
        cdiff(f, vp, vn, F0)
    f, vp, vn = ac_nodes(1e-12)
    with pytest.raises(meas.MeasError, match="frequencies"):
        cdiff(f, vp[:2], vn, F0)


def binary_bank(weights, c0=0.7e-12, unit=71e-15):
    """Capacitance at codes 0..15 of a bank whose bits weigh `weights` units (bit 0 first)."""
    return np.array([c0 + unit * sum(w for b, w in enumerate(weights) if (k >> b) & 1)
                     for k in range(16)])


def test_ideal_bank_has_no_dnl():
    s = bank_steps(binary_bank([1, 2, 4, 8]))
    assert s["lsb"] == pytest.approx(71e-15)
    assert s["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert s["min_step_lsb"] == pytest.approx(1.0)
    assert np.allclose(s["steps_lsb"], 1.0)


def test_light_lsb_sets_the_dnl_at_the_msb():
    # bit 0 at 0.82 units: the mean step is (0.82 + 2 + 4 + 8) / 15; the step 0111 -> 1000
    # is 8 - 4 - 2 - 0.82 units
    w = [0.82, 2, 4, 8]
    s = bank_steps(binary_bank(w))
    lsb = sum(w) / 15
    assert s["lsb"] == pytest.approx(71e-15 * lsb)
    assert s["steps_lsb"][7] == pytest.approx((8 - 4 - 2 - 0.82) / lsb)
    assert s["dnl_lsb"] == pytest.approx(abs((8 - 6.82) / lsb - 1))
    assert s["min_step_lsb"] == pytest.approx(0.82 / lsb)


def test_short_msb_is_not_monotonic():
    # the planted fault: bit 3 with 4 units; 0111 -> 1000 steps down by 3 units
    s = bank_steps(binary_bank([1, 2, 4, 4]))
    assert s["min_step_lsb"] < 0
    assert s["steps_lsb"][7] == pytest.approx(-3 / (11 / 15))
    assert s["dnl_lsb"] > 4


def test_bank_steps_refuses_what_it_cannot_measure():
    with pytest.raises(meas.MeasError, match="16"):
        bank_steps(binary_bank([1, 2, 4, 8])[:15])
    with pytest.raises(meas.MeasError, match="positive range"):
        bank_steps(binary_bank([1, 2, 4, 8])[::-1])
    c = binary_bank([1, 2, 4, 8])
    c[3] = np.nan
    with pytest.raises(meas.MeasError, match="NaN"):
        bank_steps(c)
