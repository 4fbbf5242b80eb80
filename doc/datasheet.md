# pilot-wake datasheet

2.44 GHz class-C LC VCO hard macro, IHP SG13G2, for a duty-cycled Doppler presence radar:
asleep at leakage, awake to full amplitude in under 17 ns from a reference-less
self-biasing start-up stage, its coarse band found by a counter-based binary search before
each chirp. Supply 1.08 to 1.32 V, -20 to 85 C.

Every figure comes from the clean-clone CI run of commit affbe28 (`.ci/run`, empty HOME,
2026-12-23 09:12 UTC: `signoff run signoff/pilot_wake.toml`, then the two drawn leaves'
configurations), unless another run is named. The drawn core (vco_pair and startup) is
extracted by Magic (capacitance only, parallel fingers merged by `layout/reduce.py`) and
simulated in the whole circuit; the blocks that the specification does not have drawn (the
tank, bank, varactor, bias block and CML chain) are simulated from their schematics, which
signoff's table writes as "met on the schematic". Verdicts of that run: SIGNOFF OPEN for
the macro (25 of 26 rows met; the one missed is the project's own device_voltage_cal, in
`signoff/pending`), SIGNOFF PASS for vco_pair and startup. Not signed off.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply |
| iref | in | 50 uA reference from the system; the macro's power-down switch gates it (asleep the source goes into compliance, 38 nA leaks in at ff_hot) |
| wake | in | CMOS, high = awake; low = asleep and the band search reset |
| vtune | in | varactor, 0 to VDD, mid-scale VDD/2 (the chirp PLL's input); frequency rises with VTUNE |
| code3..code0 | in | coarse band from band_cal; code 0 is the highest frequency |
| lo_p, lo_n | out | CML LO for the mixer port (100 fF each) |
| div4_p, div4_n | out | CML /4 for the chirp PLL |
| div4 | out | CMOS /4, the band counter's clock |

band_cal (logic/rtl/band_cal.sv, placed beside the macro): inputs clk_ref (25 MHz), wake
(asynchronous), clk_div (div4, up to 750 MHz); outputs code[3:0], done.

## Modes

| mode | what runs | current / time (worst over the corners unless named) |
|---|---|---|
| asleep | leakage only; the reference gated off, code 1000 held | 3.30 uA at ff_hot (limit 5); 0.002 to 0.16 uA at the other corners (the macro at DC, model bench) |
| waking | bias lines, the tail's precharge, the start-up stage at full gain | tail current at 90% 1.1 (ff_hot) to 4.6 ns (ss_cold) after WAKE; envelope within 1 dB 9.7 (tt) to 16.5 ns (ss_hot) |
| calibrating | band_cal's binary search, four 160 ns gates of div4 | done 890 ns after the last WAKE rise at every corner (cal bench); at most 23 ref cycles, 920 ns, over the fsm bench's WAKE phases |
| running | class-C oscillation at the calibrated code | 8.36 mW at tt; 6.60 (ss_hot) to 10.02 mW (ff_hot) |
| duty-cycled | 20 us awake per 1 ms (2%), start-up included: the model's 1,000 wakes | 138.2 uA mean at tt (0.166 mW); 120.1 (ss_hot) to 154.4 uA (ff_hot) |

## Every row of the specification

Limit, the worst figure over the corners (and seeds) the row is judged at, its margin, and
where it is worst.

| row | limit | worst | margin | where |
|---|---|---|---|---|
| start-up to within 1 dB | <= 40 ns | 16.51 ns | 23.5 ns (59%) | ss_hot |
| steady amplitude, diff zero-peak | >= 0.40 V | 0.435 V | 35 mV (8.7%) | ss_hot |
| hop: within 5% | <= 30 ns | 21.42 ns | 8.6 ns (29%) | ss_hot |
| hop: ripple after settling | < 2% | 1.20% | 0.80 points | ss_hot |
| frequency after calibration, VTUNE mid | +-60 MHz | -31.3 MHz | 28.7 MHz | tt |
| the same, 10 mismatch seeds | +-60 MHz | -34.0 MHz | 26.0 MHz | tt, seed 10 |
| wake to calibrated | <= 1200 ns | 890 ns | 310 ns (26%) | every corner |
| supply power oscillating | <= 11 mW | 8.36 mW | 2.64 mW (24%) | tt |
| sleep current, bench reference excluded | <= 5 uA | 3.30 uA | 1.70 uA (34%) | ff_hot |
| band top, code 0, VTUNE mid | >= 2.61 GHz | 2.652 GHz | 42 MHz | ss_hot |
| band bottom, code 15, VTUNE mid | <= 2.27 GHz | 2.219 GHz | 51 MHz | ff_hot |
| model start-up against the transistors | +-20% | +8.54% | 11.5 points | ff_hot |
| band-select bench failures | 0 | 0 | - | - |
| counter setup slack at 750 MHz, 5% derate | >= 0 ns | 0.139 ns | 10% of the period | slow Liberty (1.08 V, 125 C) |
| counter hold slack, 5% derate | >= 0 ns | 0.097 ns | - | fast Liberty (1.32 V, -40 C) |
| counter layout: DRC, routing, timing violations | 0 | 0 | - | both |
| stretch: start-up | <= 20 ns | 16.51 ns | 3.5 ns | ss_hot |
| stretch: VBIAS noise at 1 MHz (.noise, an estimate) | <= 0.409 nV/rtHz | 21.4 nV/rtHz | missed, 34.4 dB over | ff_hot |

The cal bench runs at reltol 1e-3 (its 14 runs of 1.6 us dominate CI), the others at 1e-4
with trtol 1: at tt the same code read 11 MHz higher at 1e-4 (design review, issue 6), so
the calibration rows carry about that simulator error.

The project's own rows (the design review's findings; limits are the design's budgets):

| row | limit | worst | where |
|---|---|---|---|
| conduction angle of a pair device (RV-1) | < 180 deg | 168.5 deg | ss_hot |
| fundamental of the pair current over IB (RV-1) | > 1.27 | 1.574 | ss_hot |
| device voltage on the tank nodes, last 100 ns (RV-2) | < 1.6 V | 1.598 V | ff_hot 85 C, VTUNE = VDD |
| the same over the whole calibration (RV-2) | < 1.6 V | 1.627 V, missed | ff_hot |
| amplitude, 10 mismatch seeds (RV-2) | >= 0.40 V | 0.425 V | ss_cold, seed 7 |
| bias block's ibt, corners / 10 seeds (RV-2) | 190 to 210 uA | 207.1 / 208.0 uA | ff_hot / tt |
| bias loop phase margin, two-pole fit (RV-3, an estimate) | >= 60 deg | 90 deg (first order) | every corner |
| divider leaves its balanced point, 10 seeds (RV-5) | <= 20 ns | 2.9 ns | tt, seed 5 |
| band-select reset test failures (DR-3) | 0 | 0 | - |
| drawn pair alone: IB/ibt at VCM 0.30 and 0.45 V | 12 to 13 | 12.26 to 12.75 | ss_hot / ff_hot |
| drawn pair alone: the core's loss on the tank | >= 2 kohm | 2.58 kohm | ss_cold |
| drawn stage alone: its transition, eq. (5) (DR-1) | 0.28 to 0.60 V | 0.325 / 0.552 V | ss_cold / ff_hot |

Over the whole calibration at ff_hot the tank's highest node reaches 1.627 V, over the
sg13_lv model cards' 1.6 V: the start-up overshoots ~20% after each WAKE, and the search's
codes 0100 and 0110 run the tank at 2.5 to 2.6 GHz. It is open in `signoff/pending`.

## Per corner

| figure | tt 1.20 V 27 C | ss_cold 1.08 V -20 C | ss_hot 1.08 V 85 C | ff_hot 1.32 V 85 C | limit |
|---|---|---|---|---|---|
| start-up to 1 dB, ns | 9.67 | 14.25 | 16.51 | 10.56 | <= 40 (stretch 20) |
| start-up, the Verilog-A model, ns | 9.48 | 13.71 | 16.82 | 11.47 | - |
| model against transistors, % | -1.94 | -3.75 | +1.88 | +8.54 | +-20 |
| amplitude, V diff zero-peak | 0.489 | 0.441 | 0.435 | 0.547 | >= 0.40 |
| amplitude, the model, V | 0.493 | 0.445 | 0.441 | 0.557 | - |
| frequency at code 1000, GHz | 2.348 | 2.278 | 2.269 | 2.435 | - |
| supply power oscillating, mW | 8.36 | 6.85 | 6.60 | 10.02 | <= 11 at tt |
| tail current IB (oscillating), mA | 2.55 | 2.44 | 2.44 | 2.66 | budget 3.0 |
| VCM oscillating, V | 0.418 | 0.306 | 0.344 | 0.538 | - |
| tail current at 90%, from WAKE, ns | 2.2 | 4.6 | 4.5 | 1.1 | budget 5 |
| conduction angle of a pair device, deg | 157.4 | 157.4 | 168.5 | 156.9 | < 180 (class-C) |
| fundamental of the pair current over IB | 1.624 | 1.630 | 1.574 | 1.627 | > 1.27 (class-B 4/pi) |
| device voltage on the tank nodes, last 100 ns, V | 1.434 | 1.288 | 1.288 | 1.582 | < 1.6 |
| hop settle, worst hop, ns | 11.3 | 19.4 | 21.4 | 8.0 | <= 30 |
| hop ripple from hop + 30 ns, % | 0.14 | 0.68 | 1.20 | 0.10 | < 2 |
| bias loop: 63% time of a 10 uA step, ns | 9.8 | 11.0 | 14.8 | 8.7 | - |
| bias loop: unity gain (fit), MHz | 16.1 | 14.5 | 10.9 | 18.1 | - |
| capacitance on vbias (fit), pF | 6.9 | 7.7 | 7.7 | 6.2 | - |
| code 0, GHz | 2.724 | 2.660 | 2.652 | 2.803 | >= 2.61 |
| code 15, GHz | 2.130 | 2.057 | 2.048 | 2.219 | <= 2.27 |
| calibrated code | 6 | 4 | 4 | 7 | - |
| frequency error after calibration, MHz | -31.3 | -9.5 | -24.0 | +22.5 | +-60 |
| wake to calibrated, ns | 890 | 890 | 890 | 890 | <= 1200 |
| highest tank node over the calibration, V | 1.488 | 1.365 | 1.369 | 1.627 | < 1.6 (missed) |
| bias block's ibt, uA | 201.6 | 196.2 | 196.6 | 207.1 | 190 to 210 |
| VBIAS noise at 1 MHz, nV/rtHz (estimate) | 19.6 | 17.0 | 20.8 | 21.4 | <= 0.409 (stretch) |
| sleep current, uA (sleep bench, transient) | - | - | - | 3.30 | <= 5 at ff_hot |
| the macro at DC asleep / awake (model bench) | 0.065 uA / 6.91 mA | 0.002 uA / 6.24 mA | 0.159 uA / 6.00 mA | 3.296 uA / 7.56 mA | - |
| mean supply current, 1,000 wakes at 2% duty, uA | 138.2 | 124.9 | 120.1 | 154.4 | - |

The device voltage at ff_hot with VTUNE at 0 and at VDD (the row device_voltage): 1.581 and
1.598 V at 85 C, 1.572 and 1.587 V at -20 C.

## Mismatch (fixed seeds 1 to 10)

| figure | corner | least | greatest | limit |
|---|---|---|---|---|
| frequency error after calibration, MHz | tt | -34.0 | +15.9 | +-60 |
| amplitude, V (mean 0.439, sigma 13.3 mV) | ss_cold | 0.425 | 0.467 | >= 0.40 every seed |
| bias block's ibt, uA | tt | 197.0 | 208.0 | 190 to 210 |
| divider start with no stated offset, ns | tt | 0 | 2.9 | <= 20 |

The amplitude's mean less three sigma is 0.399 V, 0.7 mV under 0.40 V (a budget, in
`signoff/pending`).

