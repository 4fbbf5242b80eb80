"""The model bench (a signoff command bench): the Verilog-A model against the transistors.

At the corner signoff sets (SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP), in $SIGNOFF_DIR:
  1. block simulations through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the corner's models and
     the cells signoff supplies, extracted where drawn): benches/model_pair.sp,
     model_stage.sp, model_tank.sp, model_wake.sp, model_supply.sp and model_amp.sp (the
     amplitude control and the bias block into the real tail);
  2. the model's parameters fitted to them (meas/model_fit.py), written as a .model card;
  3. model/pilot_wake.va compiled by OpenVAF and run from the same 1 mV kick at WAKE as the
     transistors (DR-2): code 1000, VTUNE mid-scale, WAKE at 10 ns, 300 ns;
  4. the transistor start-up itself (benches/startup.sp, the same deck as the startup bench,
     simulated here: benches share no results);
  5. the model's code-by-varactor table (16 codes by VTUNE 0, 0.25, 0.5, 0.75, 1.0 x VDD) in
     freq_table.txt, and an envelope-only run of 1,000 wakes, 20 us awake per 1 ms (2% duty,
     start-up included), for the mean supply current.
Prints: startup_error_pct ((model - transistors) / transistors x 100), model_startup_ns,
tr_startup_ns, model_amplitude_v, tr_amplitude_v, avg_current_ua (the 1,000 wakes' mean
supply current), duty_pct, wakes_full_in_40ns (wakes whose envelope was within 1 dB of its
final level 40 ns after WAKE: all 1,000, or the bench fails), and the fitted figures. Exits non-zero when a simulation fails or a figure can't be read.
Start-up and amplitude: the architecture's definitions (meas.startup_time, final_amplitude);
the model's envelope is its state A(t), the transistors' the per-half-cycle peaks.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import meas  # noqa: E402
from meas import model_fit as mf  # noqa: E402

T_WAKE = 10e-9
WINDOW = 100e-9
T_END = 300e-9
N_WAKES = 1000
T_AWAKE = 20e-6
T_CYCLE = 1e-3
VT_FRACS = (0.0, 0.25, 0.5, 0.75, 1.0)
LEVELS_ABOVE = ["cells/pilot_wake.sp", "cells/vco_core.sp", "cells/prescaler.sp"]


def fail(msg):
    print(f"model bench: {msg}", file=sys.stderr)
    sys.exit(1)


def run_deck(name, body, d, header, netlist, above=False):
    """Writes d/NAME.sp (title, header, cells, the deck's body) and runs ngspice in d."""
    lines = [f"{name}: model bench block run", f".include {header}", f".include {netlist}"]
    if above:
        lines += [f".include {os.path.join(ROOT, p)}" for p in LEVELS_ABOVE]
    path = os.path.join(d, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n" + body)
    log = os.path.join(d, f"{name}.log")
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", path], cwd=d, stdout=fh, stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|Error|failed|singular|Timestep too small", ln)
           and "Warning" not in ln]
    if rc != 0 or bad:
        fail(f"{name}: ngspice rc {rc}: {bad[:3]} (see {log})")
    return text


def deck_body(rel):
    """A bench deck without its title line (the runner writes its own title and includes)."""
    with open(os.path.join(ROOT, rel)) as fh:
        return fh.read().split("\n", 1)[1]


