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


# ---------------------------------------------------------------- the amplitude control

AMP_P = dict(vk=0.08, lam=0.05, ibase=156e-6, wi0=5.8e-6, wi1=11.4e-6, wi2=22.9e-6, wi3=45.7e-6,
             mt=12.65, ic=6e-6, it=38e-6, ath=0.51, aw=0.30, go2=11e-6, von=0.1,
             gms=430e-6, vms0=0.37, vms=0.1, ifl=20e-6, ek=10e-6, kf=5.0, dpf=0.5e-6, ef=2e-6)
A_PTS = [0, 0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8]


def write_amp(d, p, vdd, line_err=0.0, det_noise=0.0):
    """Synthetic model_amp output from known parameters (eq. 9 to 13)."""
    with open(d / "amp_code.txt", "w") as fh:
        for k, c in enumerate([0, 1, 2, 4, 8, 15]):
            b = [(c >> j) & 1 for j in range(4)]
            il = p["ibase"] + sum(b[j] * p[f"wi{j}"] for j in range(4)) + (line_err if c == 15 else 0.0)
            ib = p["mt"] * il * mf.tail_shape(mf.VCM_AMP, p)
            fh.write(f"code{k} = {c}\niline{k} = {il:.9g}\nitail_in{k} = {il:.9g}\nib{k} = {ib:.9g}\n")
    ibt = p["ibase"] + p["wi3"]
    rng = np.random.default_rng(11)
    with open(d / "amp_a.txt", "w") as fh:
        for k, a in enumerate(A_PTS):
            ii = float(mf.amp_detector(a, mf.O2_REF, p)[0]) + det_noise * rng.standard_normal()
            ib = float(mf.amp_ib(a, mf.O2_REF, mf.VCM_AMP, ibt, p))
            fh.write(f"a{k} = {a}\nib{k} = {-ib:.9g}\nisk{k} = 0\nil{k} = {ibt:.9g}\nii{k} = {ii:.9g}\n")
    vo = np.arange(0, vdd + 1e-9, 0.01)
    ib = mf.amp_ib(0.0, vo, mf.VCM_AMP, ibt, p)
    ii = mf.amp_iint(0.0, vo, p, vdd)
    write_cols(d / "amp_o2.dat", [vo, ib, vo * 0, ii, vo * 0 + ibt], ["v-sweep", "ib", "isink", "iint", "iline"])


def test_amp_fits_recover_parameters(tmp_path):
    vdd = 1.2
    write_amp(tmp_path, AMP_P, vdd)
    p = dict(vk=AMP_P["vk"], lam=AMP_P["lam"])
    ap, worst, spread = mf.fit_amp_codes(str(tmp_path), p)
    assert worst < 0.01 and spread < 0.01
    assert ap["wi3"] == pytest.approx(45.7e-6, rel=1e-3)
    assert ap["mt"] == pytest.approx(12.65, rel=1e-3)
    p.update(ap)
    dp, w_a, w_o = mf.fit_amp_detector(str(tmp_path), p, vdd)
    assert w_a < 0.05 and w_o < 0.5
    assert dp["ath"] == pytest.approx(0.51, abs=0.005)
    assert dp["it"] == pytest.approx(38e-6, rel=0.02)
    p.update(dp)
    sk, w_s, w_p = mf.fit_amp_sinks(str(tmp_path), p, vdd)
    assert w_s < 0.5 and w_p < 0.5
    assert sk["vms0"] == pytest.approx(0.37, abs=0.02)
    assert sk["kf"] == pytest.approx(5.0, rel=0.1)


def test_amp_line_not_binary_fails(tmp_path):
    # code 15 10 uA off the sum of its bits' weights: the line is not base + weights
    write_amp(tmp_path, AMP_P, 1.2, line_err=10e-6)
    with pytest.raises(MeasError):
        mf.fit_amp_codes(str(tmp_path), dict(vk=AMP_P["vk"], lam=AMP_P["lam"]))


def test_amp_detector_noisy_fails(tmp_path):
    # a detector current with 10 uA of scatter is no tanh of the envelope: the bound fails it
    write_amp(tmp_path, AMP_P, 1.2, det_noise=10e-6)
    with pytest.raises(MeasError):
        mf.fit_amp_detector(str(tmp_path), dict(AMP_P), 1.2)


def test_ekv_switch_antisymmetric_and_off():
    i = mf.ekv_switch(1.2, 0.9, 0.3, 2e-3, 0.5, 0.036)
    assert i > 0
    assert mf.ekv_switch(1.2, 0.3, 0.9, 2e-3, 0.5, 0.036) == pytest.approx(-i)
    assert abs(mf.ekv_switch(0.0, 0.9, 0.3, 2e-3, 0.5, 0.036)) < 1e-9   # gate low: open


def test_amp_wake_capacitance_inverted_fails(tmp_path):
    with open(tmp_path / "amp_c.txt", "w") as fh:
        fh.write("c_awake = 4e-13\nc_asleep = 5e-13\n")
    with pytest.raises(MeasError):
        mf.fit_amp_wake(str(tmp_path), dict(AMP_P, nsub=1.4), 1.2, 0.0259)


def test_fit_delay_step_recovers_and_fails():
    t = np.linspace(0.6e-9, 12e-9, 457)
    y = mf.delay_step(t, 4.0e-9, 0.5e-9)
    tdd, tdr, rms = mf.fit_delay_step(t, y, "synthetic")
    assert tdd == pytest.approx(4.0e-9, rel=0.01)
    assert tdr == pytest.approx(0.5e-9, rel=0.02)
    assert rms < 0.5
    # a current that never rises is no step: the bound fails it
    with pytest.raises(MeasError):
        mf.fit_delay_step(t, 0.5 + 0.5 * np.sin(t / 1e-9), "synthetic")


def test_tank_fit_centred_varactor_with_ends_rise(tmp_path):
    # a sharp step at mid-scale and C rising again at the ends (the centred varactor)
    vdd = 1.32

    def c_of(code, vt):
        b = [(int(code) >> k) & 1 for k in range(4)]
        return 1.60e-12 + 70e-15 * b[0] + 141e-15 * b[1] + 283e-15 * b[2] + 566e-15 * b[3] \
            - 170e-15 * np.tanh((vt - 0.88) / 0.03) + 80e-15 * (vt / vdd - 0.5) ** 2

    rlc_files(tmp_path, c_of, lambda code, vt: 260.0, vdd)
    p, f_err, g_err, _ = mf.fit_tank(str(tmp_path), vdd)
    assert f_err < 1.0
    assert p["cvq"] == pytest.approx(80e-15, rel=0.1)
