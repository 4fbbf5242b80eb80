"""Post script of the bank's AC bench (benches/bank_ac.sp): reads $SIGNOFF_DIR/bank_*_cK.raw.

For each code K (0..15) the deck wrote an operating point (bank_op_cK.raw) and an AC run at
2.4 GHz (bank_ac_cK.raw). This script checks that the code reached the bank (the code pins
read K; each bit's switch nodes sit at 0 when the bit is on and at VDD when it is off, the
inverted bit through the bias resistors), reads the differential capacitance of each code
(meas.bank.cdiff) and prints

    bank_c0_pf, bank_c15_pf    the differential capacitance at codes 0 and 15
    bank_lsb_ff                the mean step, (C(15) - C(0)) / 15, in fF diff
    bank_step{K}_lsb           code K over code K - 1, in LSB (K = 1..15)
    bank_dnl_lsb               max |step / LSB - 1| over the 15 steps
    bank_min_step_lsb          the smallest step, in LSB (negative: not monotonic)

A missing file or node, a code that did not reach the bank, or a capacitance that cannot be
read raises meas.MeasError: the script exits non-zero and prints no figure.

Usage: python3 benches/post_bank_ac.py [DIR]   (default $SIGNOFF_DIR)
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402
from meas.bank import N_CODES, bank_steps, cdiff  # noqa: E402

F0 = 2.4e9          # Hz, the band's middle (architecture, frequency plan)
BIAS_TOL = 0.1      # a switch node within 10% of VDD of its level


def one_plot(path):
    if not os.path.exists(path):
        raise meas.MeasError(f"{path}: missing (the deck did not write it)")
    return meas.read_raw(path)


def check_code(d, k, vdd, path):
    pins = meas.require(d, [f"v(code{b})" for b in (3, 2, 1, 0)])
    got = sum(int(float(np.ravel(v)[0]) > vdd / 2) << (3 - i) for i, v in enumerate(pins))
    if got != k:
        raise meas.MeasError(f"{path}: the code pins read {got}, not {k}")
    for b in range(4):
        on = (k >> b) & 1
        want = 0.0 if on else vdd
        for side in "pn":
            v = float(np.ravel(meas.require(d, [f"v(xbank.m{b}{side})"])[0])[0])
            if abs(v - want) > BIAS_TOL * vdd:
                raise meas.MeasError(f"{path}: bit {b} is {'on' if on else 'off'} but its switch "
                                     f"node m{b}{side} sits at {v:.3f} V, not {want:.3f} V")


def measure(run_dir):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    caps = []
    for k in range(N_CODES):
        p_op = os.path.join(run_dir, f"bank_op_c{k}.raw")
        d_op = one_plot(p_op)
        if not np.isfinite(vdd):
            # outside signoff: the tank nodes sit at VDD through the coil's stand-in
            vdd = float(np.ravel(meas.require(d_op, ["v(tank_p)"])[0])[0])
        check_code(d_op, k, vdd, p_op)
        p_ac = os.path.join(run_dir, f"bank_ac_c{k}.raw")
        d = one_plot(p_ac)
        freq, vp, vn = meas.require(d, ["frequency", "v(tank_p)", "v(tank_n)"])
        caps.append(cdiff(freq, vp, vn, F0))
    return np.array(caps), bank_steps(caps)


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    try:
        if not run_dir:
            raise meas.MeasError("SIGNOFF_DIR is not set and no folder was named")
        caps, s = measure(run_dir)
    except meas.MeasError as e:
        print(f"post_bank_ac: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"bank_c0_pf = {caps[0] * 1e12:.5f}")
    print(f"bank_c15_pf = {caps[-1] * 1e12:.5f}")
    print(f"bank_lsb_ff = {s['lsb'] * 1e15:.3f}")
    for k, st in enumerate(s["steps_lsb"], start=1):
        print(f"bank_step{k}_lsb = {st:.4f}")
    print(f"bank_dnl_lsb = {s['dnl_lsb']:.4f}")
    print(f"bank_min_step_lsb = {s['min_step_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
