"""Tests of the model's parameter fits (meas/model_fit.py) on synthetic block outputs."""
import numpy as np
import pytest

from meas import MeasError
from meas import model_fit as mf


def write_cols(path, cols, names):
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in zip(*cols):
            fh.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def test_read_wrdata_columns(tmp_path):
    p = tmp_path / "a.dat"
    write_cols(p, [np.arange(5.0), np.arange(5.0) * 2], ["v-sweep", "y"])
    x, y = mf.read_wrdata(str(p), 1)
    assert np.allclose(y, 2 * x)


def test_read_wrdata_missing_and_wrong_width(tmp_path):
    with pytest.raises(MeasError):
        mf.read_wrdata(str(tmp_path / "none.dat"), 1)
    p = tmp_path / "b.dat"
    write_cols(p, [np.arange(5.0), np.arange(5.0)], ["x", "y"])
    with pytest.raises(MeasError):
        mf.read_wrdata(str(p), 2)


def test_read_wrdata_truncated_line_fails(tmp_path):
    p = tmp_path / "c.dat"
    write_cols(p, [np.arange(5.0), np.arange(5.0)], ["x", "y"])
    with open(p, "a") as fh:
        fh.write("1.0e-3 nan?\n")
    with pytest.raises(MeasError):
        mf.read_wrdata(str(p), 1)


def test_two_stage_ends():
    t = np.array([0.0, 1e-6])
    y = mf.two_stage(t, 1e-9, 2e-9)
    assert y[0] == pytest.approx(0.0, abs=1e-12)
    assert y[1] == pytest.approx(1.0)
    # equal time constants are handled (no division by zero)
    assert np.isfinite(mf.two_stage(np.array([1e-9]), 1e-9, 1e-9)).all()


def test_fit_rise_recovers_time_constants():
    t = np.linspace(0, 60e-9, 3001)
    t0 = 5e-9
    y = 2.5e-3 * mf.two_stage(t - t0, 0.8e-9, 2.0e-9) * (t >= t0)
    t1, t2, final, rms = mf.fit_rise(t, y, t0, "synthetic")
    assert sorted([t1, t2]) == pytest.approx([0.8e-9, 2.0e-9], rel=0.02)
    assert final == pytest.approx(2.5e-3, rel=1e-3)
    assert rms < 0.5


def test_fit_rise_overshoot_recovers_bump():
    t = np.linspace(0, 80e-9, 4001)
    t0 = 5e-9
    s = np.maximum(t - t0, 0)
    y = (mf.two_stage(s, 0.3e-9, 0.4e-9) + 0.6 * (np.exp(-s / 8e-9) - np.exp(-s / 2e-9))) * (t >= t0)
    t1, t2, k, ta, tb, final, rms = mf.fit_rise_overshoot(t, y, t0, "synthetic")
    assert k == pytest.approx(0.6, rel=0.05)
    assert ta == pytest.approx(2e-9, rel=0.05)
    assert tb == pytest.approx(8e-9, rel=0.05)
    assert rms < 0.5


def rlc_files(d, c_of, rp_of, vdd):
    f = np.linspace(1.9e9, 3.1e9, 241)
    w = 2 * np.pi * f
    for code in range(16):
        for j, fr in enumerate(mf.VT_FRACS_TANK):
            c, rp = c_of(code, fr * vdd), rp_of(code, fr * vdd)
            y = 1 / rp + 1j * w * c + 1 / (1j * w * mf.L_TANK)
            z = 1 / y
            write_cols(d / f"tank_c{code}_v{j}.dat", [f, z.real, z.imag], ["frequency", "zr", "zi"])


