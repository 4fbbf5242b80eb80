"""Device voltages over a window from a list of node pairs (meas.devv)."""

import numpy as np
import pytest

import meas
from meas import devv


def plot():
    t = np.linspace(0, 100e-9, 2001)
    tank = 1.2 + 0.3 * np.sin(2 * np.pi * 2.4e9 * t) * (t > 50e-9)
    return {"time": t, "v(tank)": tank, "v(g)": np.full_like(t, 0.6)}


def test_worst_pair_and_ground():
    d = plot()
    v = devv.pair_voltages(d, [("drain-bulk", "v(tank)", "0"), ("drain-gate", "v(tank)", "v(g)")],
                           0.0, 100e-9)
    assert v["drain-bulk"] == pytest.approx(1.5, abs=2e-3)
    assert v["drain-gate"] == pytest.approx(0.9, abs=2e-3)
    assert devv.worst(v) == ("drain-bulk", v["drain-bulk"])


def test_window_excludes_what_is_outside_it():
    d = plot()
    v = devv.pair_voltages(d, [("drain-bulk", "v(tank)", "0")], 0.0, 40e-9)
    assert v["drain-bulk"] == pytest.approx(1.2)


def test_absolute_value_either_way():
    d = plot()
    v = devv.pair_voltages(d, [("gate-drain", "v(g)", "v(tank)")], 0.0, 100e-9)
    assert v["gate-drain"] == pytest.approx(0.9, abs=2e-3)


@pytest.mark.parametrize("pairs,t1", [([("x", "v(missing)", "0")], 100e-9),
                                      ([], 100e-9),
                                      ([("x", "v(tank)", "0")], 200e-9)])
def test_what_cannot_be_measured_fails(pairs, t1):
    with pytest.raises(meas.MeasError):
        devv.pair_voltages(plot(), pairs, 0.0, t1)
