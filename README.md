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
one 50 uA line as a voltage (`doc/notes.md`). Logic: `logic/rtl/band_cal.sv`, with
`band_cal_cosim.sv` for ngspice's d_cosim.

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine with the EDA image (ngspice, Icarus
Verilog, signoff):

- `make sim`: the main job. Builds the logic for d_cosim, runs the cal bench at tt (the
  whole circuit waking, with a 30 ns sleep inside the first gate, and calibrating its
  band), prints `wake_to_cal_ns`, `freq_error_mhz` and `cal_code`, and writes
  `doc/cal_tt.png` (envelope, code and done against time).
- `make test`: what CI runs (`.ci/run` installs the Python packages first): `pytest`,
  then `signoff run signoff/pilot_wake.toml`, then prints `signoff/pending`.

`make dc` prints the bias loop's DC table at the four corners (DR-1).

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
