# pilot-wake: design review table

The faults found in the plan (the project's design review of the plan, one round, DR-1 to
DR-8) and the cases of its second review (issue 4), each with the test or run that closes
it and its state. Issue 4 asked for its cases to be entered in doc/design_review.rst; the
project keeps one review table, this one, and they are entered here.

States: **closed** (the test or run exists and passes), **open** (with the reason),
**not built** (the part that closes it does not exist yet; listed in `signoff/pending`).

| id | fault | test or run that closes it | state |
|---|---|---|---|
| DR-1 | Eq. (5) with a fixed IX cannot hold VCM in its window | `startup.sp` takes IX from a replica branch (VDD - Rref - pMOS with its gate at 0 - nMOS diode), RX = rho Rref; DC table of VCM, VBIAS, IX, IB at the four corners (`make dc`, bench `dc`), kept in `doc/notes.md`; the startup bench prints `vcm_v` at every corner; rows amplitude and startup_time at ss_cold and ss_hot | open: the DC table holds VCM at 0.18 to 0.33 V over the corners, but amplitude misses at the slow corners (`signoff/pending`) |
| DR-2 | The 1 mV imbalance is gone before the pair has gain; `.ic` on the tank is wrong | every oscillating deck (`startup.sp`, `hop.sp`, `band.sp`, `cal.sp`) injects C_diff x 1 mV as a 40 ps differential current pulse at the WAKE edge, stated in the netlist; no `.ic` on the tank. The model bench (same kick) and the model_startup row | open: the model is not built (`signoff/pending`: model) |
| DR-3 | A short sleep during calibration leaves a wrong code with done high | `band_cal.sv`: WAKE low resets both clock domains asynchronously, each released through its own synchroniser; the cal bench drops WAKE for 30 ns inside the first gate at every corner and counts from the last WAKE rise; the fsm bench (`logic/tb/band_cal_tb.sv`) pulses WAKE shorter than a ref period at each phase of a gate | open: the fsm bench is not yet a sign-off bench (`signoff/pending`: fsm_bench) |
| DR-4 | The 5 ns bias budget ignores slewing | C dV/I per wake-path node at ss_hot in the headers of `vco_pair.sp`, `startup.sp`, `bias.sp` and in `doc/notes.md`; the startup bench prints `bias_ns` (tail current at 90%) and `startup_ns` at every corner; startup_time row | open: bias_ns and startup_ns are printed at every corner; startup_time misses at the slow corners (`signoff/pending`) |
| DR-5 | The hop ripple window started at the settle instant | `post_hop.py` takes ripple from a fixed 30 ns after each hop to the next hop or the end (second review, case 1), never from the settle instant; `tests/test_hop.py` (settling tail plus known ripple; the 30 MHz ring of case 1); hop_ripple row | closed at tt; the other corners in `signoff run` |
| DR-6 | The band edges had no margin for the MIM corner, and the search truncated | bank of 15 LSB of ~71 fF diff, fixed MIM chosen for code 0 ~2.8 GHz and code 15 ~2.16 GHz at tt; band rows at every corner; `band_cal.sv` keeps a bit at a count >= 97; cal rows; the fsm bench sweeps the frequency finer than one count | open for the fsm sweep as a sign-off bench (`signoff/pending`: fsm_bench); band and cal rows in `signoff run` |
| DR-7 | The VBIAS noise stretch target is about 30 dB beyond the stage | the noise bench prints `vbias_nv` and its three largest contributors; vbias_noise stretch row | closed as an estimate: the stretch row is printed, missed, with its figure (`doc/notes.md`) |
| DR-8 | Six-cycle search steps leave 80 ns of the 1.2 us | `band_cal.sv`: five ref cycles a step, code 1000 held asleep, the first gate at the synchronised wake; the fsm bench prints the cycles from wake to done; wake_to_cal row | closed at tt by the cal bench in `signoff run`; the fsm bench is still to be signed off |

## Second review (issue 4)

| case | finding | resolution | state |
|---|---|---|---|
| 1 | The hop rows pass a bias loop that is close to squegging: ripple taken only over the last 100 ns before the next hop misses a ring that is still 5% peak-to-peak 30 ns after the hop and stays inside +-5% | the hop bench's post script takes ripple from a fixed 30 ns after each hop to the next hop or the end, and the settle row separately; `tests/test_hop.py::test_issue4_slow_ring_fails_the_ripple_row` plants that ring (30 MHz, +-4.8%, 60 ns) on a synthetic envelope and requires the ripple figure to exceed 2%. The case held for the plan: the architecture's definition (last 100 ns) would have passed it | fixed |
