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
         |  |  |  +---+-- cap_bank: 15 LSB of ~71 fF | search, 7-bit counter     |
         |  |  +------+-- varactor <-- VTUNE        +--+---------------------^--+
         |  +---------+-- cml_buf --> LO_P/N           | code[3:0], done     | div4
    +----+-------------+        +--> prescaler /4 --> cml2cmos -------------+--> DIV4_P/N
    | vco_pair         |                               |
    |  NMOS pair 160 um|<-- vbias -- startup <-- vcm --+   pMOS on VCM through RX,
    |  RB-CB, tail,    |--- vcm --------^                  IX from a replica, CX
    |  CTAIL, wake gate|
    +------------------+
    IREF 50 uA --> bias: cascoded mirror, power-down --> ibt 200, ibuf 50, ipre 50, ic2c 25 uA
```

Blocks, one a file in `cells/`: `tank`, `vco_pair`, `startup`, `cap_bank`, `varactor`,
`bias`, `cml_buf`, `cml_latch`, `cml_bias`, `cml2cmos` (leaf blocks), and the levels
above `prescaler`, `vco_core` (the drawn core: pair and start-up stage) and `pilot_wake`
(the macro). Ports are those of the architecture's block table, with one leaf added:
`cml_bias` (`ibias vss`), the prescaler's shared tail diode, so that the four latches take
one 50 uA line as a voltage (design notes). Logic: `logic/rtl/band_cal.sv`, with
`band_cal_cosim.sv` for ngspice's d_cosim.

## Results

Every row of the specification, with its limit and the worst figure over the corners it is
judged at, from `signoff run signoff/pilot_wake.toml` of 2026-12-22 23:18 UTC on commit
544bfd7 (20 minutes on 8 cores). All transistor rows are on the schematic: the core is not
drawn yet, so none is signed off on the extracted core. That run, made before the pending
list was written, ended SIGNOFF FAIL on four items, the four rows that `signoff/pending`
now lists first (model and flow not built). The clean-clone CI run of commit 1703727
(`.ci/run` with an empty HOME, 2026-12-22 23:44 UTC, `make test` 1252 s on 8 cores) gave
the same figures and ended SIGNOFF OPEN: not signed off.

| row | limit | worst | where | state |
|---|---|---|---|---|
| start-up to within 1 dB | <= 40 ns | 17.1 ns | ss_cold | met (schematic) |
| amplitude, diff zero-peak | >= 0.40 V | 0.428 V | ss_cold | met (schematic) |
| hop: within 5% | <= 30 ns | 21.6 ns | ss_hot | met (schematic) |
| hop: ripple from hop + 30 ns | < 2% | 1.05% | ss_hot | met (schematic) |
| frequency after calibration | +-60 MHz | -27.8 MHz | tt | met (schematic) |
| the same, 10 mismatch seeds | +-60 MHz | -29.6 MHz | tt, seed 8 | met (schematic) |
| wake to calibrated | <= 1200 ns | 890 ns | all | met (schematic) |
| power while oscillating | <= 11 mW | 9.33 mW | tt | met (schematic) |
| sleep current | <= 5 uA | 2.31 uA | ff_hot | met (schematic) |
| band top, code 0 | >= 2.61 GHz | 2.694 GHz | ss_cold | met (schematic) |
| band bottom, code 15 | <= 2.27 GHz | 2.234 GHz | ff_hot | met (schematic) |
| band-select bench failures | 0 | 0 | - | met |
| model start-up error | +-20% | - | - | open: model not built |
| counter setup / hold slack, violations | >= 0 ns / >= 0 ns / 0 | - | - | open: flow not built |
| stretch: start-up | <= 20 ns | 17.1 ns | ss_cold | met (schematic) |
| stretch: VBIAS noise at 1 MHz (.noise, an estimate) | <= 0.409 nV/rtHz | 22.9 nV/rtHz | ff_hot | missed, as the design review expected |

Per-corner figures, the DC table of the bias loop and the design failures met are in the
datasheet and the design notes under `doc/`.

![start-up at the four corners](doc/startup_corners.png)

![calibration at tt](doc/cal_tt.png)

## Use

Two commands do all the set-up on a fresh machine with the EDA image (ngspice, Icarus
Verilog, signoff):

- `make sim`: the main job. Builds the logic for d_cosim, runs the cal bench at tt (the
  whole circuit waking, with a 30 ns sleep inside the first gate, and calibrating its
  band), prints `wake_to_cal_ns`, `freq_error_mhz` and `cal_code`, and writes
  `doc/cal_tt.png` (envelope, code and done against time).
- `make test`: what CI runs (`.ci/run` installs the Python packages first): `pytest`,
  then `signoff run signoff/pilot_wake.toml`, then prints `signoff/pending`.

`make dc` prints the bias loop's DC table at the four corners (DR-1); `make blocks` runs
the CML chain's and the bias block's own decks at the four corners. Neither is part of CI:
no row of the specification judges their figures (listed in `signoff/pending`).

## Sign-off

The project needs `signoff`, the sign-off tool on the image. `signoff/pilot_wake.toml`
holds the leaf blocks and the benches and includes the locked limits
(`signoff/pilot_wake.limits.toml`, an equal copy of the specification's). Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the pending
list, `signoff/pending`, with its figure and reason.

## Layout

- `cells/` blocks; `benches/` ngspice decks and their post scripts; `meas/` measurements
  (numpy, scipy) with `tests/`; `logic/` RTL, its bench and Makefile; `signoff/` the
  configuration, the locked limits and the pending list; `doc/` the review table
  (`review.md`), design notes (`notes.md`) and plots.
- Build output stays under `build/`.
