# pilot-wake: design review table

The faults found in the plan (the project's design review of the plan, one round, DR-1 to
DR-8) and the cases of its second review (issue 4), each with the test or run that closes
it and its state. Issue 4 asked for its cases to be entered in doc/design_review.rst; the
project keeps one review table, this one, and they are entered here.

States: **closed** (the test or run exists and passes), **open** (with the reason),
**not built** (the part that closes it does not exist yet; listed in `signoff/pending`).

| id | fault | test or run that closes it | state |
|---|---|---|---|
| DR-1 | Eq. (5) with a fixed IX cannot hold VCM in its window | `startup.sp` takes IX from a replica branch (VDD - Rref - pMOS with its gate at 0 - nMOS diode), RX = rho Rref; DC table of VCM, VBIAS, IX, IB at the four corners (`make dc`, bench `dc`), kept in the design notes; the startup bench prints `vcm_v` at every corner; rows amplitude and startup_time at ss_cold and ss_hot | closed on the schematic: the DC table holds VCM at 0.20 to 0.37 V over the corners (0.37 V at ff_hot is 21 mV over the plan's window: a budget, listed in `signoff/pending`), and amplitude (0.428 V) and start-up (17.1 ns) are met at ss_cold and ss_hot in the signoff run of 2026-12-22 23:18 UTC |
| DR-2 | The 1 mV imbalance is gone before the pair has gain; `.ic` on the tank is wrong | every oscillating deck (`startup.sp`, `hop.sp`, `band.sp`, `cal.sp`) injects C_diff x 1 mV as a 40 ps differential current pulse at the WAKE edge, stated in the netlist; no `.ic` on the tank. The model bench (same kick) and the model_startup row | open: the model and its bench are not built (`signoff/pending`: model, DR-2); the transistor benches carry the kick |
| DR-3 | A short sleep during calibration leaves a wrong code with done high | `band_cal.sv`: WAKE low resets both clock domains asynchronously, each released through its own synchroniser; the cal bench drops WAKE for 30 ns inside the first gate at every corner and counts from the last WAKE rise; the fsm bench (`logic/tb/band_cal_tb.sv`) pulses WAKE shorter than a ref period at each phase of a gate | closed on the schematic: the fsm bench (`make -C logic tb`, the fsm sign-off bench) reports failures = 0 over 960 WAKE pulses of 1 to 39 ns at 20 phases of each gate; the cal bench with the 30 ns drop calibrates at all four corners |
| DR-4 | The 5 ns bias budget ignores slewing | C dV/I per wake-path node at ss_hot in the headers of `vco_pair.sp`, `startup.sp`, `bias.sp` and in the design notes; the startup bench prints `bias_ns` (tail current at 90%) and `startup_ns` at every corner; startup_time row | open: bias_ns is printed at every corner and start-up is met with 23 ns to spare, but the tail current reaches 90% in 5.2 to 5.9 ns at tt and the slow corners against the 5 ns budget (`signoff/pending`: DR-4) |
| DR-5 | The hop ripple window started at the settle instant | `post_hop.py` takes ripple from a fixed 30 ns after each hop to the next hop or the end (second review, case 1), never from the settle instant; `tests/test_hop.py` (settling tail plus known ripple; the 30 MHz ring of case 1); hop_ripple row | closed: the synthetic test passes and hop_ripple is met at every corner (worst 1.05% at ss_hot) |
| DR-6 | The band edges had no margin for the MIM corner, and the search truncated | bank of 15 LSB of ~71 fF diff, fixed MIM chosen for code 0 ~2.8 GHz and code 15 ~2.16 GHz at tt; band rows at every corner; `band_cal.sv` keeps a bit at a count >= 97; cal rows; the fsm bench sweeps the frequency finer than one count | closed on the schematic: band rows met at every corner (code 0 >= 2.694 GHz, code 15 <= 2.234 GHz); the fsm bench's sweep of 291 frequencies finer than a count chose codes within -37.4 MHz; cal rows met at every corner and seed |
| DR-7 | The VBIAS noise stretch target is about 30 dB beyond the stage | the noise bench prints `vbias_nv` and its three largest contributors; vbias_noise stretch row | closed as an estimate: 18.1 to 22.9 nV/rtHz over the corners, led by the stage's IX mirror; the stretch row is printed as missed and listed in `signoff/pending` |
| DR-8 | Six-cycle search steps leave 80 ns of the 1.2 us | `band_cal.sv`: five ref cycles a step, code 1000 held asleep, the first gate at the synchronised wake; the fsm bench prints the cycles from wake to done; wake_to_cal row | closed on the schematic: the fsm bench prints 23 ref cycles (920 ns) from WAKE to done at most; wake_to_cal 890 ns at every corner |

## Second review (issue 4)

| case | finding | resolution | state |
|---|---|---|---|
| 1 | The hop rows pass a bias loop that is close to squegging: ripple taken only over the last 100 ns before the next hop misses a ring that is still 5% peak-to-peak 30 ns after the hop and stays inside +-5% | the hop bench's post script takes ripple from a fixed 30 ns after each hop to the next hop or the end, and the settle row separately; `tests/test_hop.py::test_issue4_slow_ring_fails_the_ripple_row` plants that ring (30 MHz, +-4.8%, 60 ns) on a synthetic envelope and requires the ripple figure to exceed 2%. The case held for the plan: the architecture's definition (last 100 ns) would have passed it. The case's second point, that no row checks the bias loop's phase margin, stands: no bench measures it yet (`signoff/pending`: bias_loop_margin) | fixed (the ripple window); the margin bench is open |