## Frequency against code and VTUNE

The Verilog-A model's table, `model/freq_table.txt` (generated by `model/table.py` from the
model bench at each corner of the run above; the four corners are in the file). MHz at tt:

| code | VTUNE 0 | 0.25 VDD | 0.5 VDD | 0.75 VDD | VDD |
|---|---|---|---|---|---|
| 0 | 2698.9 | 2699.0 | 2712.1 | 2805.6 | 2815.0 |
| 1 | 2653.5 | 2653.7 | 2666.1 | 2754.8 | 2763.7 |
| 2 | 2595.6 | 2595.8 | 2607.3 | 2690.2 | 2698.4 |
| 3 | 2555.2 | 2555.4 | 2566.4 | 2645.3 | 2653.2 |
| 4 | 2495.3 | 2495.4 | 2505.7 | 2579.0 | 2586.3 |
| 5 | 2459.4 | 2459.5 | 2469.3 | 2539.4 | 2546.3 |
| 6 | 2413.0 | 2413.2 | 2422.4 | 2488.4 | 2495.0 |
| 7 | 2380.5 | 2380.6 | 2389.5 | 2452.8 | 2459.1 |
| 8 | 2328.3 | 2328.5 | 2336.8 | 2395.9 | 2401.7 |
| 9 | 2299.1 | 2299.2 | 2307.2 | 2364.0 | 2369.6 |
| 10 | 2261.1 | 2261.2 | 2268.8 | 2322.8 | 2328.1 |
| 11 | 2234.2 | 2234.3 | 2241.7 | 2293.7 | 2298.8 |
| 12 | 2193.8 | 2193.9 | 2200.9 | 2250.1 | 2254.9 |
| 13 | 2169.3 | 2169.4 | 2176.1 | 2223.6 | 2228.3 |
| 14 | 2137.3 | 2137.4 | 2143.8 | 2189.2 | 2193.6 |
| 15 | 2114.6 | 2114.7 | 2120.9 | 2164.8 | 2169.1 |

