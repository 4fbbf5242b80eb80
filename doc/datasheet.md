# pilot-wake datasheet (preliminary: schematic, not extracted)

2.44 GHz class-C LC VCO hard macro, IHP SG13G2, for a duty-cycled Doppler presence radar.
Supply 1.08 to 1.32 V, -20 to 85 C. Figures from `signoff run signoff/pilot_wake.toml` of
2026-12-22 23:18 UTC on commit 544bfd7, every block simulated from its schematic (the core
is not drawn yet), and from `make dc` of the same day for the DC table.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 50 uA reference from the system, gated off asleep |
| wake | in | CMOS, high = awake; low = asleep and the band search reset |
| vtune | in | varactor, 0 to VDD, mid-scale VDD/2 (the chirp PLL's input) |
| code3..code0 | in | coarse band from band_cal; code 0 is the highest frequency |
| lo_p, lo_n | out | CML LO for the mixer port (100 fF each) |
| div4_p, div4_n | out | CML /4 for the chirp PLL |
| div4 | out | CMOS /4, the band counter's clock |

## Per corner

| figure | tt 1.20 V 27 C | ss_cold 1.08 V -20 C | ss_hot 1.08 V 85 C | ff_hot 1.32 V 85 C | limit |
|---|---|---|---|---|---|
| start-up to 1 dB, ns | 14.5 | 17.1 | 16.8 | 11.8 | <= 40 (stretch 20) |
| amplitude, V diff zero-peak | 0.538 | 0.428 | 0.491 | 0.715 | >= 0.40 |
| frequency at code 1000, GHz | 2.367 | 2.280 | 2.281 | 2.470 | - |
| supply power oscillating, mW | 9.33 | 7.24 | 7.41 | 12.03 | <= 11 at tt |
| tail current IB (oscillating), mA | 3.37 | 2.86 | 3.23 | 4.15 | budget 3.0 |
| VCM oscillating, V | 0.319 | 0.235 | 0.254 | 0.417 | - |
| tail current at 90%, from WAKE, ns | 5.2 | 5.9 | 5.5 | 4.4 | budget 5 |
| hop settle, worst hop, ns | 11.7 | 19.8 | 21.6 | 8.1 | <= 30 |
| hop ripple from hop + 30 ns, % | 0.06 | 0.49 | 1.05 | 0.05 | < 2 |
| code 0, GHz | 2.785 | 2.694 | 2.697 | 2.890 | >= 2.61 |
| code 15, GHz | 2.135 | 2.054 | 2.055 | 2.234 | <= 2.27 |
| calibrated code | 7 | 4 | 5 | 9 | - |
| frequency error after calibration, MHz | -27.8 | +12.4 | -27.5 | -13.8 | +-60 |
| wake to calibrated, ns | 890 | 890 | 890 | 890 | <= 1200 |
| VBIAS noise at 1 MHz, nV/rtHz (estimate) | 20.8 | 18.1 | 22.1 | 22.9 | <= 0.409 (stretch) |
| sleep current, uA | - | - | - | 2.31 | <= 5 at ff_hot |

Mismatch, 10 fixed seeds at tt: frequency error after calibration -29.6 to +9.2 MHz.
The cal bench runs at reltol 1e-3 (its frequencies read ~8 MHz low against 1e-4, the
design notes, failure 11); the other benches at 1e-4 with trtol 1.

## Curves

![start-up at the four corners](startup_corners.png)

Start-up from the 1 mV differential kick at WAKE, code 1000 (`benches/plot_startup.py`
from the run above).

![calibration at tt](cal_tt.png)

Wake, a 30 ns sleep inside the first gate, and the band search at tt (`benches/plot_cal.py`
from the run above; `make sim` writes it anew).
