# pilot-wake datasheet (preliminary: core drawn and extracted, the rest from schematics)

2.44 GHz class-C LC VCO hard macro, IHP SG13G2, for a duty-cycled Doppler presence radar.
Supply 1.08 to 1.32 V, -20 to 85 C. Figures from `signoff run signoff/pilot_wake.toml` of
2026-12-23 06:11 UTC on commit 9388eb2, with the drawn core (vco_pair and startup) extracted
by Magic (capacitance only; parallel fingers merged, `layout/reduce.py`) and the other
blocks from their schematics, unless another run is named. The Verilog-A model, the
code-by-varactor table, the 1,000-wake mean current and the counter's flow are not built
yet (`signoff/pending`).

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 50 uA reference from the system; the macro's power-down switch gates it (asleep the source goes into compliance, 38 nA leaks in at ff_hot) |
| wake | in | CMOS, high = awake; low = asleep and the band search reset |
| vtune | in | varactor, 0 to VDD, mid-scale VDD/2 (the chirp PLL's input) |
| code3..code0 | in | coarse band from band_cal; code 0 is the highest frequency |
| lo_p, lo_n | out | CML LO for the mixer port (100 fF each) |
| div4_p, div4_n | out | CML /4 for the chirp PLL |
| div4 | out | CMOS /4, the band counter's clock |

## Modes

| mode | what runs | current / time |
|---|---|---|
| asleep | leakage only; the reference gated off, code 1000 held | 3.30 uA at ff_hot (limit 5) |
| waking | bias lines, the tail's precharge, the start-up stage at full gain | tail current at 90% in 1.1 to 4.6 ns; envelope within 1 dB in 9.7 to 16.5 ns |
| calibrating | band_cal's binary search, four 160 ns gates | done 890 ns after the last WAKE rise at every corner |
| running | class-C oscillation at the calibrated code | 8.36 mW at tt (6.6 to 10.0 mW over the corners) |

## Per corner

| figure | tt 1.20 V 27 C | ss_cold 1.08 V -20 C | ss_hot 1.08 V 85 C | ff_hot 1.32 V 85 C | limit |
|---|---|---|---|---|---|
| start-up to 1 dB, ns | 9.7 | 14.2 | 16.5 | 10.6 | <= 40 (stretch 20) |
| amplitude, V diff zero-peak | 0.489 | 0.441 | 0.435 | 0.547 | >= 0.40 |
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
| bias block's ibt, uA (benches/blk_bias.sp) | 201.6 | 196.2 | 196.6 | 207.1 | 190 to 210 |
| VBIAS noise at 1 MHz, nV/rtHz (estimate) | 19.6 | 17.0 | 20.8 | 21.4 | <= 0.409 (stretch) |
| sleep current, uA | - | - | - | 3.30 | <= 5 at ff_hot |

The device voltage at ff_hot with VTUNE at 0 and at VDD (the row device_voltage): 1.581 and
1.598 V at 85 C, 1.572 and 1.587 V at -20 C. Over the whole calibration at ff_hot the tank's
highest node reaches 1.627 V (the start-up overshoot after each WAKE, and the search's codes
0100 and 0110 at ~2.5 to 2.6 GHz): over the model cards' 1.6 V, open in `signoff/pending`.

The cal bench runs at reltol 1e-3 (its 14 runs of 1.6 us dominate CI), the others at 1e-4
with trtol 1: at tt the same code read 11 MHz higher at 1e-4 (design review, issue 6), so
the frequency errors above carry about that simulator error.

## Mismatch (fixed seeds 1 to 10)

| figure | corner | least | greatest | limit |
|---|---|---|---|---|
| frequency error after calibration, MHz | tt | -34.0 | +15.9 | +-60 |
| amplitude, V (mean 0.439, sigma 13.3 mV) | ss_cold | 0.425 | 0.467 | >= 0.40 every seed |
| bias block's ibt, uA (sigma 3.6) | tt | 197.0 | 208.0 | 190 to 210 |
| divider start with no stated offset, ns | tt | 0 | 2.9 | <= 20 |

## The drawn core

`layout/vco_core.py` (KLayout, the kit's PCells): vco_core 208.2 x 162.0 um (33,740 um2),
the pair's leaf 208.2 x 123.4 um and the start-up stage's 146.3 x 38.6 um below it on the
pair's axis; the tank pins at the top edge. The pair is interdigitated ABBA with dummies;
RB, CB and both sides mirror-symmetric; the tail and its cascode in halves either side of
the diode; CTAIL under the tail. DRC: no violation (the kit's deck; fill is not drawn, so
the whole-cell minimum densities are left to the chip's fill). LVS: vco_pair 22 devices and
8 ports, startup 17 devices and 5 ports match; extracted wiring 524 fF and 280 fF
(`signoff run signoff/vco_pair.toml` and `signoff/startup.toml` of the same commit: SIGNOFF
PASS).

![the drawn core](vco_core.png)

## Curves

![start-up at the four corners](startup_corners.png)

Start-up from the 1 mV differential kick at WAKE, code 1000 (`benches/plot_startup.py`
from the run above). The envelope overshoots by ~20% at ff_hot before the bias loop brings
vbias down.

![calibration at tt](cal_tt.png)

Wake, a 30 ns sleep inside the first gate, and the band search at tt (`benches/plot_cal.py`
from the run above; `make sim` writes it anew).
