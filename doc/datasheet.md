# pilot-wake datasheet

2.44 GHz class-C LC VCO hard macro, IHP SG13G2, for a duty-cycled Doppler presence radar:
asleep at leakage, awake to full amplitude in under 32 ns (code 1000) from a reference-less
self-biasing start-up stage, its amplitude held in the devices' window by a limiter on the
tail line, its coarse band found by a counter-based binary search before each chirp, and a
centred varactor that reaches the whole 2.400-2.4835 GHz band from the search's code.
Supply 1.08 to 1.32 V, -20 to 85 C.

Every figure comes from the clean-clone CI run of commit 5c7a24e (`.ci/run`, empty HOME,
2026-12-25 00:18 to 01:32 UTC, 8 cores, `make test` 71.7 minutes on a machine ~1.9 times
slower than the last run's, over the 45 asked: `signoff/pending`, ci_time; `signoff run
signoff/pilot_wake.toml` and, beside it, the two drawn leaves' configurations), unless
another run is named. The drawn core (vco_pair
and startup) is extracted by Magic (capacitance only, parallel fingers merged by
`layout/reduce.py`) and simulated in the whole circuit; the blocks that the specification
does not have drawn (the tank, bank, varactor, amplitude limiter, bias block and CML chain)
are simulated from their schematics, which signoff's table writes as "met on the schematic".
Verdicts: SIGNOFF OPEN for pilot_wake, spec 46 of 49 items (bias_ibt, window_amplitude and
hop_device_voltage missed, all three in `signoff/pending`), its five planted faults caught;
signoff/vco_pair.toml and signoff/startup.toml: SIGNOFF PASS. Not signed off.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply |
| iref | in | 50 uA reference from the system; the macro's power-down switch gates it (asleep the source goes into compliance, 38 nA leaks in at ff_hot) |
| wake | in | CMOS, high = awake; low = asleep and the band search reset |
| vtune | in | varactor, 0 to VDD, mid-scale VDD/2 (the chirp PLL's input): it drives only the varactor's gates, through 2 kohm each (no DC current; an 11 to 16 MHz pole with the gates' capacitance); frequency rises with VTUNE |
| code3..code0 | in | coarse band from band_cal; code 0 is the highest frequency; the code also keys the tail current (155 uA + 8 uA a code into the tail mirror) |
| lo_p, lo_n | out | CML LO for the mixer port (100 fF each) |
| div4_p, div4_n | out | CML /4 for the chirp PLL, 20 fF each |
| div4 | out | CMOS /4, the band counter's clock |

band_cal (logic/rtl/band_cal.sv, placed beside the macro):

| pin | direction | function |
|---|---|---|
| clk_ref | in (band_cal) | 25 MHz reference |
| wake | in (band_cal) | asynchronous; low resets both clock domains |
| clk_div | in (band_cal) | div4, up to 750 MHz |
| rst_n | in (band_cal) | CMOS, active low, asynchronous: the system's power-on reset; low clears both of band_cal's clock domains (code 1000, done 0, as asleep); released through each domain's 2-flop synchroniser, the search then starts as after a WAKE rise (RV-9) |
| code[3:0], done | out (band_cal) | the band code and the calibration's end |

## Modes

| mode | what runs | current / time (worst over the corners unless named) |
|---|---|---|
| asleep | leakage only; the reference gated off, code 1000 held; the CML chain's tail line clamped to vss | 2.75 uA at ff_hot, VTUNE mid (3.00 at VTUNE 0, 2.72 at VDD; limit 5) |
| waking | bias lines, the tail's precharge, the start-up stage at full gain, the limiter's soft start (its integrator starts at ~0.6 VDD and holds part of the tail current, released as the envelope grows) | tail current at 90% 10.7 (ff_hot) to 20.4 ns (ss_hot) after WAKE; envelope within 1 dB 16.3 (ff_hot) to 31.5 ns (ss_hot) at code 1000; the CML chain's tail line within 1% 24 to 35 ns and div4 at 4 from 16 to 21 ns after WAKE (design notes, "The divider at every crossing (issue 22)"); the varactor's frequency within ~1 MHz 40 to 50 ns after WAKE (its bias line's kick on the gates) |
| calibrating | band_cal's binary search, four 160 ns gates of div4; each code change make-before-break in the bank (its bits close ~1.6 ns and open ~2.6 ns after the code at ff_hot) | done 885 ns after the last WAKE rise at every corner (cal bench); at most 23 ref cycles, 920 ns, over the fsm bench's WAKE phases |
| running | class-C oscillation at the calibrated code, amplitude held by the limiter at ~0.38 VDD | 9.76 mW at tt; 6.76 (ss_hot) to 11.68 mW (ff_hot) |
| duty-cycled | 20 us awake per 1 ms (2%), start-up included: the model's 1,000 wakes | 159.4 uA mean at tt; 122.3 (ss_hot) to 177.3 uA (ff_hot) |

## Every row of the specification

Limit, the worst figure over the corners (and seeds) the row is judged at, its margin, and
where it is worst.

| row | limit | worst | margin | where |
|---|---|---|---|---|
| start-up to within 1 dB | <= 40 ns | 31.45 ns | 8.5 ns (21%) | ss_hot |
| steady amplitude, diff zero-peak | >= 0.40 V | 0.419 V | 19 mV (4.7%) | ss_hot |
| hop: within 5% | <= 30 ns | 10.87 ns | 19.1 ns (64%) | ss_hot |
| hop: ripple after settling | < 2% | 0.91% | 1.09 points | ss_cold |
| frequency after calibration, VTUNE mid | +-60 MHz | -23.6 MHz | 36.4 MHz | tt |
| the same, 10 mismatch seeds | +-60 MHz | -25.3 MHz | 34.7 MHz | tt, seed 6 |
| wake to calibrated | <= 1200 ns | 885 ns | 315 ns (26%) | every corner |
| supply power oscillating | <= 11 mW | 9.76 mW | 1.24 mW (11%) | tt |
| sleep current, bench reference excluded | <= 5 uA | 2.75 uA | 2.25 uA (45%) | ff_hot |
| band top, code 0, VTUNE mid | >= 2.61 GHz | 2.699 GHz | 89 MHz | ss_cold |
| band bottom, code 15, VTUNE mid | <= 2.27 GHz | 2.218 GHz | 52 MHz | ff_hot |
| model start-up against the transistors | +-20% | -9.66% | 10.3 points | ss_cold |
| band-select bench failures | 0 | 0 | - | - |
| counter setup slack at 750 MHz, 5% derate | >= 0 ns | 0.158 ns | 12% of the period | slow Liberty (1.08 V, 125 C) |
| counter hold slack, 5% derate | >= 0 ns | 0.104 ns | - | fast Liberty (1.32 V, -40 C) |
| counter layout: DRC, routing, timing violations | 0 | 0 | - | both |
| stretch: start-up | <= 20 ns | 31.45 ns | missed, 11.5 ns over | ss_hot |
| stretch: VBIAS noise at 1 MHz (.noise, an estimate) | <= 0.409 nV/rtHz | 21.3 nV/rtHz | missed, 34.3 dB over | ff_hot |

Every oscillating bench, the cal bench included, runs at steps of at most 10 ps and reltol
1e-4 under the trapezoidal rule since issue 14 (at tt and trtol 1 it read code 1000 at
2366.4 MHz against 2368.3 MHz at 2 ps steps, gear at 10 ps 2363.8; design notes, "The
integration method (issue 14)"). The truncation tolerance is trtol 1.5 in the decks without
XSPICE devices and 3 in the cal bench, each within 2 MHz of trtol 1 at the frequencies its
bench reads (1.15 MHz at 2.955 GHz; 1.84 MHz in the cal bench) and every device voltage
within 0.2 mV (design notes, "The sign-off's cost (issue 14)"); the cal bench's first gate
reads 0.4 to 1.2 MHz under the startup bench's frequency.

The project's own rows (the design review's findings; limits are the design's budgets):

| row | limit | worst | where |
|---|---|---|---|
| conduction angle of a pair device (RV-1) | < 180 deg | 170.9 deg | ss_hot |
| fundamental of the pair current over IB (RV-1) | > 1.27 | 1.566 | ss_hot |
| reach down at the codes that can lie in the search's window (RV-6) | f(0.1 VDD) <= 2.400 GHz | 43.3 MHz to spare | tt, code 6 |
| reach up at those codes (RV-6) | f(0.9 VDD) >= 2.4835 GHz | 12.6 MHz to spare | ss_hot, code 6 |
| device voltage, whole run, codes 0/4/8/15, VTUNE 0/VDD (RV-8) | < 1.6 V | 1.5801 V | ff_hot -20 C, code 15, VTUNE VDD |
| amplitude at the slow corners, codes 0/8/15, VTUNE 0/VDD (RV-8) | >= 0.40 V | 0.3872 V, missed | ss_cold, code 0, VTUNE 0 |
| wake overshoot at ff_hot (RV-8, printed) | budget 10% | 4.23% | ff_hot -20 C, code 0, VTUNE VDD |
| device voltage over the whole calibration (RV-8, RV-12) | < 1.6 V | 1.5748 V | ff_hot, the pair's drain |
| device voltage through code changes, ff_hot 85/-20 C, VTUNE VDD (RV-12) | < 1.6 V | 1.6005 V, missed | 1111 -> 0000, 85 C (the other seven 1.5679 to 1.5848 V) |
| envelope through those code changes, peak / dip (RV-12, printed) | budgets +5% / 35% | +17.4% / 51.9% | 1111 <-> 0000 (one-code hops +0.4 to +6.5%, 16.6 to 34.0%) |
| the bank's DNL (RV-12) | <= 0.5 LSB | 0.44 LSB | ff_hot |
| sleep current, VTUNE 0 and VDD (RV-14) | <= 5 uA | 3.00 uA | ff_hot, VTUNE 0 |
| amplitude, 10 mismatch seeds (RV-2) | >= 0.40 V | 0.402 V (seed 9; mean 0.417 V, sigma 11.2 mV) | ss_cold |
| bias block's ibt at code 1000, corners (RV-2) | 208.05 to 229.95 uA | 205.9 uA, missed (tt 213.5, ff_hot 220.9) | ss_cold |
| bias loop phase margin, two-pole fit (RV-3, an estimate) | >= 60 deg | 90 deg (first order, no second pole found) | every corner |
| divider leaves its balanced point, 10 seeds (RV-5) | <= 20 ns | 1.65 ns | tt, seed 1 (the crossing's ten seeds, where the row now judges: 2.85 ns) |
| the /4 at fast silicon and passives, 1.08 V, -20 C, tank 0.435 V at 2.429 GHz, 10 seeds, no stated offset (RV-15) | every period 4 | 4.0000 | every seed |
| the /4 at the band's top, 3.0 GHz, 0.40 V, 1.08 V, 85 C, ff and ss (RV-15) | every period 4 | 4.0000 to 4.0001 | every seed |
| the /4 in the whole circuit at that crossing, code 1000, VTUNE mid, 5 seeds and the plain run (RV-15) | every period 4 | 3.9999 to 4.0001 | every run |
| the /4 on the window rows' runs, codes 0/4/8/15, VTUNE 0/VDD (RV-15) | every period 4 | 3.9998 to 4.0002 | every run |
| frequency after calibration at fast silicon and passives, 1.08 V, -20 C (RV-15) | +-60 MHz | -13.6 MHz | code 1000 |
| band-select reset test failures (DR-3, RV-9) | 0 | 0 | - |

## Per corner

| figure | tt 1.20 V 27 C | ss_cold 1.08 V -20 C | ss_hot 1.08 V 85 C | ff_hot 1.32 V 85 C | limit |
|---|---|---|---|---|---|
| start-up to 1 dB, code 1000, ns | 22.65 | 30.98 | 31.45 | 16.34 | <= 40 (stretch 20) |
| start-up, the Verilog-A model, ns | 23.79 | 27.99 | 30.40 | 17.64 | - |
| model against transistors, % | +5.04 | -9.66 | -3.35 | +7.98 | +-20 |
| amplitude, V diff zero-peak | 0.475 | 0.423 | 0.419 | 0.524 | >= 0.40 |
| frequency at code 1000, GHz | 2.364 | 2.310 | 2.312 | 2.431 | - |
| supply power oscillating, mW | 9.76 | 8.00 | 6.76 | 11.68 | <= 11 at tt |
| tail current IB (oscillating), mA | 2.62 | 2.47 | 2.42 | 2.74 | budget 3.0 |
| VCM oscillating, V | 0.417 | 0.305 | 0.343 | 0.536 | - |
| tail current at 90%, from WAKE, ns | 14.0 | 19.3 | 20.4 | 10.7 | budget 5 (missed: the soft start) |
| conduction angle of a pair device, deg | 161.7 | 158.8 | 170.9 | 164.2 | < 180 (class-C) |
| fundamental of the pair current over IB | 1.609 | 1.624 | 1.566 | 1.595 | > 1.27 (class-B 4/pi) |
| device voltage on the tank, whole run, code 1000, V | 1.428 | 1.286 | 1.287 | 1.569 | < 1.6 |
| hop settle, worst hop, ns | 4.5 | 6.2 | 10.9 | 4.1 | <= 30 |
| hop ripple from hop + 30 ns, % | 0.45 | 0.91 | 0.90 | 0.16 | < 2 |
| hop: device voltage, whole run, V | 1.436 | 1.293 | 1.295 | 1.578 | < 1.6 (RV-12) |
| hop: envelope dip, worst hop, % | 27.7 | 26.2 | 30.3 | 28.5 | budget 35 |
| code 0, GHz | 2.737 | 2.699 | 2.706 | 2.789 | >= 2.61 |
| code 15, GHz | 2.145 | 2.085 | 2.086 | 2.218 | <= 2.27 |
| the bank's DNL, LSB | 0.405 | 0.375 | 0.376 | 0.440 | <= 0.5 |
| calibrated code | 7 | 5 | 5 | 8 | - |
| frequency error after calibration, MHz | -23.6 | +5.8 | +9.0 | -9.9 | +-60 |
| code 1000 in the cal bench's first gate, MHz | 2362.6 | 2309.3 | 2311.2 | 2430.1 | - |
| wake to calibrated, ns | 885 | 885 | 885 | 885 | <= 1200 |
| worst tank device over the calibration, V | 1.438 | 1.299 | 1.305 | 1.575 | < 1.6 |
| bias block's ibt at code 1000, uA | 213.5 | 205.9 | 206.5 | 220.9 | 208.05 to 229.95 (missed at ss) |
| VBIAS noise at 1 MHz, nV/rtHz (estimate) | 19.5 | 16.9 | 20.6 | 21.3 | <= 0.409 (stretch) |
| sleep current, uA (sleep bench, transient) | - | - | - | 2.75 | <= 5 at ff_hot |
| mean supply current, 1,000 wakes at 2% duty, uA | 159.4 | 142.3 | 122.3 | 177.3 | - |

The codes that lie in the search's window at each corner (the tune bench: each run decides
from its own mid-scale frequency whether its code lies in 2.39-2.475 GHz; the rows run these
codes and one either side, and code 4 at the slow corners and 7 at ff_hot, which lie within
10 MHz above it), oscillating:

| corner | code | f at 0.1 / 0.5 / 0.9 VDD, GHz | margin down / up, MHz | gain max / min, MHz/V | pushing at mid-scale, MHz/V | amplitude at mid-scale, 30-40 ns after WAKE, V |
|---|---|---|---|---|---|---|
| tt | 6 | 2.3567 / 2.4512 / 2.5688 | 43.3 / 85.3 | 623 / -20 | -422 | 0.474 |
| tt | 7 | 2.3276 / 2.4188 / 2.5312 | 72.4 / 47.7 | 595 / -19 | -403 | 0.477 |
| ss_cold | 5 | 2.3333 / 2.4493 / 2.5563 | 66.7 / 72.8 | 716 / -7 | -434 | 0.408 |
| ss_cold | 6 | 2.2909 / 2.4010 / 2.5010 | 109.1 / 17.5 | 679 / -8 | -426 | 0.397 |
| ss_hot | 5 | 2.3378 / 2.4519 / 2.5513 | 62.2 / 67.8 | 619 / -23 | -405 | 0.420 |
| ss_hot | 6 | 2.2949 / 2.4031 / 2.4961 | 105.1 / 12.6 | 586 / -21 | -389 | 0.414 |
| ff_hot | 8 | 2.3557 / 2.4321 / 2.5439 | 44.3 / 60.4 | 532 / -32 | -330 | 0.524 |
| ff_hot | 9 | 2.3300 / 2.4041 / 2.5115 | 70.0 / 28.0 | 510 / -31 | -317 | 0.530 |

Over the 19 runs (codes 3 to 10) the supply pushing at mid-scale is -521 (ss_cold, code 4) to
-302 MHz/V (ff_hot, code 10); the tuning gain is a step, 486 to 801 MHz/V at its peak and near
zero (slightly negative) at 0.1 and 0.9 VDD (`signoff/pending`, RV-13).

## Mismatch (fixed seeds 1 to 10)

| figure | corner | least | greatest | limit |
|---|---|---|---|---|
| frequency error after calibration, seeds, MHz | tt | -25.3 (seed 6) | +9.7 (seed 3) | +-60 |
| amplitude, V | ss_cold | 0.402 (seed 9) | 0.435 (seed 3) | >= 0.40 every seed |
| bias block's ibt, uA | tt | 208.7 (seed 8) | 220.7 (seed 10) | 208.05 to 229.95 |
| divider start with no stated offset, ns | tt | 0 | 1.65 | <= 20 |
| divider start, no stated offset, fast passives, 1.08 V, -20 C, ns | ff | 0 | 2.85 | <= 20 |
| the /4's worst period, input periods, the same crossing | ff | 4.0000 | 4.0000 | 4 |
| frequency after calibration at that crossing, no stated offset, MHz (seeds 1-5, design notes) | ff | -15.2 | -12.5 | +-60 |

## Frequency against code and VTUNE

The Verilog-A model's table, `model/freq_table.txt` (generated by `model/table.py` from the
model bench at each corner of the run above; the four corners are in the file). MHz at tt:

| code | VTUNE 0 | 0.25 VDD | 0.5 VDD | 0.75 VDD | VDD |
|---|---|---|---|---|---|
| 0 | 2604.2 | 2612.5 | 2717.0 | 2914.4 | 2904.6 |
| 1 | 2563.5 | 2571.4 | 2670.9 | 2857.7 | 2848.5 |
| 2 | 2511.0 | 2518.4 | 2611.6 | 2785.4 | 2776.9 |
| 3 | 2474.4 | 2481.6 | 2570.5 | 2735.8 | 2727.7 |
| 4 | 2419.4 | 2426.1 | 2509.0 | 2662.0 | 2654.5 |
| 5 | 2386.7 | 2393.1 | 2472.5 | 2618.6 | 2611.5 |
| 6 | 2344.1 | 2350.1 | 2425.3 | 2562.6 | 2556.0 |
| 7 | 2314.3 | 2320.1 | 2392.3 | 2523.8 | 2517.5 |
| 8 | 2265.6 | 2271.0 | 2338.6 | 2461.0 | 2455.1 |
| 9 | 2238.6 | 2243.9 | 2309.0 | 2426.6 | 2420.9 |
| 10 | 2203.4 | 2208.4 | 2270.4 | 2381.9 | 2376.5 |
| 11 | 2178.6 | 2183.4 | 2243.3 | 2350.6 | 2345.5 |
| 12 | 2140.7 | 2145.3 | 2202.0 | 2303.3 | 2298.5 |
| 13 | 2117.9 | 2122.4 | 2177.3 | 2275.0 | 2270.3 |
| 14 | 2088.0 | 2092.3 | 2144.8 | 2238.0 | 2233.6 |
| 15 | 2066.9 | 2071.0 | 2121.9 | 2212.0 | 2207.8 |

The table is the tank's small-signal resonance (coil, bank, varactor, the pair held off, the
limiter's detector, buffer) fitted at each corner, with the centred varactor's C-V as a tanh
about mid-scale and a term for its ends' rise (design notes, failure 56). The oscillating
tank's curve, from the tune bench, is in doc/tuning_tt.png: the swing averages the C-V over
the gate's swing, so it is smoother than the small-signal one.

## The Verilog-A model

`model/pilot_wake.va` (OpenVAF): the tank's envelope from its energy balance, the pair's
describing function by quadrature, vcm on CTAIL, vbias on CX driven by the start-up stage
through the RB-CB branches, the wake states of the bias block and the stage, the tail line
keyed by the code, the amplitude limiter (its detector's current against the envelope, the
integrator with its charge share at WAKE, the integrating and proportional sinks on the tail
line, the detector's dead time after WAKE), f(code, VTUNE) with the centred varactor, and the
supply current. Its parameters come from the model bench's own block runs at each corner (DC
and AC of the pair, the stage and the tank with the bank, varactor and detector, the limiter
driven by sinusoids of known amplitude, a wake transient of the bias block into the tail and
of the stage, DC of the macro), never from the start-up transient it is compared with; it
starts from the same 1 mV kick as the transistors. Figures per corner are in the table
above; the equations, fitted parameters, residuals and bounds are in the design notes (the
Verilog-A model; the model of the amplitude control).

![model and transistors from WAKE](model_startup.png)

## The band-select logic

band_cal through OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform
(`logic/flow/run.sh`): 139 cells (33 flops), 2,618 um2 of cells in a 160 x 160 um die (120 um
core, the platform's power ring). clk_div at 750 MHz and clk_ref at 25 MHz, timed on the
routed design with each Liberty corner alone and a 5% derate:

| | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| setup slack clk_div / clk_ref, ns | 0.158 / 0.718 | 0.816 / 1.078 |
| hold slack clk_div / clk_ref, ns | 0.274 / 0.273 | 0.104 / 0.104 |
| setup, hold, slew, capacitance, fanout violations | 0 | 0 |

DRC markers of the router and of the final check, unrouted nets and antenna faults: 0.
The fsm bench (its VCO from the model's table of issue 7, tt's table scaled across 2.44 GHz
in 352 steps finer than a count, each corner's table, the VCO over the counter's range, 960
WAKE pulses shorter than a ref period): 0 failures, done at most 23 ref cycles after the
last WAKE rise. The reset test: four power-up orders with every register X and 388 sleeps
with clk_div running, stopped, X or undriven; and four power-on lanes with every register
at random 0/1 (fixed seeds) and WAKE high from power-up, rst_n released and pulsed 388
times: 0 failures (37,140 checks held in reset, 108 searches each ending on the bench's own
code). The flow times rst_n like wake: one and2 into the four synchroniser clears, 0.36 ns
at the slow corner.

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

Start-up from the 1 mV differential kick at WAKE, code 1000 (`benches/plot_startup.py`): the
limiter's soft start holds part of the tail current at WAKE, so the envelope meets its
final value from below.

![tuning curves at tt](tuning_tt.png)

The tune bench at tt: f against VTUNE at the codes its rows run, oscillating (the search's codes bold),
and the 2.400-2.4835 GHz band the chirp must reach (`benches/plot_tank.py`).

![the amplitude window over the codes](window.png)

The window bench: the amplitude at the slow corners and the highest device voltage over the
whole run at ff_hot (85 and -20 C), codes 0, 4, 8 and 15, VTUNE at either end, against
0.40 V and 1.6 V (`benches/plot_tank.py`).

![frequency against code and VTUNE](freq_table.png)

The model's table: f(code, VTUNE) at tt, and f(code) at mid-scale at the four corners
(`model/plot_model.py`).

![a hop at tt](hop_tt.png)

The hop bench at tt: code 0111 to 1000 at 100 ns and back at 230 ns, with each hop's settle
time and ripple (`benches/plot_hop.py`); the dip at each hop is the make-before-break union of
the two codes and the closing units' charge (design notes, "Code changes without a gap
(issue 14)").

![calibration at tt](cal_tt.png)

Wake, a 30 ns sleep inside the first gate, and the band search at tt (`benches/plot_cal.py`;
`make sim` writes it anew).

All plots are drawn from the run above by `make plots` (from a `signoff run`'s folder).
