# pilot-wake

A 2.44 GHz class-C LC VCO hard macro on IHP SG13G2 for a duty-cycled Doppler presence
radar. It sleeps at leakage, wakes to full amplitude in under 40 ns through a
reference-less self-biasing start-up stage, and finds its coarse band by a counter-based
binary search before each chirp. Supply 1.08 to 1.32 V, -20 to 85 C; hand-written SPICE on
sg13_lv_nmos/pmos, rsil and cap_cmim; the lumped 2 nH tank (Q 10 at 2.4 GHz) sits outside
the drawn core.

## Block diagram

```
             VDD (1.08-1.32 V)                        REFCLK 25 MHz   WAKE
               |  centre tap                                |           |
         +-----+------+ tank: 2 x 1 nH, Q 10 (outside)      v           v
         |            |                             +---------------------------+
  tank_p o------------o tank_n                      | band_cal (SystemVerilog,  |
         |  |  |  |   |                             | d_cosim): 4-bit binary    |
         |  |  |  +---+-- cap_bank: 15 LSB, fixed MIM | search, 7-bit counter,    |
         |  |  +------+-- varactor <-- VTUNE        | power-on reset rst_n      |
         |  |  +------+-- amp_ctl: limiter on ibt   +--+---------------------^--+
         |  +---------+-- cml_buf --> LO_P/N           | code[3:0], done     | div4
    +----+-------------+        +--> prescaler /4 --> cml2cmos -------------+--> DIV4_P/N
    | vco_pair         |                               |
    |  NMOS pair 360 um|<-- vbias -- startup <-- vcm --+   pMOS on VCM through RX,
    |  RB-CB, cascoded |--- vcm --------^                  IX from a cascoded replica, CX
    |  tail, CTAIL,    |
    |  wake precharge  |       (vco_pair + startup: the drawn core, vco_core)
    +------------------+
    IREF 50 uA --> bias: power-down switch, cascoded mirror --> ibt 155 + 8 x code, ipre 50, ic2c 25 uA
```

Blocks, one a file in `cells/`: `tank`, `vco_pair`, `startup`, `cap_bank`, `varactor`,
`bias`, `amp_ctl`, `cml_buf`, `cml_latch`, `cml_bias`, `cml2cmos` (leaf blocks), and the
levels above `prescaler`, `vco_core` (the drawn core: pair and start-up stage) and
`pilot_wake` (the macro). Ports are those of the architecture's block table, with two
leaves added and two grown:
- `cml_bias` (`ibias wake vb vdd vss`), the CML chain's tail bias: a replica loop that holds the
  latches' swing IT x RL at 0.44 x VDD whatever rsil, the temperature or the transistors do,
  on one line for the buffer's tail and the four latch tails (`cml_buf`'s and the
  prescaler's `ibias` are that bias voltage; design notes);
- `amp_ctl` (`tank_p tank_n ibt wake vdd vss`), the amplitude limiter (design review RV-8): a
  rectifying differential pair on the tank, AC-coupled, against a threshold that is a ratio
  of matched rsil resistors times VDD, with an integrating and a proportional path that sink
  current from the tail line ibt when the amplitude passes it;
- `varactor` (`tank_p tank_n vtune wake vdd vss`): AC-coupled pMOS varactors whose channel
  sits on a bias line VDD/2 + VSG, so the C-V step is centred on mid-scale (RV-6);
- `bias` (`iref wake ibt ipre ic2c code3 code2 code1 code0 vdd vss`): the tail line
  keyed by the code, 155 uA + 8 uA per LSB, so the tail current follows the tank's
  capacitance (RV-8); its ibuf line is gone, as the buffer's tail is on cml_bias.

