"""layout/reduce.py: parallel fingers merged, everything else kept (tests/cases/reduce_in.spice)."""

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))
import reduce  # noqa: E402


def lines():
    return open(os.path.join(HERE, "cases", "reduce_in.spice")).read().split("\n")


def params(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def test_parallel_fingers_merge_with_their_areas():
    out, groups = reduce.reduce(lines())
    mos = [line for line in out if " sg13_lv_nmos " in line]
    assert groups == 2 and len(mos) == 2
    p = params(next(line for line in mos if "l=0.13u" in line))
    assert int(p["ng"]) == 2
    assert float(p["w"]) == pytest.approx(8e-6)
    # X1 is turned (its drain on s): its 1.36p drain area becomes source area
    assert float(p["ad"]) + float(p["as"]) == pytest.approx(0.76e-12 * 3 + 1.36e-12)
    assert sorted([float(p["ad"]), float(p["as"])]) == pytest.approx([0.76e-12 * 2, 0.76e-12 + 1.36e-12])


def test_everything_else_is_kept():
    out, _ = reduce.reduce(lines())
    for kept in ("X3 d s cap_cmim l=10u w=10u", "Cw0 d g 1.5e-15", "X4 g b b rsil l=10u w=0.5u",
                 ".subckt leaf d g s b", ".ends leaf"):
        assert kept in out


def test_an_unknown_parameter_stops_it():
    with pytest.raises(SystemExit):
        reduce.reduce(["X0 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.13u m=2"])


def test_a_netlist_with_no_device_fails(tmp_path):
    src = tmp_path / "empty.spice"
    src.write_text(".subckt e a b\nC0 a b 1f\n.ends e\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "reduce.py"), str(src), str(tmp_path / "o.spice")],
                       capture_output=True, text=True)
    assert r.returncode != 0
