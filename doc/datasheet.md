# pilot-wake datasheet

2.44 GHz class-C LC VCO hard macro, IHP SG13G2, for a duty-cycled Doppler presence radar:
asleep at leakage, awake to full amplitude in under 32 ns (code 1000) from a reference-less
self-biasing start-up stage, its amplitude held in the devices' window by a limiter on the
tail line, its coarse band found by a counter-based binary search before each chirp, and a
centred varactor that reaches the whole 2.400-2.4835 GHz band from the search's code.
Supply 1.08 to 1.32 V, -20 to 85 C.

Every figure comes from the clean-clone CI run of commit fc51448 (`.ci/run`, empty HOME,
2026-12-23 18:10 UTC: `signoff run signoff/pilot_wake.toml` and, beside it, the two drawn
leaves' configurations), unless another run is named. The drawn core (vco_pair and startup)
is extracted by Magic (capacitance only, parallel fingers merged by `layout/reduce.py`) and
simulated in the whole circuit; the blocks that the specification does not have drawn (the
tank, bank, varactor, amplitude limiter, bias block and CML chain) are simulated from their
schematics, which signoff's table writes as "met on the schematic". That run's cal bench
lacked one saved node (design notes, failure 58, mended in the deck): its calibration
figures here were read again from its raw files by the same post script with the two
detector-bypass pairs that need the node left out. Verdicts: SIGNOFF FAIL for pilot_wake, spec 23 of 29 items passed: the three calibration rows gave no value (the missing saved node, mended) and bias_ibt, window_amplitude and device_voltage_cal missed (all three in `signoff/pending`); its five planted faults were all caught (the bank's: code 15 at ff_hot 2.363 GHz). signoff/vco_pair.toml and signoff/startup.toml: SIGNOFF PASS. Not signed off.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply |
| iref | in | 50 uA reference from the system; the macro's power-down switch gates it (asleep the source goes into compliance, 38 nA leaks in at ff_hot) |
| wake | in | CMOS, high = awake; low = asleep and the band search reset |
| vtune | in | varactor, 0 to VDD, mid-scale VDD/2 (the chirp PLL's input): it drives only the varactor's gates, through 2 kohm each (no DC current; an 11 to 16 MHz pole with the gates' capacitance); frequency rises with VTUNE |
| code3..code0 | in | coarse band from band_cal; code 0 is the highest frequency; the code also keys the tail current (155 uA + 8 uA a code into the tail mirror) |
| lo_p, lo_n | out | CML LO for the mixer port (100 fF each) |
| div4_p, div4_n | out | CML /4 for the chirp PLL |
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
| asleep | leakage only; the reference gated off, code 1000 held | 4.10 uA at ff_hot (limit 5) |
| waking | bias lines, the tail's precharge, the start-up stage at full gain, the limiter's soft start (its integrator starts at ~0.6 VDD and holds part of the tail current, released as the envelope grows) | tail current at 90% 10.6 (ff_hot) to 19.9 ns (ss_hot) after WAKE; envelope within 1 dB 16.8 (ff_hot) to 31.3 ns (ss_hot) at code 1000; the varactor's frequency within ~1 MHz 40 to 50 ns after WAKE (its bias line's kick on the gates) |
| calibrating | band_cal's binary search, four 160 ns gates of div4 | done 915 ns after the last WAKE rise at every corner (cal bench); at most 23 ref cycles, 920 ns, over the fsm bench's WAKE phases |
| running | class-C oscillation at the calibrated code, amplitude held by the limiter at ~0.38 VDD | 8.94 mW at tt; 6.84 (ss_hot) to 10.88 mW (ff_hot) |
| duty-cycled | 20 us awake per 1 ms (2%), start-up included: the model's 1,000 wakes | 147.0 uA mean at tt; 124.0 (ss_hot) to 167.2 uA (ff_hot) |

## Every row of the specification

Limit, the worst figure over the corners (and seeds) the row is judged at, its margin, and
where it is worst.

| row | limit | worst | margin | where |
|---|---|---|---|---|
| start-up to within 1 dB | <= 40 ns | 31.30 ns | 8.7 ns (22%) | ss_hot |
| steady amplitude, diff zero-peak | >= 0.40 V | 0.417 V | 17 mV (4.3%) | ss_hot |
| hop: within 5% | <= 30 ns | 19.52 ns | 10.5 ns (35%) | ss_hot |
| hop: ripple after settling | < 2% | 1.88% | 0.12 points | ss_hot |
| frequency after calibration, VTUNE mid | +-60 MHz | -8.7 MHz | 51.3 MHz | ff_hot |
| the same, 10 mismatch seeds | +-60 MHz | -23.7 MHz | 36.3 MHz | tt, seed 5 |
| wake to calibrated | <= 1200 ns | 915 ns | 285 ns (24%) | every corner |
| supply power oscillating | <= 11 mW | 8.94 mW | 2.06 mW (19%) | tt |
| sleep current, bench reference excluded | <= 5 uA | 4.10 uA | 0.90 uA (18%) | ff_hot |
| band top, code 0, VTUNE mid | >= 2.61 GHz | 2.693 GHz | 83 MHz | ss_cold |
| band bottom, code 15, VTUNE mid | <= 2.27 GHz | 2.223 GHz | 47 MHz | ff_hot |
| model start-up against the transistors | +-20% | +5.96% | 14.0 points | ff_hot |
| band-select bench failures | 0 | 0 | - | - |
| counter setup slack at 750 MHz, 5% derate | >= 0 ns | 0.158 ns | 12% of the period | slow Liberty (1.08 V, 125 C) |
| counter hold slack, 5% derate | >= 0 ns | 0.104 ns | - | fast Liberty (1.32 V, -40 C) |
| counter layout: DRC, routing, timing violations | 0 | 0 | - | both |
| stretch: start-up | <= 20 ns | 31.30 ns | missed, 11.3 ns over | ss_hot |
| stretch: VBIAS noise at 1 MHz (.noise, an estimate) | <= 0.409 nV/rtHz | 21.3 nV/rtHz | missed, 34.3 dB over | ff_hot |

Every oscillating bench, the cal bench now included, runs at steps of at most 10 ps, reltol
1e-4 and trtol 1. A step-refinement run of the startup deck at tt reads 2348.39, 2349.57 and
2352.94 MHz at 10, 5 and 2 ps (design notes, failure 37): the benches read the tank about
4.6 MHz (0.19%) low, and the cal bench's first gate reads the startup bench's frequency
within 0.4 MHz at every corner.

The project's own rows (the design review's findings; limits are the design's budgets):

| row | limit | worst | where |
|---|---|---|---|
| conduction angle of a pair device (RV-1) | < 180 deg | 166.1 deg | ss_hot |
| fundamental of the pair current over IB (RV-1) | > 1.27 | 1.579 | ss_hot |
| reach down at the search's codes (RV-6) | f(0.1 VDD) <= 2.400 GHz | 2.3568 GHz (43.2 MHz to spare) | ff_hot, code 8 |
| reach up at the search's codes (RV-6) | f(0.9 VDD) >= 2.4835 GHz | 2.4929 GHz (9.4 MHz to spare) | ss_hot, code 6 |
| device voltage, whole run, codes 0/4/8/15, VTUNE 0/VDD (RV-8) | < 1.6 V | 1.585 V | ff_hot -20 C, code 15, VTUNE VDD |
| amplitude at the slow corners, codes 0/8/15, VTUNE 0/VDD (RV-8) | >= 0.40 V | 0.3865 V | ss_cold, code 0, VTUNE 0 |
| wake overshoot at ff_hot (RV-8, printed) | budget 10% | 4.93% | ff_hot 85 C, code 15, VTUNE VDD |
| device voltage over the whole calibration (RV-8) | < 1.6 V | 1.658 V, missed | ff_hot, an off bank switch's drain at a code change |
| amplitude, 10 mismatch seeds (RV-2) | >= 0.40 V | 0.408 V (seed 1; mean 0.426 V, sigma 11.4 mV) | ss_cold |
| bias block's ibt at code 1000, corners (RV-2) | 208.05 to 229.95 uA | 205.9 uA, missed (ss_hot 206.5; tt 213.5, ff_hot 220.9) | ss_cold |
| bias loop phase margin, two-pole fit (RV-3, an estimate) | >= 60 deg | 90 deg (first order, no second pole found) | every corner |
| divider leaves its balanced point, 10 seeds (RV-5) | <= 20 ns | 2.86 ns | tt, seed 5 |
| band-select reset test failures (DR-3, RV-9) | 0 | 0 | - |

Over the whole calibration at ff_hot an off bank switch's drain reaches 1.658 V to bulk at the
search's code changes (the tank node itself stays under 1.6 V): open in `signoff/pending`,
with its cause and fix direction.

## Per corner

| figure | tt 1.20 V 27 C | ss_cold 1.08 V -20 C | ss_hot 1.08 V 85 C | ff_hot 1.32 V 85 C | limit |
|---|---|---|---|---|---|
| start-up to 1 dB, code 1000, ns | 23.12 | 28.87 | 31.30 | 16.78 | <= 40 (stretch 20) |
| start-up, the Verilog-A model, ns | 23.94 | 28.22 | 30.79 | 17.78 | - |
| model against transistors, % | +3.57 | -2.23 | -1.64 | +5.96 | +-20 |
| amplitude, V diff zero-peak | 0.473 | 0.420 | 0.417 | 0.524 | >= 0.40 |
| frequency at code 1000, GHz | 2.364 | 2.308 | 2.309 | 2.432 | - |
| supply power oscillating, mW | 8.94 | 7.16 | 6.84 | 10.88 | <= 11 at tt |
| tail current IB (oscillating), mA | 2.58 | 2.43 | 2.39 | 2.71 | budget 3.0 |
| VCM oscillating, V | 0.418 | 0.305 | 0.343 | 0.537 | - |
| tail current at 90%, from WAKE, ns | 13.7 | 18.9 | 19.9 | 10.6 | budget 5 (missed: the soft start) |
| conduction angle of a pair device, deg | 156.1 | 153.4 | 166.1 | 158.6 | < 180 (class-C) |
| fundamental of the pair current over IB | 1.626 | 1.637 | 1.579 | 1.615 | > 1.27 (class-B 4/pi) |
| device voltage on the tank, whole run, code 1000, V | 1.433 | 1.291 | 1.292 | 1.574 | < 1.6 |
| hop settle, worst hop, ns | 10.6 | 17.8 | 19.5 | 7.4 | <= 30 |
| hop ripple from hop + 30 ns, % | 1.19 | 1.44 | 1.88 | 0.46 | < 2 |
| code 0, GHz | 2.732 | 2.693 | 2.699 | 2.784 | >= 2.61 |
| code 15, GHz | 2.150 | 2.089 | 2.088 | 2.223 | <= 2.27 |
| calibrated code | 6 | 5 | 5 | 8 | - |
| frequency error after calibration, MHz | +7.8 | +1.9 | +5.0 | -8.7 | +-60 |
| code 1000 in the cal bench's first gate, MHz | 2363.5 | 2307.4 | 2309.0 | 2431.3 | - |
| wake to calibrated, ns | 915 | 915 | 915 | 915 | <= 1200 |
| worst tank device over the calibration, V | 1.515 | 1.382 | 1.387 | 1.658 V | < 1.6 (missed) |
| VBIAS noise at 1 MHz, nV/rtHz (estimate) | 19.5 | 16.9 | 20.6 | 21.3 | <= 0.409 (stretch) |
| sleep current, uA (sleep bench, transient) | - | - | - | 4.10 | <= 5 at ff_hot |
| mean supply current, 1,000 wakes at 2% duty, uA | 147.0 | 129.4 | 124.0 | 167.2 | - |

The search's codes at each corner (the tune bench: each run decides from its own mid-scale
frequency whether its code lies in 2.39-2.475 GHz), oscillating:

| corner | code | f at 0.1 / 0.5 / 0.9 VDD, GHz | margin down / up, MHz | gain max / min, MHz/V | pushing at mid-scale, MHz/V | amplitude, V |
|---|---|---|---|---|---|---|
| tt | 6 | 2.3561 / 2.4494 / 2.5670 | 43.9 / 83.5 | 616 / -21 | -411 | 0.474 |
| tt | 7 | 2.3274 / 2.4173 / 2.5297 | 72.6 / 46.2 | 588 / -20 | -391 | 0.477 |
| ss_cold | 5 | 2.3295 / 2.4445 / 2.5535 | 70.5 / 70.0 | 710 / -1 | -457 | 0.429 |
| ss_cold | 6 | 2.2883 / 2.3968 / 2.4991 | 111.7 / 15.6 | 668 / -0 | -422 | 0.429 |
| ss_hot | 5 | 2.3340 / 2.4468 / 2.5474 | 66.0 / 63.9 | 613 / -25 | -412 | 0.427 |
| ss_hot | 6 | 2.2917 / 2.3989 / 2.4929 | 108.3 / 9.4 | 582 / -23 | -378 | 0.424 |
| ff_hot | 8 | 2.3568 / 2.4325 / 2.5447 | 43.2 / 61.2 | 526 / -30 | -308 | 0.526 |
| ff_hot | 9 | 2.3316 / 2.4049 / 2.5128 | 68.4 / 29.3 | 504 / -29 | -297 | 0.530 |

Over all 64 runs the supply pushing at mid-scale is -620 (code 0) to -223 MHz/V; the tuning gain is a step, 500 to 710 MHz/V at mid-scale and near zero (slightly negative) at 0.1 and 0.9 VDD (`signoff/pending`, tuning_gain_spread).

## Mismatch (fixed seeds 1 to 10)

| figure | corner | least | greatest | limit |
|---|---|---|---|---|
| frequency error after calibration, MHz | tt | -23.7 (seed 5) | +10.5 (seed 10) | +-60 |
| amplitude, V | ss_cold | 0.408 (seed 1) | 0.445 (seed 8) | >= 0.40 every seed |
| bias block's ibt, uA | tt | 208.7 (seed 8) | 220.7 (seed 10) | 208.05 to 229.95 |
| divider start with no stated offset, ns | tt | 0 | 2.86 | <= 20 |

## Frequency against code and VTUNE

The Verilog-A model's table, `model/freq_table.txt` (generated by `model/table.py` from the
model bench at each corner of the run above; the four corners are in the file). MHz at tt:

| code | VTUNE 0 | 0.25 VDD | 0.5 VDD | 0.75 VDD | VDD |
|---|---|---|---|---|---|
| 0 | 2602.1 | 2610.4 | 2714.6 | 2911.5 | 2901.8 |
| 1 | 2561.4 | 2569.4 | 2668.5 | 2854.8 | 2845.7 |
| 2 | 2509.2 | 2516.6 | 2609.6 | 2783.0 | 2774.6 |
| 3 | 2472.7 | 2479.8 | 2568.6 | 2733.4 | 2725.4 |
| 4 | 2418.2 | 2424.9 | 2507.7 | 2660.4 | 2653.0 |
| 5 | 2385.5 | 2391.9 | 2471.2 | 2617.0 | 2609.9 |
| 6 | 2343.1 | 2349.2 | 2424.2 | 2561.4 | 2554.7 |
| 7 | 2313.3 | 2319.1 | 2391.2 | 2522.5 | 2516.2 |
| 8 | 2265.3 | 2270.8 | 2338.4 | 2460.7 | 2454.8 |
| 9 | 2238.3 | 2243.6 | 2308.7 | 2426.2 | 2420.6 |
| 10 | 2203.2 | 2208.3 | 2270.2 | 2381.7 | 2376.4 |
| 11 | 2178.4 | 2183.2 | 2243.1 | 2350.4 | 2345.2 |
| 12 | 2140.9 | 2145.5 | 2202.2 | 2303.5 | 2298.7 |
| 13 | 2118.0 | 2122.5 | 2177.4 | 2275.1 | 2270.5 |
| 14 | 2088.2 | 2092.5 | 2145.0 | 2238.3 | 2233.9 |
| 15 | 2067.0 | 2071.2 | 2122.1 | 2212.2 | 2207.9 |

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

The tune bench at tt: f against VTUNE for every code, oscillating (the search's codes bold),
and the 2.400-2.4835 GHz band the chirp must reach (`benches/plot_tank.py`).

![the amplitude window over the codes](window.png)

The window bench: the amplitude at the slow corners and the highest device voltage over the
whole run at ff_hot (85 and -20 C), codes 0, 4, 8 and 15, VTUNE at either end, against
0.40 V and 1.6 V (`benches/plot_tank.py`).

![frequency against code and VTUNE](freq_table.png)

The model's table: f(code, VTUNE) at tt, and f(code) at mid-scale at the four corners
(`model/plot_model.py`).

![a hop at tt](hop_tt.png)

The hop bench at tt: code 0111 to 1000 and back (the plot is of the 600 ns deck, hops at 200
and 400 ns; since issue 14 the deck hops at 100 and 230 ns and ends at 360 ns), with each hop's
settle time and ripple (`benches/plot_hop.py`).

![calibration at tt](cal_tt.png)

Wake, a 30 ns sleep inside the first gate, and the band search at tt (`benches/plot_cal.py`;
`make sim` writes it anew).

All plots are drawn from the run above by `make plots` (from a `signoff run`'s folder).
