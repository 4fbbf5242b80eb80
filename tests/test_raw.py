"""meas.raw on real ngspice raw files, made at test time from tests/cases/rc.sp and rc_batch.sp.

The raw files are waveforms and are never committed: a session fixture runs ngspice on the
two decks into a temporary folder. A missing ngspice, or a deck that fails, fails the tests
that read them (never a skip).
"""

import os
import shutil
import subprocess

import numpy as np
import pytest

import meas

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
R, C = 1e3, 1e-12


RAW_DIR = None


@pytest.fixture(scope="session", autouse=True)
def rc_raws(tmp_path_factory):
    """Runs ngspice on rc.sp and rc_batch.sp once; case() then finds their raw files."""
    global RAW_DIR
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed: the raw-file tests cannot run"
    d = tmp_path_factory.mktemp("rc_raw")
    for deck in ("rc.sp", "rc_batch.sp"):
        shutil.copy(os.path.join(CASES, deck), d)
    env = dict(os.environ, HOME=str(d))      # no user start-up file changes the decks
    subprocess.run([ngspice, "-b", "rc.sp"], cwd=d, check=True, capture_output=True,
                   timeout=120, env=env)
    subprocess.run([ngspice, "-b", "-r", "rc_batch.raw", "rc_batch.sp"], cwd=d, check=True,
                   capture_output=True, timeout=120, env=env)
    RAW_DIR = str(d)
    return d


def case(name):
    return os.path.join(RAW_DIR, name)


def test_binary_and_ascii_transient_agree():
    b = meas.read_raw(case("rc_tran.raw"))
    a = meas.read_raw(case("rc_tran_ascii.raw"))
    assert b.plotname == "Transient Analysis"
    t = b["time"]
    assert t.size == 46 and t[0] == 0.0 and t[-1] == pytest.approx(10e-9)
    assert np.all(np.diff(t) > 0)
    for k in ("time", "v(in)", "v(out)", "i(vdd)"):
        np.testing.assert_allclose(a[k], b[k], rtol=1e-14, atol=1e-30)
    assert b["v(in)"].max() == pytest.approx(1.0)
    # the current through the source is the resistor's, sign as ngspice gives it
    np.testing.assert_allclose(b["i(vdd)"], -(b["v(in)"] - b["v(out)"]) / R,
                               rtol=1e-6, atol=1e-12)


def test_aliases():
    d = meas.read_raw(case("rc_tran.raw"))
    assert d["vdd#branch"] is d["i(vdd)"]
    assert d["out"] is d["v(out)"]
    assert "out" not in d.names and "v(out)" in d.names


def test_branch_alias_from_hash_name(tmp_path):
    # a raw file that names the branch vdd#branch (older ngspice) gets i(vdd) too
    text = ("Title: t\nDate: d\nPlotname: Operating Point\nFlags: real\n"
            "No. Variables: 2\nNo. Points: 1\nVariables:\n"
            "\t0\tv(a)\tvoltage\n\t1\tvdd#branch\tcurrent\nValues:\n"
            " 0\t1.5\n\t-2e-3\n\n")
    p = tmp_path / "op.raw"
    p.write_text(text)
    d = meas.read_raw(p)
    assert d["i(vdd)"][0] == -2e-3 and d["a"][0] == 1.5


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_complex_ac(name):
    d = meas.read_raw(case(name))
    f = d["frequency"]
    assert f.dtype == float and f.size == 9
    h = d["v(out)"] / d["v(in)"]
    np.testing.assert_allclose(h, 1 / (1 + 2j * np.pi * f * R * C), rtol=1e-9)


def test_operating_point():
    d = meas.read_raw(case("rc_op.raw"))
    assert d.plotname == "Operating Point"
    assert d["v(in)"].shape == (1,)