def test_tank_points_and_fit(tmp_path):
    vdd = 1.2

    def c_of(code, vt):
        b = [(int(code) >> k) & 1 for k in range(4)]
        return 1.70e-12 + 70e-15 * b[0] + 141e-15 * b[1] + 283e-15 * b[2] + 566e-15 * b[3] \
            - 60e-15 * np.tanh((vt - 0.7) / 0.15)

    def rp_of(code, vt):
        return 260.0 - 3.0 * code

    rlc_files(tmp_path, c_of, rp_of, vdd)
    code, vt, f0, rp = mf.tank_points(str(tmp_path), vdd)
    f_true = 1 / (2 * np.pi * np.sqrt(mf.L_TANK * np.array([c_of(c, v) for c, v in zip(code, vt)])))
    assert np.max(np.abs(f0 - f_true)) < 0.5e6
    assert np.allclose(rp, [rp_of(c, v) for c, v in zip(code, vt)], rtol=2e-3)
    p, f_err, g_err, _ = mf.fit_tank(str(tmp_path), vdd)
    assert f_err < 1.0
    assert p["dc3"] == pytest.approx(566e-15, rel=0.02)
    assert p["cva"] == pytest.approx(60e-15, rel=0.05)


def test_tank_points_no_resonance_fails(tmp_path):
    vdd = 1.2
    rlc_files(tmp_path, lambda c, v: 0.5e-12, lambda c, v: 250.0, vdd)   # resonance above 3.1 GHz
    with pytest.raises(MeasError):
        mf.tank_points(str(tmp_path), vdd)


def test_id_dev_monotonic_and_continuous():
    p = dict(beta=0.4, vt0=0.4, gam=0.1, eta=0.05, nsub=1.3, theta=0.5)
    vgs = np.linspace(-0.3, 1.0, 1301)
    i = mf.id_dev(vgs, 0.4, 0.8, p, 0.0259)
    assert np.all(np.diff(i) > 0)
    assert i[0] < 1e-9 and i[-1] > 1e-3
    # weak inversion: about a decade per 2.3 n Ut
    k = np.searchsorted(vgs, 0.0)
    slope = np.log(i[k + 10] / i[k]) / (vgs[k + 10] - vgs[k])
    assert slope == pytest.approx(1 / (1.3 * 0.0259), rel=0.05)


def test_mean_supply_and_wakes(tmp_path):
    # two wakes of 20 us in 2 ms: 7 mA awake, 3 uA asleep; the second envelope stays low
    t = np.concatenate([np.linspace(0, 2e-3, 20001), [10e-9 + 30e-9, 1e-3 + 10e-9 + 30e-9]])
    t = np.unique(t)
    awake = ((t > 10e-9) & (t < 10e-9 + 20e-6)) | ((t > 1e-3 + 10e-9) & (t < 1e-3 + 10e-9 + 20e-6))
    idd = np.where(awake, 7e-3, 3e-6)
    env = np.where(awake, 0.5, 0.0)
    env[(t > 1e-3 + 10e-9) & (t < 1e-3 + 10e-9 + 5e-6)] = 0.1   # the second wake grows late
    write_cols(tmp_path / "w.dat", [t, idd, env], ["time", "idd", "env"])
    i, n = mf.mean_supply(str(tmp_path / "w.dat"), 2e-3, [10e-9, 1e-3 + 10e-9], 20e-6)
    assert i == pytest.approx(0.02 * 7e-3 + 0.98 * 3e-6, rel=0.01)
    assert n == 1


def test_mean_supply_short_run_fails(tmp_path):
    t = np.linspace(0, 1e-3, 101)
    write_cols(tmp_path / "w.dat", [t, t * 0, t * 0], ["time", "idd", "env"])
    with pytest.raises(MeasError):
        mf.mean_supply(str(tmp_path / "w.dat"), 2e-3, [10e-9], 20e-6)


def test_fit_rise_bad_shape_fails():
    # a current that rings about its final value is no two-stage rise: the fit's bound fails it
    t = np.linspace(0, 60e-9, 3001)
    t0 = 5e-9
    s = np.maximum(t - t0, 0)
    y = (1 + 0.8 * np.sin(2 * np.pi * s / 6e-9) * np.exp(-s / 40e-9)) * (t >= t0)
    with pytest.raises(MeasError):
        mf.fit_rise(t, y, t0, "synthetic")