The bank (`cap_bank`, ports as the architecture's) changes code make-before-break (RV-12):
each bit has grounded pull-downs on its switch nodes, driven from the code through an RC,
and a driver that closes the bit's switch ~1.6 ns after the code (ff_hot) once the nodes
are down, and opens it ~2.6 ns after it, after the bits turning on conduct. It holds 44 MOS
(79 before issue 14's second cut): each MOS costs every whole-circuit run about the same
(design notes, "The sign-off's cost (issue 14)").

Logic: `logic/rtl/band_cal.sv` (inputs clk_ref, wake, clk_div and the power-on reset rst_n,
RV-9), with `band_cal_cosim.sv` for ngspice's d_cosim (one input vector
`{clk_div, clk_ref, wake, rst_n}`, one output vector `{done, code}`).

## Results

Every row of the specification, with its limit and the worst figure over the corners it is
judged at, from the clean-clone CI run of commit 5c7a24e (`.ci/run` with an empty HOME,
2026-12-25 00:18 to 01:32 UTC, 8 cores: `make test` took 4299 s, 71.7 minutes, against the
45 asked, on a machine that ran the unchanged benches ~1.9 times slower than the last run;
`signoff/pending`, ci_time; design notes, "The divider at every crossing (issue 22)"),
unless another run is named. The drawn core
(vco_pair and startup, `layout/vco_core.py`) is extracted and simulated in the whole
circuit; the blocks that the specification does not have drawn (tank, bank, varactor,
amplitude limiter, bias, CML chain) are simulated from their schematics, which signoff's
table writes as "met on the schematic". Verdicts: SIGNOFF OPEN for pilot_wake (spec 46 of
49 items, every miss in `signoff/pending`: bias_ibt, window_amplitude, hop_device_voltage;
faults 5 of 5 caught); signoff/vco_pair.toml and signoff/startup.toml SIGNOFF PASS. Not
signed off.

| row | limit | worst | where | state |
|---|---|---|---|---|
| start-up to within 1 dB | <= 40 ns | 31.5 ns | ss_hot | met, extracted core |
| amplitude, diff zero-peak | >= 0.40 V | 0.419 V | ss_hot | met, extracted core |
| hop: within 5% | <= 30 ns | 10.9 ns | ss_hot | met, extracted core |
| hop: ripple from hop + 30 ns | < 2% | 0.91% | ss_cold | met, extracted core |
| frequency after calibration | +-60 MHz | -23.6 MHz | tt (code 7) | met, extracted core |
| the same, 10 mismatch seeds | +-60 MHz | -25.3 MHz (seed 6) | tt | met, extracted core |
| wake to calibrated | <= 1200 ns | 885 ns | all | met, extracted core |
| power while oscillating | <= 11 mW | 9.76 mW | tt | met, extracted core |
| sleep current, reference on | <= 5 uA | 2.75 uA | ff_hot | met, extracted core |
| band top, code 0 | >= 2.61 GHz | 2.699 GHz | ss_cold | met, extracted core |
| band bottom, code 15 | <= 2.27 GHz | 2.218 GHz | ff_hot | met, extracted core |
| band-select bench failures | 0 | 0 | - | met |
| Verilog-A model start-up against the transistors | +-20% | -9.66% | ss_cold | met, extracted core |
| counter setup slack at 750 MHz, 5% derate | >= 0 ns | 0.158 ns | slow Liberty | met, routed |
| counter hold slack, 5% derate | >= 0 ns | 0.104 ns | fast Liberty | met, routed |
| counter layout: DRC, routing and timing violations | 0 | 0 | both | met, routed |
| stretch: start-up | <= 20 ns | 31.5 ns | ss_hot | missed since the limiter's soft start (RV-10, `signoff/pending`) |
| stretch: VBIAS noise at 1 MHz (.noise, an estimate) | <= 0.409 nV/rtHz | 21.3 nV/rtHz | ff_hot | missed after three recorded attempts (best 13.9) |

The integration method: the oscillating benches run at steps of at most 10 ps and reltol
1e-4 under the trapezoidal rule since issue 14 (at tt, trtol 1, it read code 1000 at 2366.4
MHz against 2368.3 MHz at 2 ps steps, gear at 10 ps 2363.8; design notes, "The integration
method (issue 14)"). Since issue 14's second cut the truncation tolerance is trtol 1.5 in
the decks without XSPICE devices and 3 in the cal bench, each within 2 MHz of trtol 1 at the
frequencies its bench reads (1.15 MHz at the band's top, 2.955 GHz; 1.84 MHz in the cal
bench) and every device voltage within 0.2 mV (design notes, "The sign-off's cost (issue
14)").

The project's own rows (the design review's findings; limits are the design's budgets):

| row | limit | worst | where | state |
|---|---|---|---|---|
| conduction angle of a pair device (RV-1) | < 180 deg | 170.9 deg | ss_hot | met, extracted core |
| fundamental of the pair current over IB (RV-1) | > 1.27 | 1.566 | ss_hot | met, extracted core |
| reach down: f at 0.1 VDD at the codes that can lie in the search's window (RV-6) | <= 2.400 GHz | 43.3 MHz to spare | tt, code 6 | met |
| reach up: f at 0.9 VDD at those codes (RV-6) | >= 2.4835 GHz | 12.6 MHz to spare | ss_hot, code 6 | met |
| the window's codes held: end codes out, anchor code in (RV-14) | in_window 0 / 1 | held | every corner | met |
| device voltage, whole wake, ff_hot 85/-20 C, codes 0/4/8/15, VTUNE 0/VDD (RV-8) | < 1.6 V | 1.5801 V | ff_hot -20 C, code 15, VTUNE VDD | met, extracted core |
| amplitude, ss_cold/ss_hot, codes 0/8/15, VTUNE 0/VDD (RV-8) | >= 0.40 V | 0.3872 V | ss_cold, code 0, VTUNE 0 | missed at that one point of twelve (RV-11, `signoff/pending`) |
| wake overshoot at ff_hot (RV-8, printed) | budget 10% | 4.23% | ff_hot -20 C, code 0, VTUNE VDD | printed |
| device voltage over the whole calibration (RV-8, RV-12) | < 1.6 V | 1.5748 V | ff_hot | met, extracted core |
| device voltage through code changes, ff_hot 85/-20 C, VTUNE VDD (RV-12) | < 1.6 V | 1.6005 V | 1111 -> 0000, 85 C | missed at that one point of eight (1.5679 to 1.5848 V elsewhere; `signoff/pending`) |
| envelope through those code changes: peak / dip (RV-12, printed) | budgets +5% / 35% | +17.4% / 51.9% | 1111 <-> 0000 | printed (the one-code hops: +0.4 to +6.5%, 16.6 to 34.0%) |
| the bank's steps, DNL (RV-12) | <= 0.5 LSB | 0.44 LSB | ff_hot | met |
| sleep current with VTUNE at 0 and VDD (RV-14) | <= 5 uA | 3.00 uA | ff_hot, VTUNE 0 | met |
| amplitude, 10 mismatch seeds (RV-2) | >= 0.40 V | 0.402 V (seed 9; mean 0.417 V, sigma 11.2 mV) | ss_cold | met, extracted core |
| ibt at code 1000, corners / 10 seeds (RV-2) | 208.05 to 229.95 uA | 205.9 (ss_cold) / 208.7 uA (seed 8) | - | corners missed (`signoff/pending`); seeds met |
| bias loop phase margin, two-pole fit (RV-3, an estimate) | >= 60 deg | 90 deg (first order, no second pole found) | all | met, extracted core: 63% in 8.6 (ff_hot) to 15.0 ns (ss_hot), UGB 10.75 to 18.3 MHz |
| divider leaves its balanced point, 10 seeds (RV-5) | <= 20 ns | 1.65 ns | tt, seed 1 (the crossing's ten: 2.85 ns; the row now judges those) | met |
| the /4 at fast silicon and passives, 1.08 V, -20 C, tank 0.435 V at 2.429 GHz, 10 seeds, no stated offset (RV-15) | every period 4 | 4.0000 | every seed | met |
| the /4 at the band's top, 3.0 GHz, 0.40 V, 1.08 V, 85 C, ff and ss, 4 seeds each (RV-15) | every period 4 | 4.0000 to 4.0001 | every seed | met |
| the /4 in the whole circuit at that crossing, code 1000, VTUNE mid, 5 seeds and the plain run, no stated offset (RV-15) | every period 4 | 3.9999 to 4.0001 | every run | met, extracted core |
| the /4 on the window rows' runs: codes 0/4/8/15, VTUNE 0/VDD, ff_hot 85/-20 C, ss_cold, ss_hot (RV-15) | every period 4 | 3.9998 to 4.0002 | every run | met, extracted core |
| frequency after calibration at fast silicon and passives, 1.08 V, -20 C (RV-15) | +-60 MHz | -13.6 MHz | code 1000 | met, extracted core |
| band-select reset test failures (DR-3, RV-9) | 0 | 0 | - | met |
| IB/ibt over VCM, the core's loss, the stage's transition (drawn leaves alone) | - | as in issue 7 (the leaves unchanged) | - | met: signoff/vco_pair.toml and signoff/startup.toml SIGNOFF PASS (DRC, LVS, extraction, 6 rows, 2 faults) |

Calibration ends on code 7 at tt (-23.6 MHz), 5 at ss_cold (+5.8) and ss_hot (+9.0) and 8 at
ff_hot (-9.9); the ten seeds on 7 (seven) or 6 (three), -25.3 to +9.7 MHz. The search counts
each gate's frequency in whole div4 periods, so it ends 40 MHz under to 25 MHz over the
2.44 GHz target by design; at tt code 0111's count sits at 96.6 against the keep threshold of
97, and the gate's phase decides it (this run read 97 and ended on code 7; the cal bench at
trtol 2 read 96 and ended on code 6, +9.8 MHz: design notes, "The sign-off's cost (issue
14)"). The tuning curves at the codes the tune rows run and the amplitude window over the
codes are in the datasheet (doc/tuning_tt.png, doc/window.png). Supply pushing at
mid-scale: -302 to -521 MHz/V at those codes; the tuning gain is a step (486 to 801 MHz/V
at its peak, near zero at 0.1 and 0.9 VDD: `signoff/pending`, RV-13).

![start-up at the four corners](doc/startup_corners.png)

![the model and the transistors from WAKE](doc/model_startup.png)

![calibration at tt](doc/cal_tt.png)

![tuning curves at tt](doc/tuning_tt.png)

![amplitude and device voltage over the codes](doc/window.png)

![the drawn core](doc/vco_core.png)

## Use

Two commands do all the set-up on a fresh machine with the EDA image (ngspice, Icarus
Verilog, KLayout, Magic, Netgen, OpenVAF, OpenROAD-flow-scripts with OpenROAD and Yosys,
signoff) and the system's Python: each makes the project's own Python environment first
(`build/venv`, the packages of `requirements.txt`, through `make venv`), which every target
that runs Python uses, signoff's post scripts and command benches included.

- `make sim`: the main job. Builds the logic for d_cosim, draws and extracts the core, runs
  the cal bench at tt (the whole circuit waking, with a 30 ns sleep inside the first gate,
  and calibrating its band), prints `wake_to_cal_ns`, `freq_error_mhz`, `cal_code` and
  `f_gate_mhz`, and writes its plot to `build/cal_tt.png` (envelope, code and done against
  time), saying where. The datasheet's plots change only through `make plots`.
- `make test`: what CI runs (`.ci/run` installs the Debian packages it lacks, then calls
  it): `pytest`, then `signoff run` of every configuration in `signoff/` (the macro's, and
  beside it one for each drawn leaf), then prints `signoff/pending`.

`make layout` writes the core's GDS (`build/layout/vco_core.gds`: cells vco_pair, startup and
vco_core) and `make reduced` its leaves' extracted netlists with their parallel fingers
merged (`layout/reduce.py`), the netlists the macro's benches simulate. `make dc` prints the
bias loop's DC table at the four corners (DR-1); `make blocks` runs the CML chain's and the
bias block's and the bank's timing decks at the four corners (the bias block's is also run by
CI, for its rows; the others are listed in `signoff/pending`). `make table` runs the model bench
(`benches/model.py`) at the four corners and writes `model/freq_table.txt` anew; `make
plots` draws the datasheet's plots from the last `signoff run`. In `logic/`: `make -C
logic tb` (the fsm bench), `make -C logic reset` (the reset test), `make -C logic flow`
(band_cal through OpenROAD-flow-scripts at 750 MHz, then its sign-off timing).

## Sign-off

The project needs `signoff`, the sign-off tool on the image: only a last line of SIGNOFF
PASS is signed off; SIGNOFF OPEN means every failing item is on the pending list,
`signoff/pending`, with its figure and reason. `signoff/pilot_wake.toml` holds the leaf
blocks, the drawn leaves' layouts and the benches, includes the locked limits
(`signoff/pilot_wake.limits.toml`, an equal copy of the specification's) and adds the
project's own rows. Its benches include the model bench (a command: the Verilog-A model
against the transistors at each corner), the fsm bench and the reset test (Icarus), and the
logic's flow, the tune bench (the varactor's reach for the chirp, one code a run, at each
corner the codes that can lie in the search's window and one either side), the window bench
(a short wake at a fixed code and VTUNE: the device voltages over the whole run, the
amplitude and the wake's overshoot), the hop and hop_dev benches (code changes: device
voltages and the envelope's peak and dip) and the bank's AC bench (its steps), and it plants
five faults (`tests/faults/`: the bank's MSB short of units, caught by the bank's AC row,
and four slips in band_cal, one of them rst_n left out of the ref domain). `make test` took
71.7 minutes on 8 cores in the run above, ~506 minutes of one core, on a machine ~1.9 times
slower than the one of the run before (35.7 minutes): over the 45 asked (`signoff/pending`,
ci_time; the design notes give each bench's CPU time). `signoff/vco_pair.toml` and `signoff/startup.toml` (kind analog)
run DRC, LVS and extraction of each drawn leaf, its rows on the leaf alone, and a planted
fault each.

## Layout

- `cells/` blocks; `benches/` ngspice decks (with their shared harness, `harness.sp`) and
  their post scripts; `meas/` measurements (numpy, scipy) with `tests/`; `layout/` the
  core's KLayout script and the finger reduction; `model/` the Verilog-A model, its table
  (generated) and their generator and plots; `logic/` RTL, its benches, its flow
  (`logic/flow/`) and Makefile;
  `signoff/` the configurations, the locked limits and the pending list; `doc/` the
  datasheet, the review table (`review.md`), design notes (`notes.md`) and plots.
- Build output stays under `build/`.
