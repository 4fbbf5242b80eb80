# pilot-wake: design review table

The faults found in the plan (the project's design review of the plan, one round, DR-1 to
DR-8), the cases of its second review (issue 4), the findings of the review of the
first whole circuit (RV-1 to RV-5) and of the review of the drawn core, the model and the
logic (RV-6 to RV-9, issue 11), of the tank in use (RV-10 to RV-14, issue 14) and of the
divider at every crossing (RV-15, issue 22), each with the test or run that closes it and its
state.
Figures of DR-1 to RV-5: the clean-clone CI run of commit affbe28 (2026-12-23 09:12 UTC: `signoff run` of
signoff/pilot_wake.toml with the drawn core extracted, vco_pair and startup, the blocks that
are not drawn from their schematics; and the two drawn leaves' own runs, signoff/vco_pair.toml
and signoff/startup.toml: SIGNOFF PASS), unless another run is named. Its transistor
figures are those of the earlier run of 2026-12-23 06:11 UTC on commit 9388eb2, row for
row. Issue 4 asked for its cases to be entered in doc/design_review.rst; the
project keeps one review table, this one, and they are entered here.

States: **closed** (the test or run exists and passes; 'with the extracted core' where the run had the drawn core extracted), **open** (with the reason),
**not built** (the part that closes it does not exist yet; listed in `signoff/pending`).

| id | fault | test or run that closes it | state |
|---|---|---|---|
| DR-1 | Eq. (5) with a fixed IX cannot hold VCM in its window | `startup.sp` takes IX from a replica branch (VDD - Rref - pMOS with its gate at 0 - nMOS diode), RX = rho Rref; DC table of VCM, VBIAS, IX, IB at the four corners (`make dc`, bench `dc`), kept in the design notes; the startup bench prints `vcm_v` at every corner; rows amplitude and startup_time at ss_cold and ss_hot | closed with the extracted core: the DC table (design notes) holds VCM at 0.28 to 0.51 V over the corners, above the cascoded tail's compliance at the slow corners (0.51 V at ff_hot is over the plan's 0.35 V: a budget, listed in `signoff/pending`: vcm_window); the drawn stage's transition, row stage_vcm_t, 0.325 (ss_cold) to 0.552 V (ff_hot); amplitude (0.435 V) and start-up (16.5 ns) met at ss_cold and ss_hot |
| DR-2 | The 1 mV imbalance is gone before the pair has gain; `.ic` on the tank is wrong | every oscillating deck (`startup.sp`, `hop.sp`, `band.sp`, `cal.sp`, `loop.sp`) takes C_diff x 1 mV as a 40 ps differential current pulse at each WAKE edge from the shared harness (`benches/harness.sp`), stated in the netlist; no `.ic` on the tank. The model bench (`benches/model.py`) injects the same charge, by the same PWL, into the Verilog-A model's envelope and runs the transistors' start-up deck itself; row model_startup | closed with the extracted core: the model's start-up within -3.75 to +8.54% of the transistors' at the four corners (9.48 against 9.67 ns at tt, 11.47 against 10.56 ns at ff_hot) |
| DR-3 | A short sleep during calibration leaves a wrong code with done high | `band_cal.sv`: WAKE low resets both clock domains asynchronously, each released through its own synchroniser; the cal bench drops WAKE for 30 ns inside the first gate at every corner and counts from the last WAKE rise; the fsm bench (`logic/tb/band_cal_tb.sv`) pulses WAKE shorter than a ref period at each phase of a gate | closed: the fsm bench (`make -C logic tb`, the fsm sign-off bench) reports failures = 0 over 960 WAKE pulses of 1 to 39 ns at 20 phases of each gate; the cal bench with the 30 ns drop calibrates at all four corners with the extracted core; the reset test (`logic/tb/band_cal_reset_tb.sv`, row reset_bench) starts four power-up orders with every register and input X and sleeps 388 times at edges and phases of clk_ref with clk_div running, stopped, X or undriven: 0 failures (code and done never unknown, 1000 and 0 asleep, the synchroniser's release on the 8th and 23rd edges); the fault ref_sync_one_flop is caught by it |
| DR-4 | The 5 ns bias budget ignores slewing | C dV/I per wake-path node at ss_hot in the headers of `vco_pair.sp`, `startup.sp`, `bias.sp` and in the design notes; a wake-edge precharge of the tail mirror's gates (vco_pair: CP); the startup bench prints `bias_ns` (tail current at 90%) and `startup_ns` at every corner; startup_time row | closed with the extracted core: bias_ns 1.1 (ff_hot) to 4.6 ns (ss_cold), under the 5 ns budget, and start-up 9.7 to 16.5 ns against 40 (stretch 20) |
| DR-5 | The hop ripple window started at the settle instant | `post_hop.py` takes ripple from a fixed 30 ns after each hop to the next hop or the end (second review, case 1), never from the settle instant; `tests/test_hop.py` (settling tail plus known ripple; the 30 MHz ring of case 1); hop_ripple row | closed: the synthetic test passes and hop_ripple is met at every corner (worst 1.20% at ss_hot with the extracted core) |
| DR-6 | The band edges had no margin for the MIM corner, and the search truncated | bank of 15 LSB of ~71 fF diff, fixed MIM chosen for code 0 ~2.8 GHz and code 15 ~2.16 GHz at tt; band rows at every corner; `band_cal.sv` keeps a bit at a count >= 97; cal rows; the fsm bench sweeps the frequency finer than one count | closed with the extracted core: band rows met at every corner (code 0 >= 2.652 GHz, code 15 <= 2.219 GHz); the fsm bench, its VCO now from the Verilog-A model's table, swept 352 frequencies finer than a count and chose codes within 37.9 MHz (the fault keep_98, the plan's first threshold, is caught by it with 701 failures); cal rows met at every corner (-31.3 to +22.5 MHz) and seed (-34.0 to +15.9 MHz) |
| DR-7 | The VBIAS noise stretch target is about 30 dB beyond the stage | the noise bench prints `vbias_nv` and its three largest contributors; vbias_noise stretch row; three recorded attempts at the stage (design notes) | closed as an estimate: 17.0 to 21.4 nV/rtHz over the corners with the extracted core, led by the stage's IX mirror; the best attempt reached 13.9 nV/rtHz (tt), 30.6 dB short; the stretch row is printed as missed and listed in `signoff/pending` |
| DR-8 | Six-cycle search steps leave 80 ns of the 1.2 us | `band_cal.sv`: five ref cycles a step, code 1000 held asleep, the first gate at the synchronised wake; the fsm bench prints the cycles from wake to done; wake_to_cal row | closed: the fsm bench prints 23 ref cycles (920 ns) from WAKE to done at most; wake_to_cal 890 ns at every corner with the extracted core |

