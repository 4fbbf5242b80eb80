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
    IREF 50 uA --> bias: power-down switch, cascoded mirror --> ibt 155 + 8 x code, ibuf 50, ipre 50, ic2c 25 uA
```

Blocks, one a file in `cells/`: `tank`, `vco_pair`, `startup`, `cap_bank`, `varactor`,
`bias`, `amp_ctl`, `cml_buf`, `cml_latch`, `cml_bias`, `cml2cmos` (leaf blocks), and the
levels above `prescaler`, `vco_core` (the drawn core: pair and start-up stage) and
`pilot_wake` (the macro). Ports are those of the architecture's block table, with two
leaves added and two grown:
- `cml_bias` (`ibias vss`), the prescaler's shared tail diode, so that the four latches take
  one 50 uA line as a voltage (design notes);
- `amp_ctl` (`tank_p tank_n ibt wake vdd vss`), the amplitude limiter (design review RV-8): a
  rectifying differential pair on the tank, AC-coupled, against a threshold that is a ratio
  of matched rsil resistors times VDD, with an integrating and a proportional path that sink
  current from the tail line ibt when the amplitude passes it;
- `varactor` (`tank_p tank_n vtune wake vdd vss`): AC-coupled pMOS varactors whose channel
  sits on a bias line VDD/2 + VSG, so the C-V step is centred on mid-scale (RV-6);
- `bias` (`iref wake ibt ibuf ipre ic2c code3 code2 code1 code0 vdd vss`): the tail line
  keyed by the code, 155 uA + 8 uA per LSB, so the tail current follows the tank's
  capacitance (RV-8).

Logic: `logic/rtl/band_cal.sv` (inputs clk_ref, wake, clk_div and the power-on reset rst_n,
RV-9), with `band_cal_cosim.sv` for ngspice's d_cosim (one input vector
`{clk_div, clk_ref, wake, rst_n}`, one output vector `{done, code}`).

## Results

Every row of the specification, with its limit and the worst figure over the corners it is
judged at, from the clean-clone CI run of commit affbe28 (`.ci/run` with an empty HOME,
2026-12-23 09:12 UTC: `make test` 1959 s on 8 cores for the three configurations). The
drawn core (vco_pair and startup, `layout/vco_core.py`) is extracted and simulated in the
whole circuit; the blocks that the specification does not have drawn (tank, bank, varactor,
bias, CML chain) are simulated from their schematics, which signoff's table writes as "met
on the schematic". `signoff/pilot_wake.toml` ended SIGNOFF OPEN: 25 of its 26 rows met, the
one missed (the project's own device_voltage_cal) stands in `signoff/pending`, and its four
planted faults were caught. Not signed off. The drawn leaves' own configurations,
`signoff/vco_pair.toml` and `signoff/startup.toml`, ended SIGNOFF PASS (DRC clean, LVS
matched, their rows and their planted faults).

| row | limit | worst | where | state |
|---|---|---|---|---|
| start-up to within 1 dB | <= 40 ns | 16.5 ns | ss_hot | met, extracted core |
| amplitude, diff zero-peak | >= 0.40 V | 0.435 V | ss_hot | met, extracted core |
| hop: within 5% | <= 30 ns | 21.4 ns | ss_hot | met, extracted core |
| hop: ripple from hop + 30 ns | < 2% | 1.20% | ss_hot | met, extracted core |
| frequency after calibration (reltol 1e-3, see below) | +-60 MHz | -31.3 MHz | tt | met, extracted core |
| the same, 10 mismatch seeds | +-60 MHz | -34.0 MHz | tt, seed 10 | met, extracted core |
| wake to calibrated | <= 1200 ns | 890 ns | all | met, extracted core |
| power while oscillating | <= 11 mW | 8.36 mW | tt | met, extracted core |
| sleep current, reference on | <= 5 uA | 3.30 uA | ff_hot | met, extracted core |
| band top, code 0 | >= 2.61 GHz | 2.652 GHz | ss_hot | met, extracted core |
| band bottom, code 15 | <= 2.27 GHz | 2.219 GHz | ff_hot | met, extracted core |
| band-select bench failures | 0 | 0 | - | met |
| Verilog-A model start-up against the transistors | +-20% | +8.5% | ff_hot (-3.8 to +8.5%) | met, extracted core |
| counter setup slack at 750 MHz, 5% derate | >= 0 ns | 0.139 ns | slow Liberty | met, routed |
| counter hold slack, 5% derate | >= 0 ns | 0.097 ns | fast Liberty | met, routed |
| counter layout: DRC, routing and timing violations | 0 | 0 | both | met, routed |
| stretch: start-up | <= 20 ns | 16.5 ns | ss_hot | met, extracted core |
| stretch: VBIAS noise at 1 MHz (.noise, an estimate) | <= 0.409 nV/rtHz | 21.4 nV/rtHz | ff_hot | missed after three recorded attempts (best 13.9) |

The cal bench alone runs at reltol 1e-3 (14 runs of 1.6 us; the project's other benches run
at 1e-4): at tt the same code read 11 MHz higher at 1e-4 (design review, issue 6), so its
frequency rows carry about that simulator error, within the +-60 MHz limit either way.

The project's own rows (the design review's findings; limits are the design's budgets):

| row | limit | worst | where | state |
|---|---|---|---|---|
| conduction angle of a pair device (RV-1) | < 180 deg | 168.5 deg | ss_hot | met, extracted core |
| fundamental of the pair current over IB (RV-1) | > 1.27 | 1.574 | ss_hot | met, extracted core |
| device voltage on the tank nodes, last 100 ns (RV-2) | < 1.6 V | 1.598 V | ff_hot, VTUNE at VDD | met, extracted core |
| the same over the whole calibration (RV-2) | < 1.6 V | 1.627 V | ff_hot | missed: start-up overshoot and the search's high codes (`signoff/pending`) |
| amplitude, 10 mismatch seeds (RV-2) | >= 0.40 V | 0.425 V | ss_cold, seed 7 | met (mean less 3 sigma 0.399 V) |
| ibt over corners / 10 seeds (RV-2) | 190 to 210 uA | 207.1 / 208.0 uA | ff_hot / tt | met |
| IB/ibt over VCM 0.30 to 0.45 V, drawn pair alone (RV-2) | 12 to 13 | 12.26 to 12.75 | ss_hot / ff_hot | met, extracted leaf |
| bias loop phase margin, two-pole fit (RV-3, an estimate) | >= 60 deg | 90 deg | all | met, extracted core: first order, no overshoot |
| divider leaves its balanced point, 10 seeds (RV-5) | <= 20 ns | 2.9 ns | tt, seed 5 | met |
| band-select reset test failures (DR-3) | 0 | 0 | - | met |
| the core's loss on the tank, drawn pair alone | >= 2 kohm | 2.58 kohm | ss_cold | met, extracted leaf |
| the stage's transition, drawn stage alone (DR-1) | 0.28 to 0.60 V | 0.325 / 0.552 V | ss_cold / ff_hot | met, extracted leaf |

The model's 1,000 wakes at 20 us awake per 1 ms (2%, start-up included) draw 138.2 uA on
average at tt (120.1 to 154.4 uA over the corners); its code-by-varactor table is
`model/freq_table.txt`. Per-corner figures, the model's parameters, the DC table of the
bias loop, the bias loop's step response, the amplitude window and the design failures
met are in the datasheet and the design notes under `doc/`.

![start-up at the four corners](doc/startup_corners.png)

![the model and the transistors from WAKE](doc/model_startup.png)

![calibration at tt](doc/cal_tt.png)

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
bias block's own decks at the four corners (the bias block's is also run by CI, for its
rows; the others are listed in `signoff/pending`). `make table` runs the model bench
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
logic's flow, the tune bench (the varactor's reach for the chirp, one code a run) and the
window bench (a short wake at a fixed code and VTUNE: the device voltages over the whole
run, the amplitude and the wake's overshoot), and it plants five faults (`tests/faults/`:
the bank's MSB short of units, and four slips in band_cal, one of them rst_n left out of
the ref domain). `signoff/vco_pair.toml` and `signoff/startup.toml` (kind analog)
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