def test_several_plots():
    path = case("rc_batch.raw")
    plots = meas.read_raw_all(path)
    assert [p.plotname for p in plots] == [
        "Transient Analysis", "Noise Spectral Density Curves", "Integrated Noise"]
    assert meas.read_raw(path).plotname == "Integrated Noise"      # the last by default
    spec = meas.read_raw(path, "noise spectral")
    f, vn = meas.require(spec, ["frequency", "onoise_spectrum"])
    assert f.size == 7 and np.all(vn > 0)
    # white noise of 1 kohm through the RC: sqrt(4kTR) at low frequency
    assert vn[0] == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300.15 * R), rel=1e-3)
    np.testing.assert_array_equal(meas.read_raw(path, 0)["v(out)"],
                                  meas.read_raw(case("rc_tran.raw"))["v(out)"])


def test_require_names_the_missing():
    d = meas.read_raw(case("rc_tran.raw"))
    t, v = meas.require(d, ["time", "V(OUT)"])
    assert t.size == v.size == 46
    with pytest.raises(meas.MeasError, match=r"v\(tank_p\).*v\(tank_n\)"):
        meas.require(d, ["time", "v(tank_p)", "v(tank_n)"])


def _cut(tmp_path, name, keep):
    data = open(case(name), "rb").read()
    p = tmp_path / ("cut_" + name)
    p.write_bytes(data[:keep] if keep >= 0 else data[:len(data) + keep])
    return p


@pytest.mark.parametrize("name,cut", [
    ("rc_tran.raw", -5),            # inside the last value
    ("rc_tran.raw", -4 * 8),        # exactly one point short
    ("rc_tran.raw", 200),           # inside the header
    ("rc_tran_ascii.raw", -3),      # inside the last value's line
    ("rc_tran_ascii.raw", -200),    # whole lines of the last points
    ("rc_batch.raw", -8),           # the last of three plots short
])
def test_truncated_raw_fails(tmp_path, name, cut):
    with pytest.raises(meas.MeasError):
        meas.read_raw_all(_cut(tmp_path, name, cut))


def test_truncated_inside_first_plot_fails(tmp_path):
    data = open(case("rc_batch.raw"), "rb").read()
    start = data.index(b"Binary:\n") + 8
    p = tmp_path / "mid.raw"
    p.write_bytes(data[:start + 100] + data[start + 108:])    # 8 bytes gone from plot 1
    with pytest.raises(meas.MeasError):
        meas.read_raw(p)


@pytest.mark.parametrize("edit", [
    (b"No. Points: 46\n", b""),                   # field missing
    (b"Flags: real\n", b""),
    (b"No. Points: 46\n", b"No. Points: 0\n"),    # no points (a killed run)
    (b"No. Variables: 4\n", b"No. Variables: 5\n"),
])
def test_bad_header_fails(tmp_path, edit):
    data = open(case("rc_tran.raw"), "rb").read()
    assert edit[0] in data
    p = tmp_path / "bad.raw"
    p.write_bytes(data.replace(edit[0], edit[1], 1))
    with pytest.raises(meas.MeasError):
        meas.read_raw(p)


def test_trailing_bytes_and_empty_file_fail(tmp_path):
    p = tmp_path / "long.raw"
    p.write_bytes(open(case("rc_tran.raw"), "rb").read() + b"\x00" * 32)
    with pytest.raises(meas.MeasError):
        meas.read_raw(p)
    e = tmp_path / "empty.raw"
    e.write_bytes(b"")
    with pytest.raises(meas.MeasError):
        meas.read_raw(e)
    with pytest.raises(meas.MeasError):
        meas.read_raw(tmp_path / "absent.raw")


DUP_RAW = """Title: duplicate names, as ngspice writes a PSP device's two flicker generators
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_m1\tvoltage-density
\t2\tonoise_m1_flicker\tvoltage-density
\t3\tonoise_m1_flicker\tvoltage-density
Values:
 0\t1e6
\t5e-9
\t3e-9
\t4e-9
"""


def test_duplicate_names_refused_unless_kept(tmp_path):
    p = tmp_path / "dup.raw"
    p.write_text(DUP_RAW)
    with pytest.raises(meas.MeasError, match="appears twice"):
        meas.read_raw(str(p))
    d = meas.read_raw(str(p), keep_duplicates=True)
    assert d["onoise_m1_flicker"][0] == pytest.approx(3e-9)
    assert d["onoise_m1_flicker#2"][0] == pytest.approx(4e-9)