## Second review (issue 4)

| case | finding | resolution | state |
|---|---|---|---|
| 1 | The hop rows pass a bias loop that is close to squegging: ripple taken only over the last 100 ns before the next hop misses a ring that is still 5% peak-to-peak 30 ns after the hop and stays inside +-5% | the hop bench's post script takes ripple from a fixed 30 ns after each hop to the next hop or the end, and the settle row separately; `tests/test_hop.py::test_issue4_slow_ring_fails_the_ripple_row` plants that ring (30 MHz, +-4.8%, 60 ns) on a synthetic envelope and requires the ripple figure to exceed 2%. The case held for the plan: the architecture's definition (last 100 ns) would have passed it. The case's second point, that no row checks the bias loop's phase margin, stands: no bench measures it yet (`signoff/pending`: bias_loop_margin) | fixed (the ripple window); the margin bench is open |

## Review of the first whole circuit (RV-1 to RV-5)

| id | finding | test or run that closes it | state |
|---|---|---|---|
| RV-1 | The pair runs class-B, not class-C (200 deg of conduction, fundamental 1.36 IB) | the startup bench prints `conduction_deg` and `i1_over_ib` from the pair's own drain currents (sense copies driven by the pair's nets, which survive extraction); rows conduction_angle (under 180 deg) and class_c_current (over 4/pi = 1.27) at every corner. The cause was the tank's common mode resonating near 2 f0 (design notes, failure 20): the bank's fixed MIM now goes to vss; the pair is 360 um with CB 3.2 pF, IB 2.5 mA at tt | closed with the extracted core: 156.9 to 168.5 deg (ss_hot the widest, 11.5 deg under 180), i1/IB 1.57 to 1.63; power 8.36 mW at tt (9.33 before) |
| RV-2 | IB spreads 2.9 to 4.2 mA; the tank peaks at the model cards' 1.6 V at ff_hot; no mismatch run looks at amplitude | a low-voltage cascoded tail mirror (rows tail_ratio_low_vcm and tail_ratio_high_vcm on the drawn vco_pair alone, VCM 0.30 and 0.45 V); the bias block's ibt over the corners and under mismatch (rows bias_ibt, bias_ibt_mismatch); the startup bench prints `vdev_max_v` over its last 100 ns, row device_voltage at ff_hot with VTUNE at 0 and VDD, at 85 and -20 C; row amplitude_mismatch (ten seeds at ss_cold); the cal bench prints the highest tank node over the whole calibration, row device_voltage_cal at ff_hot | IB/ibt closed: 12.26 to 12.75 over VCM at every corner (drawn leaf); ibt 196.2 to 207.1 uA, sigma 1.8%; device_voltage met with 1.8 mV to spare (1.5982 V, ff_hot, VTUNE at VDD); amplitude_mismatch met (0.425 to 0.467 V, every seed; sigma 13.3 mV), though the mean less three sigma, 0.3993 V, is 0.7 mV under 0.40 V (then pending as amplitude_3sigma; RV-11 carries it now: 0.403 V in the clean-clone CI run of a11217c); device_voltage_cal open: 1.6266 V at ff_hot, from the start-up overshoot and the search's higher-frequency codes (pending, with the fix direction) |
| RV-3 | The bias loop is slower than its comments, and unmeasured | `benches/loop.sp`: 10 uA into vbias while oscillating, at every corner; the post script prints the 63% time, the overshoot, a two-pole fit's unity-gain frequency, phase margin and node capacitance (`meas/loop.py`, with `tests/test_loop.py`); row loop_phase_margin (at least 60 deg); the comments in startup.sp and the wake-path budget carry the measured capacitance | closed with the extracted core: first order at every corner, no overshoot (at most 0.03%), the fit's phase-margin estimate 90 deg (it finds no second pole); 63% time 8.7 to 14.8 ns, UGB 10.9 to 18.1 MHz, 6.2 to 7.7 pF on vbias (not the first cut's 2 pF) |
| RV-4 | Power-down does not gate the reference: the benches do | a transmission gate driven by WAKE in series with IREF in `bias.sp`; every bench's reference stays on, with a ~0.2 V compliance and 0.2 pF of line, from a supply of its own (`benches/harness.sp`, one include for the supply, reference, macro, loads, kick and the divider's offset); the sleep bench prints the reference's own leakage into the gate; sleep_current row at ff_hot | closed: 3.30 uA asleep at ff_hot against 5 with the reference on (2.31 uA with the first cut's core and an ideal reference switched by the bench); the reference delivers 38 nA into the open gate asleep (its own supply, not counted) |
| RV-5 | A simulation crutch and stale figures in product cells | the prescaler latch's loads are equal again; the benches state a 6 mV divider offset beside the tank's kick (`benches/harness.sp`); `benches/divider.sp` (no stated offset) runs ten mismatch seeds, row divider_starts; the comments in vco_pair.sp, startup.sp and bias.sp say what the netlist and the runs show | closed: the divider leaves its balanced point on its own mismatch within 2.9 ns at every seed; the hop, startup and cal rows are met with the symmetric latch (cal at tt read the same figures with and without the stated offset, design notes, failure 29) |