def main():
    d = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # 1. block simulations
    run_deck("model_pair", deck_body("benches/model_pair.sp"), d, header, netlist)
    run_deck("model_stage", deck_body("benches/model_stage.sp"), d, header, netlist)
    run_deck("model_tank", deck_body("benches/model_tank.sp"), d, header, netlist)
    run_deck("model_wake", deck_body("benches/model_wake.sp"), d, header, netlist)
    run_deck("model_amp", deck_body("benches/model_amp.sp"), d, header, netlist)
    sup = run_deck("model_supply", deck_body("benches/model_supply.sp"), d, header, netlist, above=True)

    # 2. parameters
    p, fig = mf.fit_all(d, vdd, temp, sup)
    card = ".model pwm pilot_wake_va " + " ".join(f"{k}={v:.6g}" for k, v in p.items())
    with open(os.path.join(d, "model_card.sp"), "w") as fh:
        fh.write(card + "\n")

    # 3. the model from the 1 mV kick
    osdi = os.path.join(d, "pilot_wake.osdi")
    r = subprocess.run(["openvaf", os.path.join(ROOT, "model", "pilot_wake.va"), "-o", osdi],
                       capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(osdi):
        fail(f"openvaf: {r.stdout[-500:]} {r.stderr[-500:]}")
    run_deck("model_run", mf.model_deck(osdi, card, vdd, T_WAKE, T_END), d, header, netlist)
    tm, am, _, _, fm = mf.read_wrdata(os.path.join(d, "model_run.dat"), 4)
    # the model's envelope read as the transistors' is: once a half period
    th = np.arange(T_WAKE, T_END, 0.5 / float(np.mean(fm[-10:]) * 1e9))
    ah = np.interp(th, tm, am)
    a_m = meas.final_amplitude(th, ah, T_END, WINDOW)
    t_m = meas.startup_time(th, ah, T_WAKE, T_END, WINDOW)

    # 4. the transistors' start-up (the startup bench's deck)
    run_deck("tr_startup", inline_harness(deck_body("benches/startup.sp")), d, header, netlist)
    t_t, a_t = mf.transistor_startup(os.path.join(d, "startup.raw"), T_WAKE, T_END, WINDOW)

    # 5. table and the 1,000 wakes
    run_deck("model_table", mf.table_deck(osdi, card, vdd, VT_FRACS), d, header, netlist)
    table = mf.read_table(os.path.join(d, "model_table.dat"), VT_FRACS)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    with open(os.path.join(d, "freq_table.txt"), "w") as fh:
        fh.write(f"# {corner}: f in MHz by code (rows) and VTUNE {', '.join(str(x) for x in VT_FRACS)} x VDD\n")
        for code in range(16):
            fh.write(f"{corner} {code} " + " ".join(f"{table[code][j]:.1f}" for j in range(len(VT_FRACS))) + "\n")
    run_deck("model_wakes", mf.wakes_deck(osdi, card, vdd, N_WAKES, T_AWAKE, T_CYCLE), d, header, netlist)
    i_avg, n_full = mf.mean_supply(os.path.join(d, "model_wakes.dat"), N_WAKES * T_CYCLE,
                                   [mf.T_WAKES0 + k * T_CYCLE for k in range(N_WAKES)], T_AWAKE)
    if n_full != N_WAKES:
        fail(f"1,000 wakes: only {n_full} reached 1 dB of their final envelope within 40 ns")

    err = (t_m - t_t) / t_t * 100.0
    print(f"startup_error_pct = {err:.2f}")
    print(f"model_startup_ns = {t_m * 1e9:.3f}")
    print(f"tr_startup_ns = {t_t * 1e9:.3f}")
    print(f"model_amplitude_v = {a_m:.4f}")
    print(f"tr_amplitude_v = {a_t:.4f}")
    print(f"avg_current_ua = {i_avg * 1e6:.3f}")
    print(f"duty_pct = {T_AWAKE / T_CYCLE * 100:.1f}")
    print(f"wakes_full_in_40ns = {n_full}")
    print(f"f_code1000_mid_ghz = {table[8][2] / 1e3:.4f}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")


def inline_harness(body):
    """The startup deck includes benches/harness.sp, which includes the levels above by
    paths from the project's root: put the harness in place with those paths made absolute
    (the run is in $SIGNOFF_DIR; the leaf cells come from $SIGNOFF_NETLIST)."""
    with open(os.path.join(ROOT, "benches", "harness.sp")) as fh:
        harness = fh.read()
    harness = re.sub(r"^\.include (cells/\S+)", lambda m: f".include {os.path.join(ROOT, m.group(1))}",
                     harness, flags=re.M)
    if ".include benches/harness.sp" not in body:
        fail("benches/startup.sp no longer includes benches/harness.sp")
    return body.replace(".include benches/harness.sp", harness)


if __name__ == "__main__":
    main()
