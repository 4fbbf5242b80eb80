"""Interpolated zero-crossing frequency and level crossings."""

import numpy as np
import pytest

import meas
from synth import grid

F = 2.4437e9


@pytest.fixture(scope="module")
def tone():
    t = grid(320e-9, seed=7)
    w = 2 * np.pi * F * t
    # a tone with a DC offset and a second harmonic, so rising and falling
    # crossings are not half a period apart
    vd = 0.6 * np.sin(w + 0.4) + 0.05 * np.sin(2 * w + 1.0) + 0.03
    return t, vd


@pytest.mark.parametrize("polarity", [+1, -1])
def test_known_tone_both_polarities(tone, polarity):
    t, vd = tone
    f = meas.zc_frequency(t, polarity * vd, 100e-9, 300e-9)
    assert abs(f - F) < 0.1e6


def test_polarities_agree(tone):
    t, vd = tone
    fp = meas.zc_frequency(t, vd, 100e-9, 200e-9)
    fn = meas.zc_frequency(t, -vd, 100e-9, 200e-9)
    assert abs(fp - fn) < 0.1e6 and abs(fp - F) < 0.1e6


def test_window_rules(tone):
    t, vd = tone
    with pytest.raises(meas.MeasError, match="shorter"):
        meas.zc_frequency(t, vd, 100e-9, 190e-9)
    with pytest.raises(meas.MeasError, match="outside"):
        meas.zc_frequency(t, vd, 250e-9, 400e-9)
    with pytest.raises(meas.MeasError, match="need 20"):
        meas.zc_frequency(t, 0.6 * np.sin(2 * np.pi * 20e6 * t), 100e-9, 300e-9)


def test_no_crossings_never_triggers(tone):
    t, _ = tone
    with pytest.raises(meas.MeasError):
        meas.zc_frequency(t, np.full_like(t, 0.2), 100e-9, 300e-9)
    with pytest.raises(meas.MeasError):
        meas.zc_frequency(t, np.zeros_like(t), 100e-9, 300e-9)


def test_frequency_jump_is_refused(tone):
    t, _ = tone
    # code 0 then code 15 inside one window: 2.74 then 2.15 GHz
    ph = 2 * np.pi * np.cumsum(np.r_[0, np.diff(t)] * np.where(t < 200e-9, 2.74e9, 2.15e9))
    with pytest.raises(meas.MeasError, match="irregular"):
        meas.zc_frequency(t, np.sin(ph), 100e-9, 300e-9)


def test_crossing_time():
    t = np.linspace(0, 10e-9, 101)
    y = np.clip((t - 2e-9) / 4e-9, 0, 1)                     # 0 to 1 from 2 to 6 ns
    assert meas.crossing_time(t, y, 0.5) == pytest.approx(4e-9)
    assert meas.crossing_time(t, 1 - y, 0.9, rising=False) == pytest.approx(2.4e-9)
    with pytest.raises(meas.MeasError):
        meas.crossing_time(t, y, 0.5, after=5e-9)            # only one crossing, earlier
    with pytest.raises(meas.MeasError):
        meas.crossing_time(t, np.full_like(t, 0.3), 0.5)     # constant: never