## Review of the drawn core, the model and the logic (RV-6 to RV-9, issue 11)

Figures: the clean-clone CI run of commit fc51448 (2026-12-23 18:10 UTC, `.ci/run` with an
empty HOME), unless another run is named. The earlier rows keep the figures of their own
run; the circuit has moved since (issue 11: the varactor, the limiter, the code-keyed tail
line), and their rows are judged again in the run named here (README, datasheet).

| id | finding | test or run that closes it | state |
|---|---|---|---|
| RV-6 | After calibration the PLL could pull the frequency down only ~10 MHz: the varactor's C-V step sat at VTUNE ~ VDD - VT | `cells/varactor.sp`: pMOS varactors, gates AC-coupled from the tank (3.2 pF) and biased from VTUNE (2 kohm), channel and n-well on a bias line VDD/2 + VSG from a pMOS follower on a divider, so the step sits at mid-scale at every corner; the tune bench (`benches/tune.sp`, one code a run, all 16 codes at every corner) prints f at 0.1, 0.5 and 0.9 VDD, the gain's max and min over 0.1-0.9 VDD and the supply pushing at mid-scale; rows reach_down and reach_up judge the codes whose own mid-scale frequency lies in 2.39-2.475 GHz | closed: at every corner the search's codes (two each: 6 and 7 at tt, 5 and 6 at ss_cold and ss_hot, 8 and 9 at ff_hot) reach 2.400 GHz at 0.1 VDD with 43.2 to 111.7 MHz to spare and 2.4835 GHz at 0.9 VDD with 9.4 (ss_hot, code 6) to 83.5 MHz; gain 500 to 710 MHz/V at mid-scale, near zero at the ends (a step: `signoff/pending`, tuning_gain_spread); pushing -223 to -620 MHz/V |
| RV-7 | The cal bench's tank ran 25 MHz slow (20 ps steps, reltol 1e-3) | the cal bench at the other benches' step control (10 ps, reltol 1e-4, trtol 1), bought back by a run that ends at 1.21 us and fewer saved nodes; it prints f_gate_mhz, code 1000's frequency in its first gate, against the startup bench's freq_ghz; a step-refinement run of the startup deck (design notes, failure 37) | closed: at every corner the cal bench's first gate reads the startup bench's frequency within 0.4 MHz (tt 2363.5 against 2363.8 MHz; design notes); the step-refinement run puts both 4.6 MHz (0.19%) under a 2 ps step; calibration at the new step control: codes 6 / 5 / 5 / 8 at tt / ss_cold / ss_hot / ff_hot, -8.7 to +7.8 MHz (the CI run of fc51448, re-read: design notes, failure 58); since issue 14's second cut the cal bench runs at trtol 3 and the decks without XSPICE devices at 1.5 (each within 2 MHz of trtol 1 at the frequencies its bench reads): its first gate reads 0.4 to 1.2 MHz under the startup bench's frequency (clean-clone CI run of a11217c; design notes, "The sign-off's cost (issue 14)") |
| RV-8 | In use the tank nodes passed 1.6 V: the amplitude was not held over codes, VTUNE and the wake | the tail line keyed to the code (`cells/bias.sp`: 155 uA + 8 uA a code) and an amplitude limiter (`cells/amp_ctl.sp`: a rectifying pair against a threshold of 0.149 VDD from matched rsil, integrating and proportional sinks on the tail line, a soft start at WAKE); the window bench (`benches/window.sp`, 160 ns wakes): rows window_device_voltage (ff_hot at 85 and -20 C, VTUNE 0 and VDD, codes 0, 4, 8, 15, every tank device over the whole run), window_amplitude (ss_cold and ss_hot, codes 0, 8, 15, VTUNE either end), wake_overshoot (printed, budget 10%), amplitude_mismatch (ten seeds at ss_cold); device_voltage_cal over every tank device | open: the window rows hold at ff_hot (every tank device under 1.6 V over the whole run: 1.585 V at worst, code 15, VTUNE VDD, -20 C; overshoot 4.9% at worst) and at eleven of twelve slow-corner points (0.404 to 0.438 V), but ss_cold at code 0, VTUNE 0 reads 0.3865 V (window_amplitude, `signoff/pending`); the tank node itself stays under 1.6 V in every state run (1.574 V at ff_hot on the startup bench, the whole run), but over the whole calibration an off bank switch's drain reaches 1.658 V at ff_hot at the search's code changes (device_voltage_cal; met since issue 14's make-before-break bank, 1.5755 V in the clean-clone CI run of 97984c0: RV-12) |
| RV-9 | band_cal had no power-on reset | `rst_n` (asynchronous, active low) into both domains' reset synchronisers, through the d_cosim wrapper's input vector, the benches and the flow; the reset test's power-on lanes start every register at random 0/1 (fixed seeds) with WAKE high and pulse rst_n 388 times; fault rstn_not_in_ref | closed: the reset test's power-on lanes, 0 failures over 4 power-ups, 388 resets, 37,140 checks held in reset and 108 searches (CI run of fc51448); rstn_not_in_ref gives 63,253 failures on a scratch copy (caught in sign-off in sign-off); the flow closes with rst_n as an asynchronous input (setup 0.158 ns, hold 0.104 ns) |

## Review of the tank in use (RV-10 to RV-14, issue 14)

The review of the work of issue 11 before it passed CI. Figures: the clean-clone CI run of
commit 97984c0 (2026-12-24 02:40 to 03:36 UTC, `.ci/run` with an empty HOME, 8 cores; the
drawn core extracted, the other blocks from their schematics), unless another run is named.
RV-10, RV-11 and RV-13 are left to the two issues filed after this one (the amplitude
control; the tuning line and the phase noise) and stand open in `signoff/pending` with their
failing cases.

| id | finding | test or run that closes it | state |
|---|---|---|---|
| RV-10 | The limiter's soft start takes the gain away at WAKE: the kick decays ~2000-fold before the pair has net gain, and the start-up grows from a residue the netlist does not state | the startup and window benches print the envelope's least value after WAKE against the kick's and fail a run under half of it; the 20 ns stretch row met again at every corner (the issue of the amplitude control) | open, not built (`signoff/pending`: RV-10, startup_stretch): start-up 23.0 ns at tt and 31.3 ns at ss_hot (stretch 20 ns); the envelope 0.50 uV at 18.9 ns at tt in the review's run |
| RV-11 | A threshold in proportion to VDD cannot hold the window: ~+-4% left for ~+-5% of corners and codes and ~+-8% of 3-sigma mismatch | the window's amplitude rows at 1.08 V at every process (ss and ff, -20 and 85 C), codes 0, 8, 15, VTUNE 0 and VDD, read at steady state; the ten seeds' mean less 3 sigma against 0.40 V (the issue of the amplitude control) | open, not built (`signoff/pending`: RV-11, window_amplitude, bias_ibt): ss_cold code 0 VTUNE 0 0.3878 V (clean-clone CI run of a11217c); ten seeds at ss_cold each >= 0.4129 V, mean less 3 sigma 0.403 V in that run (0.4042 V and 0.390 V before issue 14's second cut: the seeds' draws moved with the bank's device count, not the design's margin); fast silicon at 1.08 V, -20 C, code 0, VTUNE 0 0.3936 V in the review's run (no row runs it yet) |
| RV-12 | A code change passes through code 0000: at the fast corner the bank's switch drains and the tank pass 1.6 V, and the envelope collapses | make-before-break in `cells/cap_bank.sp`: grounded pull-downs on each bit's switch nodes, the switch gate delayed to rise after the nodes are down and to fall later than it rises, the bias resistors on the gate's complement (design notes, "Code changes without a gap (issue 14)"); the hop bench judges every tank device and prints the envelope's peak and dip; the short hop deck `benches/hop_dev.sp` at ff_hot, 85 and -20 C, VTUNE VDD, on 0111 <-> 1000, 0011 <-> 0100, 1000 <-> 0100 and 0000 <-> 1111 (rows hop_device_voltage, hop_envelope_peak, hop_envelope_dip); device_voltage_cal over the whole calibration; the bank's own AC row bank_dnl | closed but one point (clean-clone CI run of a11217c, the 44-device bank of issue 14's second cut): device_voltage_cal met (1.5749 V at ff_hot, 1.6584 V before; the bank's own devices 1.53 to 1.58 V against 1.653 to 1.680 V), seven of the eight hop points under 1.6 V (1.5695 to 1.585 V), bank_dnl 0.44 LSB at worst; open at 1111 -> 0000, 85 C: 1.6012 V, the envelope regrowing at code 0 faster than the limiter holds it, out of reach in the bank and the tail line after seven recorded attempts (`signoff/pending`: hop_device_voltage; the limiter's speed is RV-10's, and issue 15's rows judge the hop rows again); the envelope's dip 51.8% and peak +17.1% at that step (stretch, `signoff/pending`) |
| RV-13 | The varactor's bias line and the supply frequency-modulate the VCO; the tuning gain changes 25-fold and turns negative | the tune bench's gain max/min over 0.1-0.9 VDD and its least value over 0-VDD (> 0), the pushing; a .noise of the varactor's bias line with its phase-noise share at 100 kHz and 1 MHz; the VTUNE pin's current asleep (the issue of the tuning line and the phase noise) | open, not built (`signoff/pending`: RV-13, tuning_gain_spread): gain 485 to 796 MHz/V at its peak and -6 to -35 MHz/V near 0.9 VDD, pushing -302 to -530 MHz/V (the tune rows' codes); the VTUNE pin asleep at VTUNE 0 sources 0.27 uA (the sleep bench now prints it); vb 8.4 nV/rtHz at 1 MHz in the review's run |
| RV-14 | The benches still judged easy states, and the sign-off did not fit its time | the sleep bench at VTUNE 0 and VDD (row sleep_current_vtune, ff_hot); hops for device voltage (RV-12's rows); the sign-off's cost: the tune bench at each corner's in-window codes with end and anchor rows, the bank's planted fault on a short AC row, the cal bench's restarted search placed as early as the logic allows (and REFCLK's phase so that its first gate opens 30 ns sooner), the hop bench at 360 ns, the startup deck at 300 ns, the trapezoidal rule, the bank in 44 MOS instead of 79 (each MOS costs a whole-circuit run about the same), trtol 1.5 in the decks without XSPICE devices and 3 in the cal bench, each within 2 MHz and 0.2 mV of trtol 1 at the frequencies its bench reads; each bench's runs and CPU time in the design notes ("The sign-off's cost (issue 14)", "The integration method (issue 14)") | closed: sleep 4.66 uA at VTUNE 0 and 4.39 uA at VDD (limit 5); device voltage through hops (RV-12); `make test` 35.7 minutes on 8 cores in the clean-clone CI run of a11217c (~270 core-minutes, the cal bench 106 of them; 54.7 minutes in the run of 97984c0); the amplitude at a process-fast, supply-low point is RV-11's |

## The divider at every crossing (issue 22)

| id | finding | test or run that closes it | state |
|---|---|---|---|
| RV-15 | The /4 stopped or divided by 2 at fast silicon, 1.08 V, -20 C: latches' swing followed rsil | cml_bias's replica loop holds it at 0.44 x VDD; the divider_* rows, cal_fast_cold | closed: /4 on every run (CI run of 5c7a24e) |

Faults planted (each a patch in `tests/faults/` whose first lines say it is a deliberate
test bug; `signoff run` of the configuration that lists it plants it in a copy): on the drawn
core (issue 6, the leaves' configurations), and in the model's blocks and the logic (issue
7, signoff/pilot_wake.toml), and band_cal's power-on reset (issue 11):

| fault | what it plants | caught by | state |
|---|---|---|---|
| rx_at_rref | a designer's slip in the bias loop, in the schematic and the layout alike: RX given the replica's Rref (rho ~1) | startup.toml, row stage_vcm_t on the extracted stage (no transition found at any corner but one) | caught |
| rb_drawn_short | a layout slip that LVS does not catch (resistor bodies are not compared): RB drawn at half its length | vco_pair.toml, row core_loss on the extracted pair (1.33 to 1.82 kohm against at least 2) | caught |
| bank_msb_short (issue 7) | a slip in a block whose AC run feeds the model's tank: the bank's MSB with 4 units where the design has 8 | pilot_wake.toml, row bank_dnl since issue 14 (the bank's AC bench: the step 0111 -> 1000 at -3.77 LSB, DNL 4.77 LSB against at most 0.5, a planted run at tt; before, row band_bottom's 300 ns transient at four corners: code 15 at ff_hot 2.363 GHz against at most 2.27); the model bench on the same copy fitted code 8 at 2530 MHz against 2337, code 7 under code 8 (design notes, the model) | caught (the clean-clone CI run of 97984c0) |
| ref_sync_one_flop (issue 7) | band_cal's ref-domain reset synchroniser with one flop | pilot_wake.toml, row reset_bench (the release one ref edge early) | caught |
| rstn_not_in_ref (issue 11) | band_cal's power-on reset rst_n left out of the ref domain's synchroniser (RV-9) | pilot_wake.toml, row reset_bench (the power-on lanes: done high with a random code; 63,253 failures on a scratch copy) | caught |
| keep_98 (issue 7) | band_cal keeps a bit at a count of 98, one count high | pilot_wake.toml, row fsm_bench (the guarantee of DR-6) | caught |
| count_wraps (issue 7) | band_cal's 7-bit count wraps past 127 instead of saturating | pilot_wake.toml, row fsm_bench (the runs over the counter's range end on code 0) | caught |
| div-domain synchroniser with one flop | not planted: tried on a scratch copy, it changes nothing at band_cal's outputs in a zero-delay simulation (every gate reloads the count long after the reset is released); neither logic bench fails | - | a missing check, listed in `signoff/pending` (div_sync_fault) |
| CX left out | not planted: tried on the schematic, no row fails without CX (the loop bench at tt reads first order with 4.8 pF on vbias, UGB 23 MHz, no overshoot; start-up at ff_hot 10.4 ns; hop at ss_hot 21.6 ns, 1.28%) | - | a missing check, listed in `signoff/pending` (CX_fault) |