The table is the tank's small-signal resonance (coil, bank, varactor, the pair held off,
buffer) fitted at each corner: 0.2 to 0.8% under the oscillating transistors at codes 0, 8
and 15 (the band and startup benches). The varactor's small-signal curve is flat below
VTUNE = VDD/2 and steps 44 (code 15) to 94 MHz (code 0) between 0.5 and 0.75 VDD; the large-signal curve of
the oscillating tank is smoother (the effective capacitance at balance averages the C-V
curve over the swing), which this table does not carry.

## The Verilog-A model

`model/pilot_wake.va` (OpenVAF): the tank's envelope from its energy balance, the pair's
describing function by quadrature, vcm on CTAIL, vbias on CX driven by the start-up stage
through the RB-CB branches, the wake states of the bias block and the stage, f(code,
VTUNE), and the supply current. Its parameters come from the model bench's own block runs
at each corner (DC and AC of the pair, the stage and the tank with the bank and varactor, a
wake transient of the bias block into the tail and of the stage, DC of the macro), never
from the start-up transient it is compared with; it starts from the same 1 mV kick as the
transistors. Figures per corner are in the table above; the fitted parameters, residuals
and limits are in the design notes (the Verilog-A model).

![model and transistors from WAKE](model_startup.png)

## The band-select logic

band_cal through OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform
(`logic/flow/run.sh`): 140 cells (33 flops), 2,638 um2 of cells in a 160 x 160 um die (120 um
core, the platform's power ring). clk_div at 750 MHz and clk_ref at 25 MHz, timed on the
routed design with each Liberty corner alone and a 5% derate:

| | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| setup slack clk_div / clk_ref, ns | 0.139 / 0.869 | 0.807 / 1.142 |
| hold slack clk_div / clk_ref, ns | 0.259 / 0.273 | 0.097 / 0.104 |
| setup, hold, slew, capacitance, fanout violations | 0 | 0 |

DRC markers of the router and of the final check, unrouted nets and antenna faults: 0.
The fsm bench (its VCO from the table above, tt's table scaled across 2.44 GHz in 352 steps
finer than a count, each corner's table, the VCO over the counter's range, 960 WAKE pulses
shorter than a ref period): 0 failures, done at most 23 ref cycles after the last WAKE rise,
worst error 37.9 MHz over the sweep and -17.6 MHz on tt's own table. The reset test (four power-up orders with every
register X, 388 sleeps with clk_div running, stopped, X or undriven): 0 failures.

## The drawn core

`layout/vco_core.py` (KLayout, the kit's PCells): vco_core 208.2 x 162.0 um (33,740 um2),
the pair's leaf 208.2 x 123.4 um and the start-up stage's 146.3 x 38.6 um below it on the
pair's axis; the tank pins at the top edge. The pair is interdigitated ABBA with dummies;
RB, CB and both sides mirror-symmetric; the tail and its cascode in halves either side of
the diode; CTAIL under the tail. DRC: no violation (the kit's deck; fill is not drawn, so
the whole-cell minimum densities are left to the chip's fill). LVS: vco_pair 22 devices and
8 ports, startup 17 devices and 5 ports match; extracted wiring 524 fF and 280 fF.

![the drawn core](vco_core.png)

## Curves

![start-up at the four corners](startup_corners.png)

Start-up from the 1 mV differential kick at WAKE, code 1000 (`benches/plot_startup.py`).
The envelope overshoots by ~20% at ff_hot before the bias loop brings vbias down.

![frequency against code and VTUNE](freq_table.png)

The model's table: f(code, VTUNE) at tt, and f(code) at mid-scale at the four corners
(`model/plot_model.py`).

![a hop at tt](hop_tt.png)

The hop bench at tt: code 0111 to 1000 at 200 ns and back at 400 ns, with each hop's
settle time and ripple (`benches/plot_hop.py`).

![calibration at tt](cal_tt.png)

Wake, a 30 ns sleep inside the first gate, and the band search at tt (`benches/plot_cal.py`;
`make sim` writes it anew).

All plots are drawn from the run above by `make plots` (from a `signoff run`'s folder).
