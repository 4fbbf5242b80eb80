# pilot-wake: design notes

Design failures met while building the first whole circuit (issue 2), while making it
class-C and drawing its core (issue 6), and while building the Verilog-A model and the
logic's flow (issue 7), each with its cause and fix; the DC table of the
bias loop (DR-1), the wake-path budget (DR-4), the bias loop's step response (RV-3), the
amplitude window (RV-2), the attempts at the VBIAS noise stretch row (DR-7), and the
layout; the model and the band-select logic; code changes without a gap (issue 14). Figures name the run that made them: `signoff sim CONFIG BENCH --corner C`
runs are private configurations under `build/` that list the same cells and decks as
`signoff/pilot_wake.toml`.

## Ports against the architecture's block table

Every block keeps the ports of the architecture's table, with these changes. One leaf is
added: `cml_bias` (`ibias wake vb vdd vss`), the CML chain's tail bias, a replica loop (failure
66). It takes the bias block's 50 uA ipre line for its amplifier and gives one tail bias
voltage to the buffer and the four latches, so `cml_buf`'s, the prescaler's and
`cml_latch`'s `ibias` are that voltage, not a current. The bias block's ibuf output is gone
with it. The README's block list says the same.

## Design failures

1. **No oscillation: the start-up stage sank 26% more than its replica.** The IX mirror
   (stage nMOS 1:1 with the replica diode, 80 um / 0.3 um) ran in weak inversion at
   VGS 0.32 V; the replica sits at VDS 0.32 V, the stage at vbias ~0.7 V, and drain-induced
   barrier lowering gave 0.31 mA against 0.246 mA (`dc` bench, tt). vbias at wake was
   0.66 V instead of 0.83 V, VCM 0.07 V, the tail in triode, IB 1.2 mA: no start.
   Fix: both at L 0.5 um, the stage device 100/130 of the replica (ratio for the measured
   VDS difference), RX 1.30 kohm (rho 0.51). IX 0.26 mA, VCM 0.25 V at tt.
2. **No oscillation: the pair needed more VGS than the stage's pMOS.** At wake the stage
   holds vbias one VSGp above the VCM of its transition; a 24 um pair needed VGS above
   that to carry IB, so VCM sat at the tail's triode edge. Fix: the pair widened (24, 48,
   96, then 160 um at L 0.13 um) until VGS(IB/2) sits well below VSGp.
3. **Tail mirror lost 20% to DIBL.** The tail at VDS = VCM ~0.2 V and its diode at
   VDS = VGS ~0.5 V (L 0.2 um): IB 1.85 mA for a 12.5x ratio meant to give 2.5 mA
   (`startup`, tt). Fix: Rd 1.4 kohm in the diode's drain drops its VDS to ~0.2 V, the
   tail's at VCM; ratio 14.5 for IB 2.9 mA.
4. **The first tank ran at 3.06 GHz at code 8.** Every fixed capacitance together was
   only ~0.23 pF diff, and the bank's off state smaller than planned. Fix: 1.08 pF diff
   of fixed MIM in `cap_bank.sp` (two crossed 542 fF MIMs), retuned with the band bench.
5. **The bank's first LSB was 107 fF, not 69.** Long rsil bias resistors (14 kohm, ~2.9 mm)
   add ~90 aF/um2 of substrate capacitance to the switch node, which raised the off-state
   capacitance; with shorter resistors the step grew. Fix: unit MIM 10.5 um square, 44 um
   switch (Q >= 30 at 2.7 GHz kept by scaling both), resistors 14 kohm per unit: 71 fF
   (`bankac`, tt: 1436.5 / 2021.5 / 2507.4 fF diff at codes 0 / 8 / 15 before the fixed
   MIM was retuned).
6. **Start-up of 95 ns at tt.** With the tank at 2.35 GHz the coil's Q is 9.8 (fixed series
   loss), Rp 287 ohm diff, 240 ohm loaded (AC of the tank, pair off); the 48 um pair at
   2.5 mA gave a net negative conductance of only 0.57 mS (AC, awake DC point): an
   envelope time constant of 7.7 ns. Fix: pair 160 um with CB 1.6 pF and IB 2.9 mA:
   19.3 ns at tt, 25.4 ns at ss_hot (`startup`).
7. **Sleep current 6.9 uA at ff_hot.** The tail (VDS ~1.1 V asleep, gate at 0) leaked
   1.55 uA, the stage's IX sink (VDS = VDD) ~1.8 uA, the CML tails ~3 uA (per-block
   supplies, ff_hot). Fix: footers under the tail and its diode (130 um / 9 um, ~15 mV at
   IB) and under the IX mirror and its replica, each driven by WAKE, stack with the off
   device asleep: the core dropped from 3.5 to 0.27 uA; the CML chain's tails were
   reworked in their cells. Sleep bench: 2.31 uA at ff_hot.
8. **ngspice names two flicker generators of a PSP device alike** in the noise plot, and
   the raw reader refused the file. Fix: `meas.read_raw(..., keep_duplicates=True)` keeps
   them as NAME#2 for the noise post script only; per-device totals are summed.

9. **The tail gate crept for 25 ns at ss_cold.** The wake transmission gate between the
   tail diode and the tail gate passed the ~0.59 V diode level with both its devices near
   cut-off (VDD 1.08 V, -20 C): the last 20% of the tail gate's charge came through
   subthreshold conduction, and the tail current reached 90% 22.9 ns after WAKE
   (`startup`, ss_cold). Fix: the tail gate is the diode's gate; the wake gate is the
   clamp to vss asleep and the footers under the tail and the diode. bias_ns 5.6 ns.
10. **Amplitude 0.39 V at ss_cold.** The pair runs near class B (amplitude ~0.64 IB Rp), and
    IB fell to 2.6 mA at ss_cold. Fix: tail 16x the diode, IB 3.4 mA at tt and >= 2.85 mA
    at the slow corners; CTAIL 7.5 pF for the ripple budget at that current. 0.42 V at
    ss_cold, 9.3 mW at tt (`startup`).
11. **Frequencies read low with the default time-step control.** At trtol 7 and a 10 ps
    step the startup bench read 2.3651 GHz and 0.4888 V against 2.3744 GHz and 0.4974 V at a
    4 ps step (tt). Fix: `.option trtol=1` in the startup, hop and band decks (2.3735 GHz,
    0.4964 V). The cal bench runs at reltol 1e-3 (2.3x faster; 14 runs of 1.6 us): at tt the
    startup bench read 2.3581 GHz and 0.5316 V there against 2.3665 GHz and 0.538 V at the
    project's 1e-4, 8 MHz low; the counter counts that same simulated tank.
12. **The prescaler never divided from its DC point** (CML chain). A symmetric latch ring
    is an exact equilibrium in simulation, and with 6 um devices at 42 uA/um the hold loop
    gain was ~1 at 0.3 V swing. Fix: 0.5 V swing (990 ohm loads), 12 um pairs, one load
    1.3% long for a built-in offset: it locks /4 within ~4 ns of its DC point and within
    18 ns of WAKE.
13. **Buffer output 0.28 V at 2.8 GHz** (tt). Its 10 kohm rsil gate resistor (720 um of poly,
    ~35 fF to substrate at the gate) let only 62% of the tank swing reach the pair. Fix: a
    pMOS pseudo-resistor for the gate bias, 150 fF coupling, 18 um pair: 0.36 to 0.38 V.
14. **CML sleep current 2.5 uA at ff_hot.** Tails at L 0.4 leaked ~3x more per uA of
    on-current than at L 0.2. Fix: every CML diode and tail at L 0.2: 1.1 uA.
15. **Prescaler 2.46 mA at ff_hot** against 2.3: latch tail 10x, buffer 22x: 2.25 and
    1.36 mA. **cml2cmos duty 46.4%** at ff_hot, 750 MHz: first inverter's nMOS 1.5 um:
    48 to 52%.
16. **Bias outputs 8 to 15% low at ss_hot.** Four stacked devices at 1.08 V with dense
    (25 uA/um) devices put the 1:2 mirror and the pMOS input in triode. Fix: smaller
    resistor drops, 5-6 uA/um devices, cascodes at L 0.3: -3% to +5% over the corners;
    settling 4.8 ns against 5.

17. **band_cal had no time unit of its own.** The RTL had no `timescale`, so Icarus gave
    the module its 1 s default while the cosim wrapper ran at 1 ns / 1 ps. Fix: a
    `timescale 1ns / 1ps` line in band_cal.sv, as in the wrapper.
18. **The logic's outputs read code 0000 until WAKE first fell** (cal bench stand-in, WAKE
    high from t = 0). Registers start as X and only a reset edge clears them, and an X
    reaches the analog side through the bridge as a silent 0. Fix: the cosim wrapper drops
    `wake` for 1 ps at t = 1 ps, as WAKE is low at power-up; the cal post script fails the
    run if a code bit or done is undefined after the first WAKE rise, or if the code is not
    1000 asleep.
19. **Committed ngspice raw files as test inputs.** The raw-reader tests read waveforms
    committed under tests/cases, against the rule that waveforms are never committed, and
    a check of them skipped itself when ngspice was missing. Fix: the tests run ngspice on
    tests/cases/rc.sp and rc_batch.sp into a temporary folder; a missing ngspice fails them.

### The class-C core (issue 6, design review RV-1 to RV-5)

20. **Class B at any pair width.** The pair conducted for 206 to 211 deg whatever its width
    (240, 360, 480 um on an ideal 2.7 mA tail, tt). Cause: the coil's halves are uncoupled,
    so each drain sees 1 nH to VDD, and with only device capacitance to ground the tank's
    common mode resonated near 2 f0; the pair's 2 f0 current pulses flattened the drain
    peaks, and so the gate peaks. Fix: the bank's fixed MIM goes from each tank node to vss
    (2 x 2.03 pF, the same 1.02 pF differential), which puts that resonance at ~2.8 GHz (an
    estimate), under 2 f0: 162 deg at 240 um with nothing else changed; with the pair at
    360 um and CB 3.2 pF, 150 to 173 deg over the corners.
21. **IB/ibt spread 14.7 to 19.8 over VCM** (the design review's RV-2): the tail diode's
    VDS was pinned by a resistor while the tail's followed VCM. Fix: a low-voltage cascoded
    tail mirror (Rc 0.65 kohm, cascodes at L 0.3): 12.6 to 12.9 for VCM 0.30 to 0.45 V at
    every corner. Cascodes at L 0.13 first put the mirror's input at 0.78 to 0.80 V at ss,
    beyond the bias block's compliance (ibt 189.5 against 194.5 uA); at L 0.3 it sits at
    0.59 to 0.72 V.
22. **The IX mirror, cascoded through a resistor, crushed its replica.** The replica pMOS
    went into triode (VSD 0.09 V) and the sinks to VDS 0.03 to 0.08 V; IX over the replica's
    current read 1.17. Fix: the cascodes' gates on `sr`: 1.02 to 1.03, VSD 0.20 to 0.22 V.
23. **Start-up of 20 to 25 ns once the tail was cascoded** (bias_ns 6.5 to 7.6 ns): ~1.5 pF of
    mirror gate charged by ibt alone while the 1 mV kick decayed in the idle tank. Fix: a
    wake-edge precharge (the architecture's alternative to a fast tail gate): CP 2.4 pF at
    VDD asleep shares its charge onto the cascode gates at WAKE. An nMOS switch first stopped
    at VDD - VT (~0.5 V at ss; ss_hot stayed at 21 ns); 3.6 pF through the pMOS switch
    overshot at ff_hot (22.5 ns); 2.4 pF: bias_ns 1.2 to 4.9 ns, start-up 7.5 to 18 ns.
24. **Tank peak 1.602 V at ff_hot with VTUNE at VDD**, on the model cards' 1.6 V, with a
    13x tail. Fix: 12.75x (51 against 4 fingers): 1.594 V; ss_hot's amplitude gives 9 mV.
25. **Two of ten mismatch seeds under 0.40 V at ss_cold** (0.360 and 0.386 V; sigma 30 mV,
    IB's sigma 5.9%). Cause: the bias block's nMOS mirror at L 0.2 um in weak inversion
    (ibt's sigma 5.7% by itself). Fix: that mirror at L 1 um (10u/20u): ibt's sigma 1.8%,
    IB's 3.6%, amplitude 0.403 to 0.463 V over the ten seeds (sigma 18 mV).
26. **ibt 4.5% low at ss into the cascoded tail's input** (0.72 V at 1.08 V): with 5 um pMOS
    units at 25 uA the pMOS input sat at VSG 0.64 V and left the 1:2 nMOS mirror's cascode
    at VDS 0.14 V. Fix: 10 um units: ibt -2.7% to +2.7% over the corners.
27. **A stage that changes its figures by the way its reference is modelled.** With the
    reference modelled as a current source that stays on, with its compliance and 0.5 pF
    of line, the line's charge at WAKE took bias_ns from 5.2 to 2.1 ns at tt (start-up 14.5
    to 11.3 ns): a flattering line. Fix: 0.2 pF, an estimate of ~1 mm of route and the
    source's output (benches/harness.sp), stated beside it.
28. **ngspice would not change reltol within a run.** The cal bench stopped at 1130 ns,
    set reltol 1e-4 and resumed for the frequency window: 'Too many iterations without
    convergence' (tt). The cal bench stays at reltol 1e-3 and the simulator error beside
    its frequency row is stated (README, datasheet): at tt the same code read 11 MHz higher
    at 1e-4 (design review, issue 6).
29. **The symmetric divider left its balance without help** in the divider bench's plain
    run (8.2 ns at tt), on numerical asymmetry. The whole-circuit benches state a 6 mV
    offset (benches/harness.sp) so that none rests on that; the cal bench at tt read the
    same figures without it (-27.778 MHz, 890.0 ns, the first cut's core). The divider
    bench's row runs mismatch samples only: 1.6 to 2.9 ns to divide.
30. **The whole sign-off would have taken about 90 minutes on 8 cores** with Magic's
    extraction of the drawn core, which holds every finger as a device (558 MOS devices in
    the bench against ~120 on the schematic): the loop bench took 9.7 minutes at ss_hot and
    a startup run 14 minutes. Fix: the parallel fingers merged into one device each
    (`layout/reduce.py`, `make reduced`; signoff's `extracted` key, which matches the
    result against the schematic and Magic's capacitance): the loop bench in 2.3 minutes
    with the same figures (tau 14.8 against 15.0 ns, 7.73 against 7.95 pF), CI 27 to 31
    minutes.

### The model and the logic (issue 7)

31. **The model's tank loss carried the pair's own gain.** The first model_tank deck held the
    pair at its class-C DC point, VGS 0.25 V: at ff_hot (VT ~0.38 V) it conducts in weak
    inversion, and its gm entered the real part of the tank's impedance at resonance as a
    negative conductance. Rp read 345 ohm at code 1000, above the coil's own (w L)^2 / R =
    306 ohm; the model then oscillated at 0.766 V against the transistors' 0.547 V and its
    start-up read -21.6% (private runs of the model bench, 2026-12-23). Fix: the pair held
    off in the tank deck (VGS -0.1 V), so that its conduction enters the model only through
    the describing function of eq. (2): 0.573 V, +4.6%.
32. **The model's operating point was NaN.** WAKE and the code bits were read as V(x)/V(vdd),
    0/0 at Newton's first iteration, where every node starts at 0. Fix: the logic levels are
    scaled by max(V(vdd), 0.5).
33. **The model grew faster than the transistors.** With kg from an AC run that drove one
    drain with the pair off (0.91), the envelope grew at 1.59 against 1.21 /ns at tt (2.45
    against 1.53 at ff_hot), and start-up read -11.5% at ss_cold and -11.4% at ss_hot. Two
    causes: with one drain driven, Cgd carries no Miller charge (0.87 with both drains
    driven in antiphase, as they swing); and a kg set from the pair's RF admittance at one
    current (IB/2: 0.95) carried the fitted law's gm error into the currents the pair works
    at (eq. (7)'s gm is 5% low at 1.3 mA and 9% high at 3.7 mA per device, against the DC
    sweep's own derivative). The same kit models in a block transient of the tank with the
    pair biased on at a fixed point grew at 1.62 /ns where the AC admittance predicted 1.63,
    so the AC run is the right reference. Fix: kg fitted by least squares to the pair's
    differential admittance at 2.4 GHz at six bias points, 0.06 to 6.5 mA per device,
    weighted by gm: 0.82 to 0.85 over the corners. Start-up errors -1.9 / -3.8 / +1.9 /
    +8.5% (tt / ss_cold / ss_hot / ff_hot, `make table` runs below).
34. **The counter missed setup at 750 MHz** in the flow's first cut (slow corner, 5% derate):
    -83 ps on flop, and4, nand3, or2, a22oi. The library's gates take 0.25 to 0.3 ns at
    1.08 V and 125 C, and clock-to-output plus setup take 0.5 of the 1.333 ns, so about
    three gates fit. Moving the saturation test into a flop of its own still missed by 96 ps
    (nand4, nor3, mux2). Fix: a 3-bit low part with its carry in its own flop, a 4-bit high
    part loaded from a registered increment of itself (it steps at most once in 8 edges, so
    the copy has settled), and a sticky overflow flag that reads the count as 127: +0.139 ns
    (logic/rtl/band_cal.sv; the old and new RTL were run side by side on a scratch bench,
    320,870 div edges in 400 random runs with short sleeps and 84,840 edges at saturation:
    no difference in count, code or done).
35. **Flow traps (OpenROAD 26Q2, the stock flow).** `sta::max_fanout_violation_count` crashed
    in a fresh session (signal 11): `report_check_types -max_fanout` runs first.
    `drt::check_drc` after `extract_parasitics` in the same session reported 431 shorts,
    min-area and spacing markers that the router and a clean session do not see: the layout
    checks run before extraction. The clock tree's dummy loads have undriven outputs, which
    the annotation check skips. `check_setup` warned of wake without an input delay: an
    unclocked 0 ns input delay with a 1.333 ns max delay. The flow's make does not rebuild
    when config.mk or the SDC change: `logic/flow/run.sh` starts from an empty build/flow.
36. **The fsm bench could run for ever.** A slip that kept done from resetting left a WAKE
    pulse run waiting for a gate that never opened. Fix: that wait is bounded at 1500 ns and
    counted as a failure.


The CML and bias figures are from the block decks `benches/blk_cml.sp` and
`benches/blk_bias.sp` at the four corners (ideal bias currents for the CML chain).

### The integration method (issue 14)

The oscillating benches' step control (steps of at most 10 ps, reltol 1e-4, trtol 1) is
kept; the integration formula under it changes from gear (order 2) to the trapezoidal rule
(`[spice] options` in signoff/pilot_wake.toml). At that step control the step is set by the
truncation-error estimate, not by the 10 ps ceiling (startup bench at tt: 78,951 points over
410 ns, median step 4.8 ps with gear), and the trapezoidal rule's error constant (1/12
against gear-2's 2/9) lets it take longer steps for the same bound (56,192 points, median
6.8 ps) while it adds no numerical damping to the tank. Runs of this circuit (the drawn core
extracted, the rest from its schematics), each against the same deck at steps of at most 2 ps
with gear, the step-refined figure (design notes, failure 37, for the method):

| deck, corner | method, step | frequency | amplitude | worst device voltage | CPU |
|---|---|---|---|---|---|
| startup, tt, code 1000 | gear, 2 ps | 2368.3 MHz | 0.4733 V | 1.4329 V | 8.9 min |
| | gear, 10 ps | 2363.8 (-4.5) | 0.4728 | 1.4326 | 4.7 min |
| | trap, 10 ps | 2366.4 (-1.9) | 0.4731 | 1.4330 | 3.4 min |
| window, ss_cold -20 C, code 15, VTUNE 0 | gear, 2 ps | 2019.9 MHz | 0.4207 V | 1.2699 V | 3.2 min |
| | gear, 10 ps | 2014.1 (-5.8) | 0.4198 | 1.2700 | 1.3 min |
| | trap, 10 ps | 2017.9 (-2.0) | 0.4211 | 1.2703 | 0.9 min |

Runs: `signoff sim signoff/pilot_wake.toml startup --corner tt --samples 0 -j 1` (gear,
2026-12-24 00:41 UTC) and its run.sp run by ngspice alone with `method=trap` and with
`tran 2p 410n 0 2p` (00:47 UTC); `signoff sim ... window --corner ss_cold --samples 0 -j 1
--at code=15 --at vtune_frac=0` with each method (01:00 to 01:03 UTC) and its run.sp at 2 ps
(01:04 UTC). CPU times on a shared machine (other runs beside them). The trapezoidal rule
reads the frequency 2 MHz under the step-refined figure where gear reads it 4.5 to 5.8 MHz
under, the amplitude and every device voltage within 0.5 mV of it, in 70 to 72% of gear's
CPU time. Against gear at the same step it reads 2.6 and 3.8 MHz higher: the difference is
gear's own error, which the step-refinement run had put at 4.6 MHz (0.19%) before. Smoke runs
with the trapezoidal rule at the corners where SG13G2's MOS had stopped with 'timestep too
small' under other settings, or where the benches switch hardest (2026-12-24 01:05 to 01:20
UTC, one each, no failure): cal at ff_hot (10.2 min for 1.21 us), hop at ff_hot, startup at
ss_hot, tune at ss_hot (code 5), band at ss_cold, loop at ff_hot, blk_bias at ss_cold and the
divider at tt.

## DC table of the bias loop (DR-1)

`make dc` (bench `benches/dc.sp`), 2026-12-23, commit after 9388eb2 with the same cells,
the drawn core extracted (`make reduced`). The awake operating point with the pair balanced
and not oscillating: the point the stage holds at wake. IX is the stage's current (the drop
across RX over a sense copy's value at the corner, RX in four segments as drawn), IX replica
the replica branch's, IB the two coil currents, ibt the current through Rc.

| corner | VCM V | VBIAS V | IX mA | IX replica mA | IB mA | VSG stage V | VGS pair V | ibt uA | mirror input V | diode VDS V | tail VDS V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 27 C | 0.396 | 0.872 | 0.243 | 0.237 | 2.539 | 0.585 | 0.477 | 201.5 | 0.659 | 0.153 | 0.147 |
| ss_cold 1.08 V -20 C | 0.282 | 0.834 | 0.184 | 0.181 | 2.427 | 0.634 | 0.552 | 195.9 | 0.724 | 0.154 | 0.135 |
| ss_hot 1.08 V 85 C | 0.318 | 0.808 | 0.154 | 0.149 | 2.425 | 0.575 | 0.490 | 196.2 | 0.728 | 0.182 | 0.161 |
| ff_hot 1.32 V 85 C | 0.515 | 0.908 | 0.309 | 0.298 | 2.656 | 0.524 | 0.393 | 207.0 | 0.590 | 0.150 | 0.153 |

VCM runs 0.28 to 0.52 V. rho is 0.32 (RX 0.87 kohm as drawn) so that VCM stays at or above 0.30 V,
the cascoded tail's compliance, at the slow corners; eq. (5), VCM ~ (1 - rho)(VDD - VSGp),
then puts ff_hot at 0.51 V, over the plan's 0.35 V (a budget, not a row: the tail has more
VDS there, the pair less VGS). IB spreads 2.42 to 2.66 mA (-4.5% to +4.6% of tt), of which
ibt gives -2.7% to +2.7% and the tail mirror the rest; the first cut spread 2.78 to 4.04 mA.

## Wake-path budget, C dV/I at ss_hot (DR-4)

Each node that must move before the pair has its gain, counted as C dV / I at ss_hot
(1.08 V, 85 C) from the cells' sizes (estimates, but for vbias, whose capacitance the loop
bench measures); the simulated figure is the startup bench's bias_ns (the cycle-averaged
tail current at 90% of final, from WAKE).

| node | C | dV | I | C dV/I |
|---|---|---|---|---|
| bias: A, B (the L 1 um nMOS mirror's and the cascodes' gates) | ~0.45 pF | 0.6 V | IREF 50 uA, after the reference line's 0.2 pF | ~5 ns |
| bias: X (17 pMOS units of 10u x 0.2u) | ~0.5 pF | 0.55 V | 100 uA | ~2.8 ns |
| tail mirror: the cascodes' and mirror's gates (vco_pair A, B) | ~1.5 pF | 0.6 V | CP 2.4 pF shares its charge at WAKE | ~0.2 ns, then held by ibt |
| footer gates (tail, diode) | 0.3 pF | 1.08 V | ~1 mA (8 um inverter) | 0.1 ns |
| vcm: CTAIL from ~0.95 V asleep | 7.5 pF | 0.6 V | IB 2.4 mA | 1.9 ns |
| vbias: CX and both RB-CB branches, from VDD | 7.6 pF (loop bench, ss_hot) | 0.27 V | IX 0.16 mA | 12.8 ns, off the gain path: vbias stays above its final level |

The bias block's lines settle within 10% in 7.1 ns at ss_hot with no precharge
(`benches/blk_bias.sp`); the tail's precharge carries the core over that: bias_ns 4.6 ns
at ss_hot, 4.7 at ss_cold, 2.5 at tt and 1.2 at ff_hot (startup bench, schematic).

## The bias loop (RV-3)

`benches/loop.sp`: while oscillating (code 1000), 10 uA into vbias at 160 ns; the post script
(`meas/loop.py`) reads the cycle mean of vbias. On the schematic, 2026-12-23:

| corner | 63% time ns | overshoot % | UGB MHz (fit) | C on vbias pF (fit) | vbias moves mV |
|---|---|---|---|---|---|
| tt | 9.4 | 0.00 | 16.8 | 6.8 | 14.0 |
| ss_cold | 10.6 | 0.01 | 14.9 | 7.6 | 14.1 |
| ss_hot | 14.3 | 0.02 | 11.2 | 7.6 | 18.7 |
| ff_hot | 8.3 | 0.01 | 19.0 | 6.1 | 13.8 |

The loop answers first order: no overshoot at any corner, and the two-pole fit finds no
second pole (it runs to its bound), so its phase-margin estimate reads 90 deg with 2.2 to
2.6% rms left. By RC, the RB-CB pole at 44 MHz, 2.3 to 3.9 times the UGB, would leave 67 to
76 deg; the measured step shows no sign of it. The capacitance on vbias is CX (2 pF) and
the two RB-CB branches: 6.1 to 7.6 pF, as the design review counted (7.6 pF), not the 2 pF
the first cut's comments gave. The hop settle (21.6 ns at ss_hot) is about 1.5 times the
loop's 63% time there. With CX left out (schematic, private runs) the loop stays first
order: 4.8 pF on vbias at tt, 63% in 6.8 ns, UGB 23 MHz, no overshoot, and the hop at
ss_hot reads 21.6 ns and 1.28%: here the RB-CB branches, not CX, keep the loop from
squegging, and no row catches CX's absence (`signoff/pending`: CX_fault). With the extracted
core (`signoff run` of 2026-12-23 06:11 UTC, commit 9388eb2): 63% in 9.8 (tt), 11.0
(ss_cold), 14.8 (ss_hot) and 8.7 ns (ff_hot), 6.2 to 7.7 pF, no overshoot over 0.03%.

## The amplitude window (RV-2)

Two bounds meet on the same tank: amplitude >= 0.40 V where it is smallest (the slow
corners, and under mismatch at ss_cold), and every device on the tank nodes under the model
cards' 1.6 V where the tank peaks highest (ff at 1.32 V, VTUNE at VDD). On the schematic
(startup bench, code 1000, 2026-12-23): 0.429 V at ss_hot and 0.436 V at ss_cold against
1.594 V at ff_hot with VTUNE at VDD (amplitude 0.571 V there). The ratio of those two
amplitudes, 1.33, is made of:

- the tank's Rp, x1.17 with the frequency: at the fixed code 1000 the tank runs at 2.26 GHz
  at ss and 2.50 GHz at ff with VTUNE at VDD, and the coil's loss is a fixed series
  resistance, so Rp grows as f squared (after calibration the tank runs at 2.44 +- 0.06 GHz
  at every corner; the startup bench puts the two bounds at the ends of the band);
- IB, x1.09: ibt -2.7% to +2.7% (the bias block), and the tail mirror's ratio;
- the current's fundamental over IB, x1.05 (1.56 at ss_hot, 1.63 at ff_hot).

On the fixed-seed mismatch run at ss_cold (ten seeds, the row amplitude_mismatch) the
amplitude read 0.403 to 0.463 V on the schematic (sigma 18.4 mV), and 0.425 to 0.467 V with
the extracted core (`signoff run` of 2026-12-23 06:11 UTC on commit 9388eb2: mean 0.439 V,
sigma 13.3 mV): every seed holds 0.40 V, but the mean less three sigma is 0.3993 V. IB's
sigma was 3.6% on the schematic: 1.8% from the bias block (its L 1 um nMOS mirror), the rest
from the tail mirror's 16 um / 0.2 um diode. The next lever is the tail mirror at L 0.4 um
(four times the diode's area; the tail's gate four times larger, which the precharge would
have to carry); it was not taken in this issue. With the extracted core the two bounds
read 0.435 V (ss_hot) and 1.5982 V (ff_hot, VTUNE at VDD): 1.8 mV to spare.

In use the tank goes further than the startup bench takes it, at the fast corner. The cal
bench's highest tank node at ff_hot is 1.6266 V (the row device_voltage_cal, missed): the
envelope overshoots ~20% after each WAKE before the bias loop brings vbias down (1.613 V
after the first WAKE, 1.627 V after the second), and the search runs codes 0100 and 0110 at
~2.5 to 2.6 GHz, where Rp is larger (1.609 V). A fix keeps the tank's amplitude from growing
with the band: a tail current trimmed by the code's MSB (which needs a code port on
vco_pair or bias, not in the architecture's block table), with a faster pull-down of vbias
at wake against the overshoot. Not built in this issue (`signoff/pending`).

Code 0 at ff_hot (2.80 GHz) lifts the tank's peak to 1.656 V (startup bench with code 0,
schematic, ff_hot, VTUNE mid-scale; code 0100: 1.613 V): the band bench drives it there, the
search at ff_hot does not. Asleep the tank sits at VDD.

## VBIAS noise, the stretch row (DR-7)

Three attempts, each a change to the stage that keeps start-up, none taken into the
product (each misses the 0.409 nV/rtHz stretch target by about 30 dB, and each would have
reopened the drawn stage). Noise bench (`benches/noise.sp`, .noise at the awake DC point,
an estimate), tt, with the cells of this issue; start-up from the startup bench at tt.

| attempt | vbias at 1 MHz nV/rtHz | start-up ns (tt) | cost |
|---|---|---|---|
| none (the product): contributors xmn 29%, xmnr 29%, xmp 11% | 19.5 | 10.8 | - |
| 1: 400 ohm of rsil under each IX mirror device (xmn, xmnr) | 13.9 | 10.5 | 0.1 V of the replica pMOS's headroom |
| 2: IX doubled (RX and Rref halved, every stage device doubled) | 14.5 | 10.6 | +0.6 mW (8.96 mW at tt) |
| 3: the IX mirror at L 2 um (W x 4) against its flicker noise | 16.8 | 10.4 | 4x the mirror's gate area |

The best, 13.9 nV/rtHz, is 30.6 dB above the target. Inside the loop's band the stage's
noise current over its transconductance sets vbias's noise (DR-7), and filtering it at
1 MHz needs a pole under 1 MHz on a node that must slew 0.3 V in a few ns at wake; the row
stays printed as missed.

## Layout (layout/vco_core.py)

The drawn core: `vco_pair` and `startup` from the kit's PCells with straight wiring, abutted
on the pair's axis in `vco_core` (`doc/vco_core.png`), drawn to the schematics of RV-1 and
RV-2. Figures are from `signoff run signoff/vco_pair.toml` and `signoff/startup.toml` (both
SIGNOFF PASS), the kit's deck on vco_core and a scratch configuration that matches vco_core
whole against `cells/vco_core.sp` (39 devices, 6 ports), 2026-12-23.

Placement: the pair as 6 + 6 units of 60 um (15 fingers of 4 um) in ABBA order with
2-finger dummies (every terminal on vcm) at both ends, both centroids on the axis. 90 fingers
leave no even unit with an even count, so the units are odd and the right half is mirrored:
each device has three units of either orientation. The gate buses (Metal2) cross on the
axis, so gp and gn are mirror images (extracted wiring 70.0 and 71.1 fF; tank_p and tank_n
84.2 fF each); tank buses on TopMetal1, tank pins at the top edge at +-54 um. CB (46.2 um),
RB, their taps and their buses mirrored about the axis. The tail mirror in two rows of 4 um
fingers, one orientation: the cascode row (xmtc halves either side of xmdc) over the tail
row (xmt halves either side of xmd), each half in line with its cascode half and joined to
it on Metal2 (td, dd); the two td joined over the diode on Metal3, the two st on Metal5;
dummies at the row ends (cascode row's on vcm, tail row's on vss). Footer halves under the
tail halves, xftd under the diode. Rc (one straight segment) under the footers; the wake
gate right of the tail: xcl over xpcs on one gate bar (both drains on ibt, where the bias
line enters), the two inverters, xpcp. CTAIL under the tail, its top plate on the vcm bus by
two TopMetal1 drops; CP right of CTAIL under CB2, on the ibt side, its top plate (pc) on
TopMetal1 from the precharge switches. Start-up stage below, on the axis: xmp beside xmpr
(same orientation, each in its own n-well tied to its source), the cascodes xmnc beside
xmnrc each in line above its mirror device, xmn beside xmnr, xcln in the cascode row on na,
CX left of the mirror on the vbias strap, RX (4 segments of 29.75 um) between the two
halves of Rref (6 + 6 segments of 31 um). Areas (cell boxes): vco_pair 208.2 x 123.4 um
(25,700 um2, was 19,450), startup 146.3 x 38.6 um (5,650 um2, was 5,450), vco_core
208.2 x 162.0 um (33,740 um2, was 25,830).

Split devices (LVS merges parallel parts, sizes within 1%): xm1, xm2 into 6 units each;
xmt and xmtc into TAIL_NG // 2 and the rest (25 + 26 of 51), xftt into halves of 13;
xrx into 4 and xrref into 12 series segments. xftt's 115 um over 26 fingers is 4.4231 um a
finger, off the 5 nm grid: the PCell cuts each to 4.42 um, 114.92 um drawn (0.07% short).
The tail ratio is one constant, TAIL_NG: trial layouts at 40, 47, 56 and 62 fingers (scratch
schematics resized alike) passed DRC and LVS; at 66 the wake gate reaches the vdd riser and
the script stops on an assertion. No MIM is split: CTAIL (71 um, 5041 um2) is under MIM.g's
5625 um2 and the cmim PCell's 8 pF.

Layout failures met, each with its cause and fix:

1. **LVS: vcm shorted to ibt.** The ibt line (Metal1 over the tail gate bars) ran on into
   the end dummy's gate bar, which is on vcm. Fix: the line stops at the tail half and
   jumps the dummy on Metal3.
2. **LVS: vbias shorted to vdd.** The vdd riser to the wake inverters was Metal2, as is the
   vbias bus under CTAIL that joins the two RB ends. Fix: vdd rises on Metal4.
3. **LVS: 11 nMOS against 9.** Each tail half with its footer half had a source net of its
   own (the diode's source straps lie between them). Fix: the halves' st straps joined over
   the diode on Metal5.
4. **LVS: RB2's vbias end open.** RB2's top was placed at its own gate bus, 1.1 um above
   RB1's, so the vbias stack missed its lower end. Fix: both RBs at one height, mirrored.
5. **LVS (startup): vbias shorted to wake, twice.** The pull-up's drain riser (vbias,
   Metal2) ran into the Metal2 pad of the wake stack under the wake pin, first at the
   first placement and again when the positions were derived from the sizes. Fix: wake
   runs from its pin on Metal4 to a riser right of xpu, away from any drain.
6. **LVS (startup): xcln's drain open.** Its Metal2 link to xmnr's drain strap started right
   of xmnr's last drain strip. Fix: the link starts at the strap's end.
7. **DRC V1.c1, M2.c1 (168 markers).** Via1 columns on the 0.16 um source/drain strips were
   centred with 0.035 um on every side; the endcap along the strip needs 0.05. Fix: the
   cuts take an (x, y) enclosure, (0.035, 0.05) on the strips.
8. **DRC TV1.d.** TopVia1 in a via stack was enclosed 0.1 um by TopMetal1, which needs 0.42.
   Fix: the stack helper gives TopVia1 0.42 where the box allows, else one cut centred in
   1.64 um of TopMetal1.
9. **DRC CntB.a, CntB.a1, CntB.b2, M1.c1.** In the wake inverters the nMOS and pMOS gate
   bars overlapped by 0.1 um, and their contacts merged into contact bars. Fix: one gate bar
   (the pMOS's); the nMOS fingers reach down to it in poly.
10. **DRC EXTB.c.** The footer p-tap's pSD came 0.04 um from RB's EXTBlock (0.31 needed).
    Fix: the p-tap ends 0.5 um inside the pair row's end, 2 um from RB's EXTBlock.
11. **DRC M1.b, M2.b, M3.b, pSD.b** (gaps of 0.14 to 0.24 um): a Metal1 extension that only
    abutted the p-tap's inset Metal1, the diode's source and drain straps 0.2 um apart, the
    vdd stack's pad 0.1 um from the inverter's output, two switches' pSD 0.24 um apart.
    Fix: overlap, 0.4 um between straps, the stack moved, 0.8 um between pMOS.
12. **After a trial resize, xinn's source was open.** With every device 10 to 50% larger
    (a scratch copy, schematics resized alike), the switches pushed xinn past the end of the
    start-up's p-tap, whose length was fixed. Fix: the p-tap's length follows xinn; every
    position is derived from the sizes, and the trial then passed DRC and the match on both
    leaves and on vco_core as a whole.
13. **DRC TV1.c (2 markers).** The stack from the pc line (Metal2, 0.6 um wide) up to
    TopMetal1 took the line's height: TopVia1 (0.42 um) needs 0.1 um of Metal5 on each side,
    0.62. Fix: that stack's box is 1.0 um tall.
14. **The folded resistors simulate above the schematic's.** The earlier claim that rsil has
    no end resistance was wrong: its model (R3_CMC, rc = 4.5e-6/w) gives every instance two
    heads, 9 ohm at w = 1 um and 18 ohm at 0.5 um. By ngspice at tt, 119 um is 825.7 ohm in
    one piece and 852.7 ohm as the drawn 4 segments (+3.3%); 372 um is 2561.9 ohm in one
    piece, +99 ohm as 12 segments (+3.9%). The drawn segments have those heads (they are
    joined by contacts and Metal1), so the extracted stage is right: IX 0.2438 / 0.1842 /
    0.1543 / 0.3098 mA (tt / ss_cold / ss_hot / ff_hot, stage_dc with a sense copy of the 4
    drawn segments) against 0.2517 / 0.1893 / 0.1587 / 0.3216 on the schematic (-2.7 to
    -3.7%); rho 0.6% lower; vcm_t_v 2.5 to 4.7 mV higher. stage_dc's one-piece RX copy hides
    the IX shift (ix_ma reads 0.2518 on the drawn leaf at tt). Fix: Rc, first drawn as 2
    segments (+18 ohm, 2.8%), is one straight segment. RX and Rref stay folded (a straight
    Rref is 372 um long); open: the schematic can carry their segments (xrx as 4 x 29.75u,
    xrref as 12 x 31u) so that it simulates what is drawn.

The kit's deck on vco_core (`run_drc.py --mp=1 --no_density`, maximal rule set): no
violation. With its density rules it reports the seven global minimum densities (Activ
35%, GatPoly 15%, Metal1 to Metal4 35%, TopMetal2 25%), one marker each over the whole cell:
fill is not drawn in the macro.

DC rows on the extracted leaves (signoff run, 2026-12-23; the schematic's figures from the
same decks in brackets), tt / ss_cold / ss_hot / ff_hot: pair_dc ib_ratio_lo (vcm 0.30 V)
12.402 / 12.435 / 12.258 / 12.367 (12.403 / 12.437 / 12.260 / 12.369), ib_ratio_hi
(0.45 V) 12.669 / 12.632 / 12.642 / 12.749 (12.671 / 12.634 / 12.644 / 12.750); stage_dc
vcm_t_v 0.4350 / 0.3248 / 0.3654 / 0.5524 V (0.4315 / 0.3223 / 0.3627 / 0.5477).

## The Verilog-A model (model/pilot_wake.va)

What it carries, in its own equations (the file's header): the envelope A of the tank,
C dA/dt = (I1 - G A)/2 (1), with I1 the fundamental of the pair's differential current by
quadrature over half a period (2); vcm on CTAIL against the tail, CT dvcm/dt = Ipair - IB
(3); vbias on CX driven by the start-up stage (4) through the RB-CB branches (5); f = 1/(2 pi
sqrt(L C(code, VTUNE))) (6); an EKV-style law for a pair device (7); the stage's pMOS through
RX against IX (8); first-order wake states for the tail current (with the overshoot its
block run shows) and for IX; the supply current asleep and awake. Continuous time only.

Where each parameter comes from, at every corner, in the model bench's own block runs
(benches/model.py; never from the start-up transient it is compared with):

| block run | deck | parameters |
|---|---|---|
| pair I-V, tail off, vcm 0.2 / 0.4 / 0.6 V and the drains 0.3 V lower | model_pair.sp | beta, vt0, gam, eta, nsub, theta (eq. 7) |
| pair's differential admittance at 2.4 GHz, off and at six on-currents | model_pair.sp | kg |
| tail current over vcm at 200 uA | model_pair.sp | vk, lam |
| vbias port at 1 and 100 MHz; vcm node at 10 MHz | model_pair.sp | cg, rbe; ct |
| stage current into vbias over vcm at eight vbias levels; vbias node at 10 MHz | model_stage.sp | gs, v0, vs, rtop, ix0, vxn, lx; cx |
| tank, bank, varactor, the pair held off, buffer: AC resonance and Rp, 16 codes x 5 VTUNE | model_tank.sp | c0, dc0..3, cva, vvm, svm; gw, g0, dg0..3, gv |
| the bias block into the pair's tail, and the stage, from WAKE (60 ns transient, no tank) | model_wake.sp | ib0, tb1, tb2, kov, to1, to2; tx1, tx2; rpu |
| the macro at DC, awake and asleep | model_supply.sp | ia, isl; gcm (vcm's level asleep) |

Figures from the model bench at each corner (`make table`, 2026-12-23 09:06 UTC, commit
047c859, the drawn core extracted; the clean-clone CI run of commit affbe28 gave the same
figures, digit for digit):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| start-up, transistors, ns | 9.672 | 14.246 | 16.508 | 10.564 |
| start-up, model, ns | 9.484 | 13.713 | 16.819 | 11.466 |
| model_startup error, % (limit +-20) | -1.94 | -3.75 | +1.88 | +8.54 |
| amplitude, transistors / model, V | 0.489 / 0.493 | 0.441 / 0.445 | 0.435 / 0.441 | 0.547 / 0.557 |
| frequency at code 1000, transistors / model, GHz | 2.348 / 2.337 | 2.278 / 2.260 | 2.269 / 2.260 | 2.435 / 2.427 |
| IB, mA (the bias block into the tail, vcm 0.45 V) | 2.547 | 2.470 | 2.476 | 2.630 |
| kg | 0.819 | 0.847 | 0.854 | 0.821 |
| pair's negative conductance at IB/2, mS | 9.11 | 9.65 | 8.70 | 8.81 |
| cx / cg / ct, pF | 2.12 / 6.99 / 9.67 | 2.32 / 7.62 / 10.39 | 2.32 / 7.62 / 10.74 | 1.94 / 6.36 / 8.56 |
| IX, mA | 0.249 | 0.186 | 0.157 | 0.316 |
| fit residuals: pair I-V rms %, stage rms uA, tank f max MHz | 3.2, 6.7, 2.2 | 2.8, 4.5, 2.6 | 1.8, 3.8, 2.7 | 3.0, 9.8, 1.5 |
| macro at DC awake, mA / asleep, uA | 6.907 / 0.065 | 6.243 / 0.002 | 5.998 / 0.159 | 7.557 / 3.296 |
| 1,000 wakes, 20 us per 1 ms: mean supply current, uA | 138.2 | 124.9 | 120.1 | 154.4 |

Each fit fails the run past a bound set over the worst residual above (meas/model_fit.py:
pair I-V rms 15%, tail 5%, wake rises rms 15%, stage rms 20 uA, tank frequency 10 MHz and
loss 5%, kg 0.5 to 1), as does a tank run with no single resonance in 1.9 to 3.1 GHz.
Every one of the 1,000 wakes reached 1 dB of its envelope within 40 ns (the bench fails
otherwise). The mean is, to 0.1%, the duty cycle times the awake current plus the rest
times the sleep current: the start-up transient adds nothing visible at 2%.

Limits of the model, seen in these runs:
- The model's envelope overshoots more after WAKE than the transistors' (peak 0.540 against
  0.520 V at tt, 0.719 against 0.646 V at ff_hot, the same runs), which is most of the
  +8.5% at ff_hot: the tail's overshoot is a fitted lag pair from a block run with vcm held,
  and the pair's law (eq. 7) is 9% high in gm at the pulses' currents (failure 33).
- The frequency is small-signal (the tank's AC resonance with the pair held off): 0.2 to
  0.8% under the oscillating transistors at codes 0, 8 and 15 (band and startup benches of
  the same corner). The varactor's curve is the small-signal C-V, sharper than the
  large-signal one (the effective capacitance at balance, the varactor seed's eq. (1), is
  an average over the swing): the table's step between VTUNE 0.5 and 0.75 VDD is ~90 MHz.
- The supply current is DC (the CML stages draw their tail currents switching or not); the
  oscillating macro's cycle average at tt is 8.361 mW / 1.2 V = 6.97 mA against the DC 6.91.

The fault that moves the model's figures (tests/faults/bank_msb_short.patch, bit 3 with 4
units where the design has 8): on a patched copy the band bench at ff_hot read code 15 at
2.363 GHz (row band_bottom, limit 2.27: caught), and the model bench at tt fitted a table
with code 8 at 2530 MHz (2337 in the committed table), code 15 at 2263 (2121) and code 7 at
2412 (2390), under code 8:
the MSB step is no longer the largest and the search's monotonic assumption is broken
(private runs of 2026-12-23 on commit 49db148 with the patch).

## The band-select logic (issue 7)

The architecture's later parts name Verilator for the band_cal bench; the fsm bench and the
reset test run on Icarus, as the cal bench's d_cosim does (one simulator for the RTL; the
Makefile's `lint` target runs Verilator's lint).

- The fsm bench takes its VCO's frequency per code from the model's table
  (model/freq_table.txt, VTUNE mid-scale): tt's table scaled across 2.44 GHz in steps of a
  tenth of a count, each corner's table unscaled, the table scaled over the counter's
  range (code 15 at 3.25 and 3.6 GHz: the saturating count must end the search on code
  15), and the DR-3 WAKE pulses. A table that is missing, short or does not parse is a
  failure.
- The reset test (logic/tb/band_cal_reset_tb.sv): four power-up orders with every register
  and input X, then 388 sleeps at edges and phases of clk_ref with clk_div running, stopped
  high or low, X or undriven; code and done never unknown after WAKE first falls, 1000 and 0
  asleep, and the release timing of the two-flop synchroniser (code first changes on the
  8th clk_ref edge after WAKE, done on the 23rd).
- Faults: ref_sync_one_flop (caught by the reset test's release timing: 353 failures;
  the fsm bench passes it, 22 cycles against its limit of 24), keep_98 (the fsm bench's
  guarantee: 701 failures), count_wraps (the fsm bench's runs over the counter's range: 16
  failures; private runs with the provisional table, 2026-12-23). A dropped stage of the
  div domain's synchroniser is caught by neither (pending: div_sync_fault).
- The flow (logic/flow/run.sh): the stock OpenROAD-flow-scripts flow on ihp-sg13g2, 160 um
  die, CORNERS slow fast, clk_div 1.333 ns and clk_ref 40 ns as asynchronous domains with the
  crossings bounded by max delays (band_cal.sdc), then each corner timed alone on the routed
  design with 5% derate. In the CI run of affbe28: setup slack 0.139 ns (clk_div, slow),
  hold slack 0.097 ns (clk_div, fast), no violation of any kind; 140 cells, 33 flops, 2,638
  um2 of cells; the flow took 55 s on 2 cores.

### The calibration bench and the newcomer's commands (issue 11)

37. **The cal bench's tank ran 25 MHz slow** (design review RV-7): at tt, code 1000, VTUNE
    mid-scale, 2.3231 GHz in its first gate against 2.3484 GHz in the startup bench. Cause:
    it alone ran at steps of at most 20 ps with reltol 1e-3 and without trtol 1, to save CI
    time; the documents carried an 8 to 11 MHz estimate of that error from a run at one
    setting. Fix: the other benches' step control (steps of at most 10 ps, reltol 1e-4,
    trtol 1); the time bought back by a shorter run (the 30 ns sleep at 135 ns, inside the
    first gate, so the restarted search is done at 1080 ns and the run ends at 1.21 us
    instead of 1.6 us) and by saving only the eight nodes the post script reads. The post
    script now also prints f_gate_mhz, the code-1000 frequency over the restarted search's
    first gate. At tt on the circuit of issue 7 (`signoff sim signoff/pilot_wake.toml cal
    --corner tt --samples 0`, 2026-12-23 15:34 UTC, 10.5 min on one core): f_gate 2347.98
    MHz against the startup bench's 2348.4, code 6 as before, freq_error -6.19 MHz (it read
    -31.3 at the old step: the 25 MHz were the simulator's).
38. **A newcomer's `make sim` failed at its plot** (a clean clone, an empty HOME, the EDA
    image with only the system's Python: numpy, no scipy, matplotlib or pytest): it ran the
    cal bench, printed its figures, then stopped with no matplotlib (exit 2), and it wrote
    over the committed doc/cal_tt.png. Cause: only `.ci/run` made a Python environment.
    Fix: the Makefile makes its own (`make venv`: build/venv from the system's Python, the
    packages of requirements.txt), which every target that runs Python depends on, and puts
    it first on PATH, so signoff's post scripts and command benches use it too; `make sim`
    writes build/cal_tt.png and says so; the datasheet's plots change only through `make
    plots`. `.ci/run` keeps its Debian part and calls `make test`.

The benches' own frequency error, from a step-refinement run of the startup deck at tt
(code 1000, VTUNE mid-scale; the deck signoff wrote for the circuit of issue 7, run by
ngspice alone for 250 ns at steps of at most 10, 5 and 2 ps, the frequency over the last
100 ns; 2026-12-23 15:55 UTC): 2348.39, 2349.57 and 2352.94 MHz (amplitude 0.4889, 0.4896,
0.4904 V). The 10 ps benches read 4.6 MHz (0.19%) under the 2 ps figure, the same for the
cal bench, which counts the same simulated tank that its frequency row measures.

### band_cal's power-on reset (issue 11)

Design review RV-9: band_cal's only reset was WAKE low. Flops power up at random, so with
WAKE high from power-up (a system that keeps the radar awake) done could come up high with
any code and stay until WAKE first fell.

- band_cal has an input `rst_n`, the system's power-on reset (asynchronous, active low). One
  AND gate, `arst_n = wake & rst_n`, clears both domains' reset synchronisers (ref and div);
  each domain still releases through its own two flops, so a release of rst_n with WAKE high
  runs the wake timeline (code first changes on the 8th clk_ref edge, done on the 23rd).
  With rst_n low, code = 1000 and done = 0, as asleep. Nothing else moved: timing, the
  search and the split counter are as they were.
- d_cosim: `din = {clk_div, clk_ref, wake, rst_n}`. The wrapper's 1 ps drop of wake at
  power-up (failure 18's fix) is gone: the cal bench holds rst_n low from t = 0 and releases
  it at 5 ns, before WAKE rises at 13.3 ns. Icarus sees that power-up value as a reset edge:
  on a scratch deck with WAKE held high from t = 0 (so that only rst_n could reset), code
  read 1000 at 2 ns and done rose at 920 ns, the 23rd clk_ref edge after the release; with
  rst_n high from t = 0 the outputs stayed at the bridge's 0 V for X and done never rose.
- The fsm bench holds rst_n low from 1 to 50 ns, then high; the reset test's four WAKE lanes
  hold it high, so that they still test WAKE's reset alone.
- The reset test's power-on lanes (four, fixed seeds, the search ending on codes 0110, 1011,
  0001 and 1110): every one of band_cal's 33 flip-flop bits set to a random 0 or 1 at t = 0
  (hierarchical assignments, never X) with WAKE high and rst_n X; rst_n falls 1 ps to 3 ns
  later, is held 1 to 10 ref cycles and released, then pulsed low 96 times in and after the
  search (1 ps to 8 ref cycles; every sixth pulse also drops WAKE, which rises before or
  after rst_n). clk_div runs at f(code)/4 of a VCO whose band puts 2.4125 GHz half-way
  between two codes, so that every trial is certain and the search has one code, computed
  by the bench. Checks: code 1000, done 0 and both synchronisers (rst_ref_n, rst_div_n)
  cleared 1 fs after each fall and at every clock and output change until the release;
  the release timing; done only on the 23rd edge, with the search's code, held while done.
- Fault `tests/faults/rstn_not_in_ref.patch` (row reset_bench): rst_n left out of the ref
  domain's synchroniser. The three older logic patches were made again on the new RTL (their
  context moved); ref_sync_one_flop keeps wake_r1 declared, unused, since the power-on
  lanes set every register by name and a patch that removed it would stop the test from
  compiling (a crash is no catch).
- Left out of the div domain, rst_n changes nothing at band_cal's outputs: with WAKE high
  clk_div runs, the gate pipeline empties in two div cycles and every gate's start clears
  the count. Only the synchroniser check catches that slip (33,711 failures, all 108
  searches right), so the planted fault is the ref domain's. The same check now catches a
  div synchroniser with a synchronous clear in place of its asynchronous one (974 failures,
  scratch copy); one with a single flop is still caught by nothing (pending:
  div_sync_fault).

Design failures met:

39. **The power-up reset went unchecked.** The power-on lane's first cut armed its held
   check on the fall of (WAKE high and rst_n high), which never falls at power-up: rst_n is
   X until it goes low, so that condition is false from t = 0. The planted fault was still
   caught, but only at the first pulse after release (137 ns). Fix: the check runs on every
   fall of rst_n or WAKE, out of X included; the fault is then caught 1 fs after the
   power-up fall, with the random code (for example 1111 with done high, seed 20270103).
40. **A lane's clock phase was not set.** The first cut gated clk_ref's toggles by a start
   time, which left every lane's edges on the same 20 ns grid. Fix: a delay before the
   clock's loop (first rising edge 20 ns after the start: 0.7, 13.1, 2.9 and 31.7 ns).

Runs (2026-12-23, in this worktree):

- `make -C logic check`: failures = 0, wake_to_done_cycles = 23 (920 ns), the sweep, the
  four corners' tables, the runs over the counter's range and 960 WAKE pulses as before.
- `make -C logic reset-check`: failures = 0; WAKE lanes: power_ups 4, sleeps 388,
  asleep_checks 15,521, searches 109 (as before); power-on lanes: por_power_ups 4,
  por_resets 388, por_held_checks 37,140, por_searches 108. `signoff sim
  signoff/pilot_wake.toml reset fsm -j 1 --out build/signoff/rstn_logic`: rows fsm_bench
  and reset_bench met, 0 failures each.
- Faults, each patch applied with `patch -p1` to a scratch copy of logic/ (`make reset`,
  `make tb`): rstn_not_in_ref 63,253 reset failures (4 of 108 searches right), fsm bench 0;
  ref_sync_one_flop 695, fsm 0; keep_98 79, fsm 703; count_wraps 0, fsm 16; no patch 0
  and 0.
- `make -C logic flow` (15:29 UTC): setup slack 0.158 ns (clk_div, slow), hold slack 0.104
  ns (clk_ref, fast; clk_div 0.104), violations 0; 139 cells, 33 flops, 2,618 um2 of cells;
  59 s on 2 cores. rst_n reaches the four synchroniser clears through one and2 in 0.36 ns
  at the slow corner: slack 0.715 ns to the SDC's 1.333 ns bound, the worst of that group.
- `signoff sim signoff/pilot_wake.toml cal --corner tt --samples 0 -j 1 --out
  build/signoff/rstn_cal` (15:31 to 15:37 UTC, 6 min on one core; the drawn core extracted,
  the other blocks from their schematics): wake_to_cal_ns 890.03, freq_error_mhz -31.317,
  cal_code 6, vdev_tank_max_v 1.4879, the rows cal_freq_error, wake_to_cal and
  device_voltage_cal met at tt. code read 1000 from 0.5 ns (rst_n and WAKE low) and done
  rose at 1120 ns: the same figures as the CI run of affbe28, which had the wrapper's 1 ps
  wake drop.

### The amplitude window in use (issue 11)

Design review RV-8: every device on the tank nodes under the sg13_lv cards' 1.6 V in every
state (wake, search, hop, steady), at every code and VTUNE end, at every corner, with the
amplitude >= 0.40 V at 1.08 V. A tank node peaks at VDD + A/2, so at 1.32 V the
differential amplitude, overshoot and ripple included, stays under 0.56 V.

**The open loop, measured first** (window bench, drawn core, the first cut's cells,
`signoff sim` of a private configuration, 2026-12-23): ff_hot, code 0, VTUNE = VDD: 0.750 V,
the envelope 15.5% over it at wake, a tank node at 1.741 V; ss_hot, code 15, VTUNE 0:
0.335 V (start-up 23.0 ns). A ratio of 2.24 against the window's 0.56 / 0.40 = 1.40, as the
review counted.

**The design.** Two parts, both outside the drawn core (vco_pair and startup unchanged):

- *A tail line keyed to the code* (cells/bias.sp, a code port on the bias block, which the
  architecture allows): ibt = 6.25 uA x (24.8 + code), 155 uA at code 0, 205 uA at 1000,
  249 uA at 15. C_diff ~ C0 + code C_LSB with C0 / C_LSB ~ 24.5 (frequency plan), and
  A ~ IB Rp ~ IB / C at a fixed coil, so the band's factor ~1.6 leaves the loop's range.
  A base of 6.2 units (62u/0.2u with its cascode) and four switched bits (2.5u to 20u, a
  pMOS switch at each source driven by the code's complement).
- *An amplitude limiter* (cells/amp_ctl.sp, a new leaf: `tank_p tank_n ibt wake vdd vss`)
  that sinks from the tail line when the swing passes a threshold: IB = 12.75 (ibt - sink).
  - Detector: a rectifying differential pair. M1, M2 (24u/0.13u) take each tank node
    through Cc 300 fF and sit at nb1; M3 (16u/0.13u) at nb2 = nb1 + dV; tail Rt 9 kohm.
    dV = 0.145 VDD from a 10 kohm rsil divider (R1 4 kohm, R2 1.44 kohm, R3 4.5 kohm,
    switched at the top by WAKE): a ratio of matched resistors times VDD, so rsil's corner
    and tempco cancel and the threshold scales with the supply in the window's sense.
  - In weak inversion the mean current of a device whose gate carries a on a DC level is
    I0(a / n UT) times its DC current, so the pair balances at
      a = dV + n UT ln( sqrt(2 pi a / n UT) W3 / (W1 + W2) ),
    a PTAT term that W3 / (W1 + W2) ~ 1/3 cancels; the gate sees k_c = Cc / (Cc + Cg) ~ 0.9
    of A/2, so A_th ~ 2 dV / k_c.
  - Output: M1 + M2's current (Pa/Pb) and M3's (folded through Pc/Pd/Nc/Nm) meet at o2 on
    Ci 0.4 pF + Cx 0.2 pF: o2 integrates their difference and drives Ms (16u/0.3u, Rss
    2 kohm) from ibt, so the loop settles where the currents are equal, whatever sink the
    corner and code need. A second copy meets at the diode Mq (o3): only the excess of
    M1 + M2 over M3 flows there and Msf sinks 6 times it, a proportional path that acts in
    ~1 ns while the envelope overshoots.
  - Wake: asleep o2 sits at VDD on Ci and Cx at vss; at WAKE Cx takes its share and o2
    starts at ~0.65 VDD, so the sink holds part of IB off (much at the fast corner, where
    Ms's threshold is low; little at the slow ones) and releases it as o2 integrates down
    while the swing is small: the envelope meets its final value from below. Rg 5 kohm is
    bypassed by a transmission gate for ~4 ns after WAKE (Rd 20 kohm, Cd 0.25 pF, two
    inverters), so the detector's gates reach nb1 with the divider (~2 ns).
  - Asleep no static path: the divider's switch open, o2 at VDD with Ms's drain (ibt) held
    at vss by vco_pair's clamp, every branch's gates or sources off.

**Sizing chain.** Window at 1.32 V: A < 0.56 V with the overshoot; at 1.08 V: A >= 0.40 V.
The threshold's ratio over the supply ends is 1.32 / 1.08 = 1.22; the limiter's level ran
1.25 to 1.26 from ss_hot to ff_hot (the MIM corner moves k_c, the detector's own spread),
which leaves ~11% for the wake's overshoot and the loop's error at the fast corner: the
overshoot budget is 10% at the fast corner (row wake_overshoot, printed, a stretch row:
the device-voltage row is what binds). dV 0.145 VDD puts the level at 0.40-0.42 V at 1.08 V
and 0.49-0.54 V at 1.32 V.

**Design failures** (window bench unless stated; private configurations under build/,
2026-12-23):

41. **The detector had no tail current.** The first cut took the tail from a 25 uA line of
    the bias block into a diode, but the diode's drain sat on an inner net, not on the port:
    no current, no sink (ff_hot, code 0: 0.93 V). Fix: the port wired; later the mirror was
    replaced (failure 45).
42. **The sink took 100 uA with no swing at ff_hot.** M3 pulled o2 only down to the pair's
    common source (~0.35 V), above the diode Mq's threshold at the fast corner (a block deck
    of amp_ctl with ideal tank sinusoids). Fix: M3's current folded (Pc/Pd/Nc/Nm) so that o2
    can fall to vss.
43. **A soft detector.** With o2 a diode (proportional only) the sink rose from 15 to 109 uA
    over 0.12 V of A at ff_hot: M1/M2 (8u then 32u at 50 uA) ran in moderate inversion at
    their peaks, and 115 uA of sink would have cost ~0.1 V of window. Fix: an integrator on
    o2 (the loop settles at the balance of the currents) and wider devices.
44. **The threshold carried the rectifier's PTAT term.** With W3 = W1 + W2 the block deck's
    threshold read 0.575 V at ff_hot, 0.539 at ff_cold, 0.505 at tt, 0.472 at ss_hot and
    0.437 V at ss_cold: 1.32 from ss_cold to ff_hot against the supply's 1.22. Fix: W3
    narrower (the formula above): 0.559 / 0.456 V, 1.226; W3 / (W1 + W2) = 0.19 then
    over-corrected (ss_hot under ss_cold by 3.7% in the whole circuit); 1/3 is taken.
45. **The detector was late at wake.** The tail mirrored from the bias block (~6 ns) and
    the gates biased through 10 kohm from a 40 kohm divider (~12 ns to reach nb1) missed
    the fast corner's start-up, which grows from 0.04 to 0.9 V in 3 ns: the peak reached
    0.92 V (1.77 V on a tank node) before the sink acted. Fix: the tail a resistor (ready
    with the divider), a 10 kohm divider, Rg bypassed for the first ~4 ns.
46. **The integrator squegged at ~80 MHz** (Ci 0.2 pF, Ms without degeneration, a 50 uA
    tail; ff_hot code 0: the envelope 0.41 to 0.70 V for good). Fix: Rss 2 kohm under Ms
    and Ci + Cx 0.67 pF: first-order settling.
47. **No limiter catches the fast corner's wake.** Even ready and strong, the loop acts
    through the tail line's ~4 pF, while at ff_hot the envelope grows ~1.3-fold per ns: the
    peak stayed at 0.89 to 0.91 V at code 0 (1.76 V). Fix: the soft start (o2 starts high,
    IB partly held) and the tail line keyed to the code, so that the open-loop amplitude
    at the fast corner is near the window: peak 0.537 V, final 0.49 V (ff_hot, code 0, VTUNE
    VDD). With o2 starting at VDD the start-up at ss_hot, code 15 took 42 ns; with Cx
    sharing its charge (o2 at ~0.6 VDD) 33 ns.
48. **The limiter's level spread 1.26 over the supply's 1.22**, with the MIM corner
    (k_c = Cc / (Cc + Cg), Cc in MIM, Cg in MOS): ss_hot 0.391 V against ff_hot 0.494 V
    at M1/M2 48u. Fix: M1/M2 24u (Cg ~35 fF against Cc 300 fF): 1.254; then dV raised to
    meet 0.40 V at ss_hot and a faster wake (Cx 0.2 pF, Msf 6x) to stay under 1.6 V at ff_hot.

**Runs** (2026-12-23, this issue's cells with the drawn core extracted, `build/reduced`):

- Rows of the window bench, `signoff sim signoff/pilot_wake.toml window -j 2 --out
  build/signoff/amp_window` (28 wakes of 160 ns):
  - window_device_voltage (ff_hot at 85 and -20 C, codes 0, 4, 8, 15, VTUNE 0 and VDD):
    1.5473 to 1.5844 V, worst at code 0, VTUNE = VDD, 85 C (the pair's drain to bulk); the
    same wake before this issue read 1.741 V. Worst per code, VTUNE = VDD, 85 C: 1.5844 /
    1.5806 / 1.5788 / 1.5791 V (codes 0 / 4 / 8 / 15); at -20 C: 1.5700 / 1.5723 /
    1.5753 / 1.5822 V.
  - window_amplitude (ss_cold, ss_hot, codes 0, 8, 15, VTUNE 0 and VDD): 0.4011 to
    0.4186 V, least at ss_hot, code 15, VTUNE 0 (open loop there before: 0.335 V).
  - wake_overshoot at ff_hot: 0.03 to 7.06% (budget 10%); the slow corners' wakes print
    up to 11.4% (ss_cold, code 0, VTUNE = VDD), under the window there (a tank node at
    1.30 V).
  - Final amplitude at ff_hot: 0.458 to 0.537 V; start-up in these wakes 14.6 to 17.2 ns
    at ff_hot, 27.3 to 37.8 ns at the slow corners (ss_hot, code 15, VTUNE 0 the longest).
- Startup bench, `signoff sim signoff/pilot_wake.toml startup --corner C --samples 0 -j 1
  --at temp=T --at vtune_frac=V` (code 1000, 410 ns):
  | corner | start-up ns | amplitude V | power mW | conduction deg | i1/IB | vdev V (whole run) |
  |---|---|---|---|---|---|---|
  | tt (27 C, mid) | 23.75 | 0.4607 | 8.53 | 161.3 | 1.607 | 1.4222 |
  | ss_cold (mid) | 30.65 | 0.4126 | 6.93 | 161.5 | 1.612 | 1.2773 |
  | ss_hot (mid) | 33.42 | 0.4042 | 6.64 | 173.4 | 1.551 | 1.2763 |
  | ff_hot (85 C, VTUNE VDD) | 15.25 | 0.5166 | 10.12 | 158.6 | 1.618 | 1.5789 |
  | ff_hot (85 C, mid) | 16.49 | 0.5087 | 10.24 | 161.4 | 1.606 | 1.5655 |
  | ff_hot (-20 C, VTUNE 0) | 16.51 | 0.5096 | 10.74 | 152.2 | 1.649 | 1.5641 |

  Power at tt 8.53 mW (before 8.36; the divider ~0.14 mW). Before this issue the startup
  bench read 9.7 to 16.5 ns, 0.435 to 0.571 V, and judged its device voltage over the last
  100 ns only.
  The ss_hot run swept the device-voltage row's four `at` points as well (1.2762 to
  1.2849 V; amplitude 0.4014 to 0.4122 V, start-up 29.9 to 33.8 ns).
- Hop bench, `signoff sim signoff/pilot_wake.toml hop --corner C --samples 0`: ss_hot
  settle 20.71 ns, ripple 1.22% (before: 21.4 ns, 1.20%); ff_hot 7.44 ns, 0.40%.
- Sleep bench at ff_hot: 3.88 uA (before 3.30 uA; the limiter's and the code switches'
  leakage), the reference's leak into the gate 0.038 uA.
- Cal bench at ff_hot (`make -C logic` first; `signoff sim signoff/pilot_wake.toml cal
  --corner ff_hot --samples 0`): device_voltage_cal 1.5771 V (before 1.6266 V), wake to
  calibrated 890.0 ns, code 0111, frequency error +7.9 MHz.
- Loop bench at tt (`signoff sim signoff/pilot_wake.toml loop --corner tt --samples 0`;
  the post script rerun with scipy, which the machine's python lacked): 63% in 9.75 ns, no
  overshoot, UGB 16.3 MHz, no second pole found (phase margin estimate 90 deg), as before
  (9.8 ns with the extracted core).
- Bias block at code 1000 (`signoff sim signoff/pilot_wake.toml blk_bias --corner C`):
  ibt 195.7 (ss_cold), 196.2 (ss_hot), 202.3 (tt), 208.9 uA (ff_hot) against the row's
  205 uA +-5% (194.75 to 215.25): met, 0.9 uA to spare at ss_cold (the switched bits'
  sources sit a switch's drop under VDD); the ten-seed row was not rerun.

**Left open.** The margins are thin at both ends of the window: 1.1 mV of amplitude at
ss_hot (code 15, VTUNE 0) and 16 mV of device voltage at ff_hot (code 0, VTUNE = VDD); the
limiter's own mismatch (M1/M2 against M3 at L 0.13 um, the mirrors) is not yet run
(amplitude_mismatch, ten seeds at ss_cold), and it sets the amplitude at the slow corners
now. The soft start costs start-up: 23.8 ns at tt and 33-38 ns at the slow corners against
9.7-16.5 ns before (the 40 ns row holds; the 20 ns stretch row is now missed). The
Verilog-A model carries neither the limiter nor the code-keyed tail line, and the model
bench was not rerun. Only the schematic of amp_ctl exists (no layout).

### The varactor for the chirp (issue 11)

Design review RV-6: with the gates on the tank (DC at VDD) and the channel on VTUNE, the
C-V step sat at VTUNE ~ VDD - VT, so after calibration the PLL could pull down ~10 MHz.

**Topology** (cells/varactor.sp, ports `tank_p tank_n vtune wake vdd vss`): per side the
tank drives a pMOS gate through CC (3.2 pF MIM); rg (2.0 kohm rsil) biases the gate from
VTUNE (no DC current, so the gates sit at VTUNE asleep and awake); source, drain and n-well
of both pMOS (800 um / 0.3 um each, 4 um fingers) sit on a bias line vb = VDD/2 + VSG(mid)
from a pMOS follower (400 um / 0.3 um, its n-well on vb) on a wake-gated VDD/2 divider
(2 x 12 kohm), fed by 1.2 kohm from VDD, 2 pF on vb. VSG = vb - VTUNE crosses the C-V
step's middle at VTUNE = VDD/2; the gain is positive. pilot_wake.sp and model_tank.sp
pass wake and vdd to it. The bank's fixed MIM (xfa, xfb) went from 2.03 to 1.06 pF a side.

**Sizing chain.**
1. Which device. pMOS with bulk on source/drain has no body effect: the middle of its C-V
   step (small-signal AC at 2.4 GHz) is at VSG 0.391 V (tt), 0.459 (ss_cold), 0.404
   (ss_hot), 0.310 (ff_hot), 0.366 (ff_cold), so vb is at most 1.00 V at ss_cold's 1.08 V.
   The nMOS with its channel on VTUNE needs its gates at VDD/2 + VGS with body effect,
   1.04 V at ss_cold: no headroom for a generator. L 0.3 um: 2.7x from depleted to
   inverted (L 0.5: 3.4x) and a hand-estimated channel Q ~25 at 2.4 GHz (L 0.5: ~9); the
   kit's quasi-static model has no channel loss, so that Q is not simulated.
2. Swing. The plan's window (mid-scale 2.39-2.475 GHz) needs C_diff +131 fF down and
   -164 fF up from mid-scale. An estimate from the small-signal C-V averaged over the
   gate's swing (the seed's effective capacitance, sin^2-weighted) gave ~160 fF down and
   ~200 fF up for 800 um with CC 3.2 pF at every corner.
3. CC and rg. The tank sees rg through CC as rg (1 + Cv/CC)^2; at a fixed loss the gates'
   time constant rg (CC + Cv) falls as CC^2/(CC + Cv), so CC is ~1.6 Cv(mid) rather than
   much larger: 2.0 kohm is ~10 kohm diff against the tank's ~300 ohm (~3% of the
   amplitude), 10 ns (tt) to 14 ns (ss_hot) from VTUNE to the gates (a pole at 11-16 MHz
   in the PLL's path).
4. The follower's current density sets vb - VDD/2 against the C-V middle: -18 mV
   (ss_cold), -30 (ss_hot), +1 (tt), +15 (ff_hot), +29 mV (ff_cold) at 400 um (the tune
   bench's vb_v; a DC run of the generator alone agreed within 3 mV). Its current comes through xrs from the VDD/2 - VSG headroom,
   ~80 uA at ss to ~320 uA at ff; the divider 50 uA.

**Design failures met.**
49. *vb drooped 0.17 V when the gates fell* (first cut: 100 um follower on 4.2 kohm). The
   follower only sinks; a fast fall of the gates pulls vb down through Cv and only xrs
   pulls it back (4.2 kohm x ~6 pF = 25 ns). It also left vb 17 mV from its level 60 ns
   after WAKE (the follower's weak-inversion tail). Fix: 1.2 kohm and a 400 um follower
   (3x the current), and the tune bench reads the frequency against the varactor's own VSG
   (vb measured with the gates), so the bench does not depend on vb being stiff during a
   sweep; in the PLL VTUNE moves at ~1 V per 100 us, four decades slower.
50. *The tune bench's sweep missed 0.9 VDD at ss_hot.* With the gates following VTUNE at
   ~14 ns (rsil slow and hot), a 15 ns hold at VTUNE = VDD left them at 0.887 VDD. Fix:
   the sweep rises from a hold at VTUNE = 0 (the gates start below 0.1 VDD) to a hold at
   VDD, and the script judges the rising passage; a sweep that does not span 0.1 to
   0.9 VDD fails the run.
51. *The post script's amplitude window did not line up with the truncated sweep* (an index
   error at three runs); fixed by carrying the readings' instants with them.

**The tune bench** (benches/tune.sp, benches/post_tune.py; rows reach_down and reach_up in
signoff/pilot_wake.toml at `code = 0..15`, every corner; since issue 14 per corner at the
codes that can lie in the window, "The sign-off's cost" below). 165 ns: WAKE at 10 ns at
mid-scale; hold 1 (40-50 ns); VDD steps down 30 mV at 50 ns (a defaulted step in
benches/harness.sp: dvdd, tvdd, tvdd2; no other bench sets them); hold 2 (70-80 ns); VTUNE
to 0 at 80 ns, then 0 to VDD over 112-142 ns. The frequency (zero-crossing fit over four
periods) is read against VTUNE's static equivalent x = vb(hold 1) - (vb - g); the rising
and the falling sweep gave the same curve within 1 MHz at tt (code 6: 2368.1 / 2462.9 /
2583.3 against 2368.2 / 2462.1 / 2583.4 MHz), and the sweep's f(0.5) reads 0.9 to 2.4 MHz
above hold 1's (sweep_err_mhz, the amplitude not following the sweep at once). Pushing:
(f2 - f1 - kv_mid (g2 - g1)) / dVDD, the gates' residual kick taken out with the sweep's
own gain. On a scratch configuration (build/, 2026-12-23) signoff failed a row whose
figure a run did not print, with the bench's may_fail or without it; so each run prints
in_window (0/1) and the shortfall, max(0, f_lo - 2400) and max(0, 2483.5 - f_hi) MHz, at
an in-window code and 0 at any other code, which the plan asks nothing of; the rows hold
it at max 0. CPU time per run: 76 to 100 s of one core (165 ns simulated; the brief's aim
was ~100 ns).

**Runs.** `signoff sim signoff/pilot_wake.toml tune --corner C --samples 0 --at code=K
--out build/signoff/var3_C_K` (ff_cold: `--corner ff_hot --at temp=-20 --at code=K`),
2026-12-23 15:45-16:25 UTC, on the working tree of this branch (the drawn core from
build/reduced, the rest schematic). The codes in the window, two at each corner (the
neighbours read outside it: tt 5 ~2.50 and 8 ~2.37 GHz, ss_cold 7 2.374, ss_hot 7 2.376,
ff_hot 7 ~2.49 and 10 ~2.37, ff_cold 7 2.490 GHz):

| corner | code | f at 0.1 / 0.5 / 0.9 VDD (GHz) | margin down / up (MHz) | gain max / min (MHz/V) | pushing (MHz/V) | amplitude hold / sweep (V) |
|---|---|---|---|---|---|---|
| tt | 6 | 2.3680 / 2.4631 / 2.5833 | 31.9 / 99.8 | 608 / -19.6 | -414 | 0.511 / 0.475-0.549 |
| tt | 7 | 2.3378 / 2.4293 / 2.5447 | 62.2 / 61.2 | 592 / -19.3 | -406 | 0.496 / 0.462-0.532 |
| ss_cold | 5 | 2.3434 / 2.4589 / 2.5718 | 56.6 / 88.3 | 694 / -3.9 | -468 | 0.484 / 0.446-0.518 |
| ss_cold | 6 | 2.3000 / 2.4093 / 2.5156 | 100.0 / 32.1 | 663 / -2.5 | -455 | 0.466 / 0.430-0.497 |
| ss_hot | 5 | 2.3479 / 2.4618 / 2.5653 | 52.1 / 81.8 | 601 / -19.7 | -413 | 0.498 / 0.457-0.534 |
| ss_hot | 6 | 2.3037 / 2.4119 / 2.5092 | 96.3 / 25.7 | 577 / -19.6 | -407 | 0.476 / 0.437-0.510 |
| ff_hot | 8 | 2.3668 / 2.4435 / 2.5592 | 33.2 / 75.7 | 540 / -25.6 | -344 | 0.526 / 0.494-0.566 |
| ff_hot | 9 | 2.3403 / 2.4141 / 2.5259 | 59.7 / 42.4 | 528 / -27.0 | -333 | 0.513 / 0.482-0.551 |
| ff_cold | 8 | 2.3653 / 2.4364 / 2.5670 | 34.7 / 83.5 | 622 / -10.4 | -374 | 0.506 / 0.475-0.539 |
| ff_cold | 9 | 2.3389 / 2.4075 / 2.5337 | 61.1 / 50.2 | 610 / -10.9 | -368 | 0.495 / 0.465-0.527 |

Every in-window code reaches the band with >= 25.7 MHz up and >= 31.9 MHz down. The
amplitudes are today's (no amplitude control: 0.43-0.57 V over these runs); the curve
should be rerun on the merged circuit. The gain per 0.1 VDD at tt, code 6, from 0.1 VDD:
24 56 171 539 611 349 63 -20 MHz/V: a step, not a line. The small negative gain at
0.8-0.9 VDD is the pMOS's accumulation starting at VSG below ~-0.3 V.

Other rows with this cell (same date, `signoff sim ... --at temp=T --at vtune_frac=V`, one
run each): startup at tt 10.4 ns, 0.480 V, 8.64 mW (8.36 before: the bias line's
~0.27 mW), code 1000 at 2.375 GHz (2.348 before); ss_hot 16.9 ns, 0.439 V; ff_hot VTUNE 0 /
VDD: 10.4 / 10.4 ns, device voltage 1.552 / 1.585 V (the pair's; the varactor's |VGS|
1.109 / 0.526 V, the bank's 1.522 / 1.550 V), conduction 154 (tt) to 170 deg (ff_hot,
VTUNE 0). Band: code 0 2.759 / 2.718 / 2.723 / 2.816 GHz, code 15 2.150 / 2.088 / 2.088 /
2.224 GHz (tt / ss_cold / ss_hot / ff_hot). Sleep at ff_hot 3.51 uA (3.30 before). The
model bench at tt (`signoff sim ... model --corner tt --samples 0`, numpy and scipy in a
build/ci venv as .ci/run makes it): model start-up -8.8% against the transistors, the
tank's tanh fit within 6.6 MHz of the AC resonances (its bound 10 MHz).

**Open.**
- The gain's spread: the curve is a step (540-690 MHz/V at its middle, ~0 at the ends),
  so no max/min ratio is printed, and the pushing (-330 to -470 MHz/V) is about half the
  peak gain, since vb follows VDD/2 with VTUNE held. The direction: split the varactor
  into slices biased at vb levels a few hundred mV apart (a tapped divider and a follower
  each), which spreads the step over 0.1-0.9 VDD and lowers the peak gain and the pushing.
- The wake: vb settles in ~10 ns (tt, ff_hot) to ~15 ns (ss_hot); its fall kicks the gates
  by up to 0.11 V through Cv, which rg restores with 10-14 ns, so the frequency is within
  ~1 MHz only 40-50 ns after WAKE (the start-up itself is not slowed: 10.4 ns at tt).
  The cal bench was not rerun; the first gate opens 40-120 ns after WAKE.
- The bias line's noise (divider, follower, rg) goes to the frequency at the gain; the
  phase-noise issue should count it.
- The model's table (model/freq_table.txt, generated by `make table`) still holds the old
  varactor; the cal, hop, loop, divider and mismatch rows and the model bench at the other
  corners were not rerun with this cell.

### The model of the amplitude control (issue 11)

model/pilot_wake.va now carries the ibt line keyed by the code and the amplitude control
(cells/amp_ctl.sp), in its own equations (the file's header):

- (9) the line, ibt = ibase + b0 wi0 + b1 wi1 + b2 wi2 + b3 wi3;
- (10) the detector's net current into the integrator o2, the mirrors' excess of the
  rectifying pair over the replica: i_d = wd (ic + it tanh((A - ath)/aw) - go2 (o2 - oref)),
  i_int = pos(i_d) tanh((VDD - o2)/von) - pos(-i_d) tanh(o2/von), pos(x) = (x + sqrt(x^2 +
  e^2))/2;
- (11) o2 on ci and ox on cxo: asleep o2 at VDD and ox at vss; at WAKE the switch (gate on
  WAKE, forward less reverse, isw = kx/2 (F(WAKE - ox - vtx)^2 - F(WAKE - o2 - vtx)^2))
  shares o2's charge with ox;
- (12) the sinks from the line: ims = gms vms ln(1 + exp((o2 - vms0)/vms)) (the integrating
  path) and ipf = kf pos_ef(i_d(oref) - wd dpf) (the proportional path);
- (13) what they leave, with the line's floor ifl: x = ibt - ims - ipf, ibt_net = (x +
  sqrt(x^2 + 4 ifl^2))/2, IB = mt ibt_net tanh(vcm/vk) (1 + lam (vcm - 0.4)); IB's change
  from the DC supply run's (code 1000, no sink) is added to the supply current;
- (14) the detector's wake state, a smooth step on the time awake: wd = (s(tw) - s(0))/(1 -
  s(0)), s(t) = (1 + tanh((t - tdd)/tdr))/2, tw a state that counts from WAKE and resets
  asleep.

The parameter ib0 is gone (IB = mt x the line). Every new parameter comes from one new block
deck, benches/model_amp.sp (the bias block into the real vco_pair tail, the pair held off,
vcm at 0.45 V, vbias at 0 V, amp_ctl on the line, the tank nodes driven at VDD +- (A/2)
sin(2 pi 2.44 GHz t) from WAKE): A at 0 to 0.8 V with o2 held at 0.45 V, 40 ns each, the
means over the last 10 ns (ic, it, ath, aw from i_int; kf, dpf, ef from IB); a DC sweep of o2
with no swing (go2, von from i_int; gms, vms0, vms, ifl from IB); DC per code 0, 1, 2, 4, 8,
15 with the sink off (ibase, wi0..3; mt); o2 at 1 MHz asleep and awake (ci, and cxo the
difference); a wake with no swing and o2 free (kx, vtx from cxo dox/dt; tdd, tdr from the
integrator's current over eq. (10)'s at A = 0). oref (the deck's hold level) and gsl (the
clamps asleep, 0.1 mS: it only sets the levels asleep) are not fitted. model_tank now has the
detector on the tank (Cc, Rg, its gates). Each fit fails the run past its bound
(meas/model_fit.py); tests/test_model_fit.py recovers known parameters from synthetic block
outputs and fails a line that is not base plus weights, a scattered detector current, an
inverted o2 capacitance and a step that never rises.

Design failures met:

52. **The old model missed by -56% at tt.** With the amplitude control and the keyed line in
    the circuit, the transistors' start-up at tt went from 9.7 to 22.6 ns (o2 starts near
    0.6 VDD after WAKE and its sink holds IB low until o2 integrates down; amplitude 0.444
    V): the old model, with IB at its full level from WAKE, read 9.9 ns (`signoff sim
    signoff/pilot_wake.toml model --corner tt --samples 0 -j 1 --out
    build/signoff/model_base_tt`, 2026-12-23 16:57 UTC, on the snapshot 3bd0f27). Fix: eq.
    (9) to (14) above.
53. **The detector's wake state as two lags failed its fit at ss_hot** (rms 26% over the
    bound 20%; 16% at tt): the detector's current stays at zero for ~5 ns after WAKE at
    ss_hot (3 ns at tt), then rises in well under a nanosecond, a dead time that two
    first-order lags can only smear. (Its first 0.6 ns, the clamps' and the switch's own
    charge at the edge, is also left out of the fit.) Fix: eq. (14), a smooth step on a state
    that counts the time awake (continuous time: no absdelay or timer): rms 5.5% (tt) and
    10.6% (ss_hot). With the two lags tt had read +0.36% (the same transistor run), with the
    step +3.24%.
54. **The detector's o2 fit failed at ff_hot** (worst 4.24 uA over the bound 4 uA): at o2 = 0
    the replica's mirror (Nm) has no drain voltage and the rectifying pair's few uA through
    Pb hold o2 ~20 mV up, where eq. (10) puts it at vss; everywhere else the fit is within
    1.3 uA. Fix: the fit leaves out o2 within 30 mV of vss (the sink Ms is off at both
    levels; the model's o2 rests at vss instead of ~20 mV).
55. **IB against o2 failed its fit at ff_hot** (worst 7.65% over the bound 6%): the first
    cut's line floor, ibt_net = (x + sqrt(x^2 + 4 ifl^2))/2 with x = ibt less the sinks, has
    one parameter for both the knee and the floor; at ff_hot the sinks leave the tail ~40 uA
    of the 210 uA line (IB 0.53 mA with o2 at VDD), and a floor that wide lifted IB with no
    sink by 8%. Fix: the sinks take at most ibt - ifl through a smooth minimum over ek
    (eq. 13): worst 0.5 to 0.7% at the four corners. The proportional fit then read 11.6% at
    ff_hot from its A = 0.8 V point alone (IB 0.26 mA against 0.57 mA: the undegenerated fast
    sink pulls the line lower than the integrating one, whose floor eq. (13) carries); points
    where the sinks leave under a quarter of IB are left out of that fit (A 0.8 V at tt and
    ff_hot, far above the amplitudes the control holds).
56. **The tank fit failed at ff_hot with the centred varactor** (worst 11.84 MHz over the
    bound 10 MHz; 7.2 at tt, 9.6 at ss_hot, where the first cut of the varactor had read at
    most 2.7). Cause: the centred varactor's C-V at the five VTUNE points is flat from 0 to
    0.25 VDD, steps mostly between 0.5 and 0.75 VDD and rises again at VDD (accumulation;
    code 0 at ff_hot: 1780.5, 1769.8, 1658.7, 1438.3, 1458.9 fF): one tanh leaves an even
    residual, high at both ends. Fix: C has a term cvq (vtune/VDD - 1/2)^2 (eq. 6): worst
    3.8 (ff_hot), 1.9 (ss_hot), 1.6 MHz (tt) on the same block runs.

Runs of the model bench, one corner each on one core (`signoff sim signoff/pilot_wake.toml
model --corner C --samples 0 -j 1 --out build/signoff/model_C`, 2026-12-23; the drawn core
from build/reduced, the other blocks from their schematics). tt and ff_hot ran on commit
2f95c27 (17:53 to 18:02 UTC, the equations as above); ss_hot (17:02 to 17:08) and ss_cold
(17:09 to 17:16) ran on 6d881d9, before fixes 41 to 43 (the first cut's line floor, the o2 fit
down to vss, the varactor as one tanh): not rerun on the final equations.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| start-up, transistors, ns | 22.622 | 27.989 | 30.738 | 16.306 |
| start-up, model, ns | 23.582 | 26.882 | 30.303 | 17.970 |
| startup_error, % (limit +-20) | +4.24 | -3.95 | -1.41 | +10.21 |
| amplitude, transistors / model, V | 0.4439 / 0.4467 | 0.4023 / 0.4051 | 0.3879 / 0.3945 | 0.4863 / 0.4946 |
| 1,000 wakes, 20 us per 1 ms: mean supply current, uA | 144.47 | 127.85 | 121.64 | 164.25 |
| wakes within 1 dB at 40 ns | 1000 | 1000 | 1000 | 1000 |
| f at code 1000, VTUNE mid-scale (model), GHz | 2.3346 | 2.2846 | 2.2930 | 2.4042 |
| ibt: base / LSB / MSB, uA | 156.4 / 5.79 / 45.75 | 152.4 / 5.35 / 42.93 | 152.8 / 5.24 / 42.97 | 160.6 / 6.17 / 48.16 |
| mt (IB / tail input) | 12.646 | 12.603 | 12.646 | 12.740 |
| detector: ath / aw, V; it, uA | 0.515 / 0.301; 38.0 | 0.482 / 0.253; 24.7 | 0.479 / 0.312; 23.6 | 0.553 / 0.341; 50.0 |
| o2: ci / cxo, pF; level where it meets ox, V | 0.461 / 0.252; 0.655 | 0.494 / 0.284; 0.517 | 0.498 / 0.280; 0.557 | 0.431 / 0.216; 0.785 |
| detector's dead time after WAKE tdd / width tdr, ns | 3.16 / 0.63 | 5.66 / 0.44 | 5.09 / 0.63 | 1.57 / 0.88 |
| sink gms, uS / vms0, V; kf | 327 / 0.320; 3.67 | 342 / 0.402; 4.11 | 261 / 0.316; 4.09 | 322 / 0.236; 4.10 |
| tank fit worst, MHz (bound 10) | 1.64 | 6.12 | 9.62 | 3.84 |
| fit residuals: detector uA, over o2 uA, IB over o2 %, over A %, switch rms %, rise rms % | 0.63, 1.66, 0.60, 1.23, 0.42, 5.5 | 1.08, 1.79, 0.73, 1.34, 0.59, 10.2 | 0.39, 1.87, 3.92, 1.28, 0.57, 10.6 | 0.89, 1.25, 0.61, 1.91, 0.37, 6.1 |

The transistors' start-up is now 16 to 31 ns (9.7 to 16.5 before the amplitude control):
after WAKE o2 sits near 0.52 to 0.78 V, its sink takes most of the line, and IB comes up
only as o2 integrates down past the sink's threshold (the detector first waits 1.6 to 5.7 ns
for its own bias). The transistors' amplitude at ss_hot, 0.388 V, is under the 0.40 V row at
code 1000 with VTUNE mid-scale (the amplitude control's design, not the model's). The
model's frequency is that of the tank with the detector on it (15 MHz lower at tt than
without). `make table` was not run: model/freq_table.txt is still the table of the circuit
before issue 11.

### The merged tank (issue 11)

The varactor and the amplitude control were each sized against the other's first-cut
circuit; merged, one row broke.

57. **The slow corners at code 15, VTUNE 0 fell under 0.40 V** (window bench on the merged
    circuit, `signoff sim signoff/pilot_wake.toml window --corner ss_hot --samples 0 -j 1
    --at code=15 --at vtune_frac=0 --at temp=85`, 2026-12-23 17:50 UTC): 0.374 V at
    ss_hot and 0.384 V at ss_cold. Cause: the centred varactor at VTUNE 0 adds its full
    capacitance (the tank at 2.01 GHz, where Rp is smallest) and its gate resistors take
    ~3% of Rp, while the tail line stepped 6.25 uA a code, in proportion to the capacitance
    alone. Fix: 8 uA a code (155 uA at code 0, 219 at 1000, 275 at 15: cells/bias.sp),
    which leans to the low codes' smaller Rp, and the limiter's threshold from 0.145 to
    0.149 VDD (R2 1.48 kohm), since at 1.08 V the limiter, not the tail, sets the slow
    corners' amplitude. The same runs after the fix (18:03 UTC): ss_hot 0.408 V, ss_cold
    0.420 V at code 15, VTUNE 0; ss_cold code 0, VTUNE VDD 0.422 V; ff_hot code 0, VTUNE
    VDD 1.578 V (85 C) and 1.561 V (-20 C) over the whole run, overshoot 4.3%; ff_hot code
    15, VTUNE 0 1.564 V; the startup bench at ss_hot (code 1000) 0.417 V, start-up 31.3 ns.
58. **The cal bench's post script failed at every corner** in the clean-clone CI run of
    fc51448 (2026-12-23 18:10 UTC): "the raw file lacks v(xdut.xamp.nb1)". Cause: the
    cal bench's device voltage was widened to every tank device (benches/tank_devices.py)
    without a run, and its save list missed the detector bypass's drain, which the window
    and startup benches save. Fix: the node saved; a check that every node of the device
    list is saved, run by hand, found none missing; one cal run at ff_hot on the mended deck
    is named in `signoff/pending`. That run's cal figures below were read again from its raw
    files by the same post script with the two pairs that need nb1 left out (a scratch
    script, not kept).

The cal bench's code-1000 frequency in its first gate against the startup bench's (review
RV-7; the CI run of fc51448, f_gate_mhz against freq_ghz, code 1000, VTUNE mid-scale):

| corner | cal bench, first gate | startup bench | difference |
|---|---|---|---|
| tt | 2363.51 MHz | 2363.8 MHz | -0.3 MHz |
| ss_cold | 2307.44 | 2307.6 | -0.2 |
| ss_hot | 2309.00 | 2309.3 | -0.3 |
| ff_hot | 2431.27 | 2431.7 | -0.4 |

The same step control, so the same frequency within 2 MHz at every corner; both read the
tank ~4.6 MHz (0.19%) under a 2 ps step (the step-refinement run above). Calibration in that
run: code 6 at tt (+7.84 MHz), 5 at ss_cold (+1.87) and ss_hot (+4.98), 8 at ff_hot (-8.73);
wake to calibrated 915.0 ns at every corner (the sleep now at 135 to 165 ns).
59. **The bank's planted fault applied only with fuzz** (tests/faults/bank_msb_short.patch):
    the varactor's redesign moved the bank's fixed MIM lines in the patch's context, so
    `git apply --check` refused it and `patch` placed it at an offset of 6 lines with fuzz 2
    (the clean-clone CI run of fc51448, whose fault run planted it so). Fix: the patch made
    again against the present bank, the same change (bit 3 with 4 units where the design
    has 8); it applies exactly.

### The sign-off's cost (issue 14)

Design review RV-14: `make test` within 45 minutes on 8 cores (~300 core-minutes, the
longest single run under 15 minutes), bought by cutting runs whose outcome a cheaper run
decides, never by a coarser step. In the clean-clone CI run of fc51448 the cal bench took
235 core-minutes (14 runs), the tune bench 92 (64 runs), the window bench 72, the hop bench
31, and the bank's planted fault 16 (the band bench's 300 ns transient at four corners).
Three cuts, each on a bench whose step control (at most 10 ps, reltol 1e-4, trtol 1) is
unchanged:

| cut | before | after | saved |
|---|---|---|---|
| tune: only the codes that can lie in the window | 64 runs, 92 core-min | 19 runs, ~27 core-min (1.44 min a run as in CI; 1.61 measured here) | ~65 core-min |
| the bank's fault on the bank's own AC bench | band bench, 4 runs of 300 ns, 16 core-min | bank_ac, 4 runs of 0.3 s | ~16 core-min |
| cal: the sleep as early as the logic allows, the least frequency window | 14 runs of 1.21 us, 235 core-min | 14 runs of 1.161 us, ~221 core-min (14.30 against 13.43 min at tt, same load) | ~9-14 core-min |

The new row bank_dnl adds 4 runs of 0.3 s. About 90 core-minutes in all; the other
benches (window, hop) are not touched here.

**Tune: why nothing is lost.** The chirp plan asks its reach only of a code the search can
end on, a code whose mid-scale frequency lies in 2.390-2.475 GHz; post_tune.py prints a
shortfall of 0 at any other code, so 45 of the 64 runs judged nothing. f_mid falls with the
code, so the codes in the window are one run of neighbours. At each corner the rows now run
those codes and the code on either side (rows in signoff/pilot_wake.toml, per corner with
their reasons): reach_down_X and reach_up_X (shortfall 0, as before) at every code that is
or may come into the window; window_ends_X (in_window at most 0) at the code on either side,
so a range that drifts by a code fails instead of leaving a code unjudged; window_anchor_X
(in_window at least 1) at the code deepest inside the window, so a drift of more than a code
(which the ends alone would not see: the bank's planted fault moves codes 8-15 up by four)
fails too. Together, with f_mid monotonic in the code, the codes in the window at each
corner are exactly among the judged ones, or a row fails. Where an end code lay within
10 MHz above the window (a shift a bank change can make: more off-state capacitance lowers
every code; the make-before-break driver is such a change), it is judged too and the end
moves out a code: code 4 at ss_cold (7.1 MHz) and ss_hot (10.0), code 7 at ff_hot (9.5).
Below the window the end codes lie 22 to 27 MHz out. A code that leaves the window at its
low edge (ss_cold 6 at +6.8 MHz, ss_hot 6 at +8.9) is still judged and prints 0 once out.
The mismatch seeds: the README and the datasheet give the ten seeds' errors at tt, -23.7
(seed 5) to +10.5 MHz (seed 10), not their codes; at tt code 7 reads -22.7 and code 6 +9.4
MHz against 2440 (f_mid below), code 5 +55.5 and code 8 -74.9, so every seed ended on code 6
or 7, the tt range. ff_hot at -20 C is not run by these rows, as it was not by the 64 runs.

Runs (`signoff sim signoff/pilot_wake.toml tune --corner C --samples 0 -j 1 --at code=K
--out build/signoff/cost_tune_C_K`, 2026-12-24 00:49-01:07 UTC, on b270921's circuit,
drawn core from build/reduced; two at a time beside other work; f in GHz at VTUNE 0.1 /
0.5 / 0.9 VDD; margin: f_mid to the window's nearer edge, negative outside; every run
printed down_short_mhz and up_short_mhz 0):

| corner | code | UTC | f_lo / f_mid / f_hi | in_window | margin, MHz | CPU, min |
|---|---|---|---|---|---|---|
| tt | 5 | 00:55 | 2.3972 / 2.4955 / 2.6206 | 0 | -20.5 | 1.80 |
| tt | 6 | 00:49 | 2.3561 / 2.4494 / 2.5670 | 1 | +25.6 | 1.68 |
| tt | 7 | 00:49 | 2.3274 / 2.4173 / 2.5297 | 1 | +27.3 | 1.68 |
| tt | 8 | 00:55 | 2.2803 / 2.3651 / 2.4699 | 0 | -24.9 | 1.73 |
| ss_cold | 3 | 01:02 | 2.4151 / 2.5441 / 2.6676 | 0 | -69.1 | 1.51 |
| ss_cold | 4 | 00:57 | 2.3624 / 2.4821 / 2.5966 | 0 | -7.1 | 1.62 |
| ss_cold | 5 | 00:50 | 2.3295 / 2.4445 / 2.5535 | 1 | +30.5 | 1.45 |
| ss_cold | 6 | 00:50 | 2.2883 / 2.3968 / 2.4991 | 1 | +6.8 | 1.44 |
| ss_cold | 7 | 00:57 | 2.2582 / 2.3627 / 2.4606 | 0 | -27.3 | 1.63 |
| ss_hot | 3 | 01:02 | 2.4212 / 2.5470 / 2.6619 | 0 | -72.0 | 1.55 |
| ss_hot | 4 | 00:59 | 2.3671 / 2.4850 / 2.5908 | 0 | -10.0 | 1.47 |
| ss_hot | 5 | 00:52 | 2.3340 / 2.4468 / 2.5474 | 1 | +28.2 | 1.55 |
| ss_hot | 6 | 00:52 | 2.2917 / 2.3989 / 2.4929 | 1 | +8.9 | 1.60 |
| ss_hot | 7 | 00:59 | 2.2615 / 2.3648 / 2.4542 | 0 | -25.2 | 1.40 |
| ff_hot | 6 | 01:05 | 2.4319 / 2.5150 / 2.6402 | 0 | -40.0 | 1.74 |
| ff_hot | 7 | 01:00 | 2.4042 / 2.4845 / 2.6046 | 0 | -9.5 | 1.74 |
| ff_hot | 8 | 00:54 | 2.3568 / 2.4325 / 2.5447 | 1 | +42.5 | 1.73 |
| ff_hot | 9 | 00:54 | 2.3316 / 2.4049 / 2.5128 | 1 | +14.9 | 1.65 |
| ff_hot | 10 | 01:00 | 2.2974 / 2.3676 / 2.4702 | 0 | -22.4 | 1.64 |

The in-window codes are those of the CI run of fc51448 (same figures to 0.1 MHz), with
9.4 MHz up (ss_hot 6) and 43.2 MHz down (ff_hot 8) to spare at the least. The codes judged
for a shift would reach the band once in the window (ss_cold 4 and ss_hot 4 reach 2.362 and
2.367 GHz at 0.1 VDD already; ff_hot 7 reads 2.4042 GHz, 4.2 MHz short, but needs a shift
of 9.5 MHz down to enter, which takes its f_lo under 2.400 GHz). A scratch configuration
with the four tt rows alone (build/, `signoff run ... -j 3`, 01:22-01:26 UTC) ran four runs
for the four rows (the rows share runs at equal points) and passed; a run whose code lies
out of the window fails an anchor row (`signoff sim ... --at code=7` at ff_hot, 01:00 UTC:
"window_anchor_ff ... 0 (at least 1)").

**The bank's fault on the bank's own bench.** The binary search relies on capacitance that
rises with the code in near-equal steps (architecture, frequency plan and calibration);
a bank that loses its monotonic steps fails there first, and a transient of the whole
circuit at four corners is not needed to see it. benches/bank_ac.sp runs cap_bank alone
(its tank nodes at VDD through 1 mH, as the coil's centre tap holds them; its code pins
and inverters driven), an operating point (the code reached the bank: pins and each bit's
switch nodes checked) and AC at 2.4 GHz per code; benches/post_bank_ac.py takes
C = Im(1/Z)/w (meas.bank.cdiff) and prints each step in LSB, bank_dnl_lsb and
bank_min_step_lsb (meas.bank.bank_steps; tests/test_bank.py). Row bank_dnl: at most
0.5 LSB at every corner, which also holds every step within 0.5-1.5 LSB (monotonic). The
fault (bit 3 with 4 units) now aims at it.

Runs (`signoff sim signoff/pilot_wake.toml bank_ac --corner C --samples 0 -j 1 --out
build/signoff/cost_bank_C`, 00:50 UTC, 0.3 s each):

| corner | C code 0 / 15, pF diff | LSB, fF diff | bits 0-3 in LSB (ideal 1 / 2 / 4 / 8) | bank_dnl_lsb | least step, LSB |
|---|---|---|---|---|---|
| tt | 0.7143 / 1.7852 | 71.39 | 0.821 / 1.935 / 4.049 / 8.194 | 0.388 | 0.821 |
| ss_cold | 0.7740 / 1.9615 | 79.17 | 0.834 / 1.941 / 4.046 / 8.180 | 0.360 | 0.834 |
| ss_hot | 0.7746 / 1.9619 | 79.16 | 0.834 / 1.940 / 4.046 / 8.180 | 0.360 | 0.834 |
| ff_hot (85 / -20 C) | 0.6546 / 1.6085 | 63.60 | 0.807 / 1.929 / 4.053 / 8.211 | 0.422 | 0.807 |

The planted run (the patch applied to a scratch copy of the work tree, `signoff sim ...
bank_ac --corner tt`, 00:50 UTC): step 0111 -> 1000 -3.77 LSB, bank_dnl_lsb 4.77, "row
bank_dnl, missed". `signoff run --only faults` first runs the whole clean sign-off (its
check compares against rows that pass without the fault), so it was stopped; CI's run plants
it as before.

The bank's DNL is 0.36-0.42 LSB with 0.08 LSB to spare at ff_hot: the LSB's unit steps
0.81-0.83 of the mean, bit 1's 0.96-0.97, bits 2 and 3's 1.01-1.03 per unit. The per-unit share
of each bit's bias resistor falls in the same order (100 um of rsil on bit 0's one unit,
3.1 um a unit on bit 3), so the off state of the low bits likely carries the resistors'
substrate capacitance (a reading of the netlist, not a run). Anything that adds the same
capacitance to each bit's switch nodes (a driver per bit) lightens the LSB further and
moves the DNL towards 0.5.

**Cal: the sleep and the end.** band_cal's ref synchroniser releases its reset on the
second REFCLK edge after WAKE rises and opens the gate on the third. With WAKE at 13.3 ns
the first gate opens at 120 ns, so the 30 ns sleep inside it ends at 150 ns at the soonest;
a last WAKE rise anywhere in 120-160 ns opens the restarted search's gate at 240 ns (one
after 160 ns at 280). The sleep is now 125.3-155.3 ns: 5.3 ns after the 120 ns edge (the
div domain has taken the gate through its two flops, <= 3.5 ns) and 4.7 ns before the
160 ns edge. Gates 240, 440, 640, 840 ns, done at 1040 ns, wake to calibrated 884.7 ns
(915.0 before). The frequency window is done + 20 ns to the end, the architecture's least
100 ns: the run ends at 1161 ns (done's edge comes ~35 ps after the REFCLK edge through
the bridges; 1 ns keeps the window whole; post_cal.py fails a window under 100 ns).
f_gate_mhz is read from 255.3 ns to the first code change (439 ns), 184 ns (215 before).
post_cal.py holds no instants and is unchanged. What is simulated per gate is the same
circuit at the same step: each gate's frequency agrees with the old timing's within
0.02 MHz.

Runs (`signoff sim signoff/pilot_wake.toml cal --corner C --samples 0 -j 1`, CPU the gap
between run.sp and run.log):

| run | UTC | cal_code | freq_error_mhz | f_gate_mhz | wake_to_cal_ns | vdev_tank_max_v | CPU, min |
|---|---|---|---|---|---|---|---|
| tt, new timing | 00:49-01:03 | 7 | -24.392 | 2363.50 | 884.73 | 1.4923 | 13.43 |
| tt, old timing (b270921's cal.sp on a scratch copy) | 01:06-01:20 | 6 | +7.839 | 2363.50 | 915.03 | 1.5151 | 14.30 |
| ff_hot, new timing | 01:06-01:19 | 8 | -8.736 | 2431.30 | 884.73 | 1.6757 | 13.07 |
| CI run of fc51448, tt / ff_hot (README) | 2026-12-23 | 6 / 8 | +7.84 / -8.73 | 2363.51 / 2431.27 | 915.0 | 1.515 / 1.658 | ~16.8 (loaded) |

f_gate agrees within 0.01 MHz at tt and 0.03 at ff_hot, and ff_hot's code and error within
0.01 MHz. At tt the code differs, and the old timing on the present circuit gives the CI's
figures again, so the cut, not the circuit, moved it: the frequency in each gate of the new
run (8: 2363.53, 4: 2529.60, 6: 2447.91, 7: 2415.64 MHz) is the old run's to 0.02 MHz, and
the trial of code 0111 counts 2415.64 MHz x 40 ns = 96.63 on average, 96 or 97 by the
gate's phase against the divided clock (architecture: +-1 count for the gate's phase). The
old timing's phase read 96 (bit 0 dropped, code 6, +7.84 MHz), the new one's 97 (code 7,
-24.39 MHz, the frequency of that trial gate to 0.03 MHz). Both lie in the search's -40 to
+25 MHz; at tt the last decision is a tie, as the seeds' codes 6 and 7 show. The cal row at
ff_hot on the new timing reads a higher tank-device peak, 1.6757 V against 1.6584 V (the
pending device_voltage_cal row: the kick at a code change depends on where in the cycle the
edge falls).

**Open.**
- The cal runs took 13.1-14.3 min of one core here, and ~16.8 on average in the CI run with
  every core busy: the longest single run stays near the 15 minute bound; the cut buys ~4-6%.
- The pending entry device_voltage_cal quotes 1.6584 V; the new timing reads 1.6757 V at
  ff_hot (the row stays missed and pending either way).
- Documents that quote the cal bench's timeline (architecture's bench table: 1.6 us) or
  "all codes" of the tune bench (README's pushing over all 64 runs) describe the CI run of
  fc51448; the datasheet's tuning plot at tt now draws codes 5-8.

**The clean-clone CI run of 97984c0** (`.ci/run` with an empty HOME on 8 cores, 2026-12-24
02:40 to 03:36 UTC; every configuration run whole): `make test` took 3283 s (54.7 minutes)
against the 45 asked, `signoff run` of pilot_wake 3222 s of it, SIGNOFF OPEN (spec 39 of 42,
faults 5 of 5), the two drawn leaves SIGNOFF PASS. CPU time per bench (a run's time is the
gap between its run.sp, or command.log.cmd, and its log):

| bench | runs | core-minutes | longest run |
|---|---|---|---|
| cal | 14 | 194.6 | 14.9 min (tt, seed 5) |
| window | 38 | 75.8 | 2.7 min |
| tune | 19 | 33.5 | 2.1 min |
| model (command) | 4 | 29.1 | 7.8 min |
| hop_dev | 8 | 20.5 | 2.8 min |
| startup | 4 | 19.1 | 5.3 min |
| hop | 4 | 16.6 | 4.6 min |
| loop | 4 | 14.5 | 4.2 min |
| band | 4 | 13.5 | 4.0 min |
| flow (command, 2 threads) | 1 | ~2.4 | 1.2 min |
| divider, blk_bias, noise, bank_ac, sleep, fsm, reset | 46 | 3.8 | 0.3 min |
| all | | ~424 | |

The five faults took 11 s (the bank's now on bank_ac, the logic's on the Icarus benches).
Against the run of fc51448 (~540 core-minutes, 82 to 87 minutes): the tune bench 92 -> 34,
the bank fault 16 -> 0, the hop bench 31 -> 17 (360 ns), and the trapezoidal rule ~30% off
every oscillating run (design notes, "The integration method (issue 14)"); against that the
bank's make-before-break drivers cost ~26% more per step in every whole-circuit run (failure
63), and the new rows add hop_dev (20.5) and sleep_current_vtune (0.1). The cal bench alone
is 195 core-minutes, two thirds of the ~300 that 45 minutes on 8 cores hold: 14 runs (four
corners and the ten mismatch seeds the specification fixes) of 1.161 us at the step control
the architecture sets, each ~13 to 15 minutes of one core. What is left to cut (not done):
the bank drivers' device count (seven inverters a bit; a chain of five would save ~16
devices of ~210); the window bench's 16 device-voltage runs at ff_hot, if a recorded run
shows which codes bind; the model bench's own 410 ns transistor run. `make test` is listed
as missed (`signoff/pending`: ci_time).

**The second cut: device count, the step's tolerance, the startup deck's length.** Where the
time goes: `perf record` of the startup deck at tt (100 ns, trapezoidal rule, 2026-12-24
04:48 UTC) puts 61% of the samples in the PSP model's own evaluation (psp103.osdi), 17% in
libm (its powers, logs and exponentials), 17% in ngspice itself (loading, the solve) and 2%
in the rsil resistors' model (r3_cmc.osdi). Each sg13_lv MOS costs a whole-circuit run about
the same, whatever its width or fingers, so the run's time follows their count (KLU gave
nothing: failure 63). Three cuts, each with its runs:

1. *The bank: 79 MOS into 44* (`cells/cap_bank.sp`, ports and behaviour unchanged; failure 64
   for the first try). The 2^k unit switches of a bit shared all four terminals: one device
   of the summed width and fingers (2^k x 44 um, 2^k x 11 fingers) is what one would draw,
   and the kit's threshold and mobility mismatch scale with 1/sqrt(area), so it draws the
   spread of the units' sum (the unit capacitors stay separate instances). The pull-down
   line is an rsil resistor into its MIM (~8 kohm with ~30 fF of its own, an edge of
   ~0.4 ns) instead of two inverters: the edge needs no gain. cb, the bias resistors' far
   end, is the gate driver's input (the third inverter, sized for the resistors' current)
   instead of an inverter of its own after g. Runs (`signoff sim ... CONFIG BENCH --corner C
   --samples 0 -j 1`, 04:49-05:21 UTC, several at once):

   | figure | old bank | new bank |
   |---|---|---|
   | blk_bank, tt: pull-down line at VDD/2 / nodes under VDD/2 / g up / g down / make-before-break, ns (up; down) | 0.40 / 1.28 / 1.79 / 2.92 / 1.12; 0.28 / 1.12 / 1.71 / 3.08 / 1.38 | 0.32 / 1.33 / 1.90 / 3.34 / 1.43; 0.26 / 1.30 / 1.87 / 3.51 / 1.64 |
   | blk_bank, ff_hot | 0.33 / 0.92 / 1.51 / 2.26 / 0.76; 0.22 / 0.80 / 1.44 / 2.39 / 0.96 | 0.32 / 1.03 / 1.63 / 2.51 / 0.88; 0.26 / 1.00 / 1.54 / 2.71 / 1.16 |
   | blk_bank, ss_cold | 0.54 / 1.97 / 2.62 / 4.30 / 1.69; 0.39 / 1.82 / 2.48 / 4.53 / 2.05 | 0.31 / 1.90 / 2.72 / 5.14 / 2.42; 0.26 / 1.89 / 2.73 / 5.29 / 2.56 |
   | blk_bank, the tank's common mode within 15 ns of an edge, mV (tt / ff_hot / ss_cold) | 22.3 / 34.4 / 8.5 | 13.1 / 22.7 / 5.8 |
   | bank_dnl, LSB (tt / ss_cold / ss_hot / ff_hot) | 0.389 / 0.361 / 0.361 / 0.423 (CI) | 0.405 / 0.375 / 0.376 / 0.440 |
   | band, code 0 / code 15, GHz (ff_hot; ss_cold) | 2.7857 / 2.2189; 2.6960 / 2.0860 (CI) | 2.7902 / 2.2188; 2.7005 / 2.0859 |
   | cal, tt: code, error, f in the first gate, worst tank device | 7, -23.5 MHz, 2363.5 MHz, 1.44 V (CI) | 7, -21.5 MHz, 2364.5 MHz, 1.4386 V |
   | cal, ff_hot | 8, -9.0 MHz, 1.5755 V (CI) | 8, -8.0 MHz, 2432.0 MHz, 1.5747 V |
   | hop_dev, ff_hot, VTUNE VDD, worst device voltage, V: 0111<->1000, 0011<->0100, 1000<->0100, 0000<->1111 at 85 C | 1.5835, 1.580, 1.5845, 1.602 (CI) | 1.5829, 1.5796, 1.5849, 1.6013 |
   | the same at -20 C | 1.5772, 1.569, 1.5739, 1.596 (CI) | 1.5767, 1.5686, 1.5778, 1.5804 |

   The new bank opens a bit 0.2-0.8 ns later than the old (the margin of make-before-break
   grows) and rings the tank's common mode less. Its off state holds ~5 fF diff less at code
   0 (the merged switch's even fingers share their inner diffusions, so less junction), which
   lifts code 0 by ~4.5 MHz and bit 3's step to 1.44 LSB at ff_hot: bank_dnl 0.440 LSB against
   0.5. The same 120 ns startup deck at tt, both banks run at once on the same load: 82.6 s
   old, 67.3 s new (-18.5%, 15,691 and 15,704 time points). The mismatch runs take their
   draws in the netlist's order, so 35 fewer devices move the draws of every device after
   the bank: the ten seeds' amplitude at ss_cold reads 0.4129 to 0.4332 V (mean 0.4233 V,
   sigma 6.8 mV, mean less 3 sigma 0.403 V) against 0.404 to 0.431 V (mean 0.419 V, sigma
   9.6 mV, 0.390 V) in the run of 97984c0, the cal seeds -23.6 to +11.0 MHz against -26.3 to
   +11.0 (clean-clone CI run of a11217c): a different sample of ten, not a better margin.
2. *trtol 1.5 in the decks without XSPICE devices* (startup, window, hop, hop_dev, loop, tune,
   band; the model bench's transistor start-up is the startup deck). The architecture's step
   control (Benches) may change where a recorded run reads the same frequency within 2 MHz
   and the device voltages within 5 mV (issue 14). Under the trapezoidal rule the step is
   set by the truncation estimate, trtol 1 gives a median step of ~7 ps, and the error grows
   with the frequency (~(w h)^2 / 12). Runs (ngspice on each run's own run.sp, trtol edited,
   05:00-05:22 UTC):

   | deck | trtol | frequency, MHz | device voltage, amplitude | time points |
   |---|---|---|---|---|
   | window, ff_hot 85 C, code 0, VTUNE VDD (the band's top) | 1 | 2955.48 | 1.5759 V, 0.5122 V | 25,714 |
   | | 1.5 | 2954.33 (-1.15) | 1.5760, 0.5122 | 22,379 (-13%) |
   | | 2 | 2953.24 (-2.24) | 1.5758, 0.5122 | 20,205 (-21%) |
   | | 3 | 2951.65 (-3.83) | 1.5759, 0.5122 | 17,738 (-31%) |
   | startup, tt, 200 ns | 1 | 2364.70 | | 26,912 (1 min 52 s) |
   | | 1.5 | 2364.05 (-0.65) | | 23,862 (-11%, 1 min 40 s) |
   | | 2 | 2363.67 (-1.03) | | 22,318 (-17%, 1 min 34 s) |
   | window, ss_cold -20 C, code 15, VTUNE 0 | 1 | 2009.93 | 1.2626 V, 0.4159 V | 17,144 |
   | | 2 | 2009.73 (-0.20) | 1.2627, 0.4160 | 16,240 (-5%) |
   | startup, tt, 410 ns (the whole deck) | 1, 2, 3, 7 | 2363.7, 2362.6, 2362.0, 2361.8 | 1.4279, 1.4279, 1.4280, 1.4281 V | 56,306, 46,051, 42,064, 41,043 |

   trtol 2 reads 2.24 MHz low at the band's top, over the 2 MHz; 1.5 reads 1.15 MHz low there
   and 0.65 at 2.36 GHz, every device voltage and amplitude within 0.1 mV, in 87-89% of the
   time points. The cal bench keeps trtol 1, which ngspice holds with XSPICE devices anyway:
   a 250 ns cut of the cal deck at tt ran 31,279 time points at trtol 1 and at trtol 7
   (04:50 UTC). So the tune and band benches read ~0.7 MHz under the cal bench at the same
   point, against window margins of 6.8 MHz and more.
3. *The startup deck at 300 ns* (410 before): its figures are read over the last 100 ns, and
   over 200-300 ns the power, VCM and tail current of the CI run of 97984c0 read their
   310-410 ns values within 0.01% at every corner (tt 8.9771 against 8.9770 mW; ss_hot
   6.8740 / 6.8733 mW, 0.3429 / 0.3429 V, 2.4210 / 2.4207 mA), the envelope within 0.1 mV
   (ss_hot 0.4188 at 250-290 ns against 0.4187 at 370-410). The model bench's transistor
   start-up is the same deck (benches/model.py, model/plot_model.py: T_END 300 ns).

The clean-clone CI run of 2d81ade (these three cuts; `.ci/run`, empty HOME, 8 cores,
2026-12-24 05:23 to 06:16 UTC): exit 0, `make test` 3141 s (52.4 minutes), pilot_wake SIGNOFF
OPEN 39 of 42 as before (bias_ibt, window_amplitude, hop_device_voltage), faults 5 of 5,
the drawn leaves SIGNOFF PASS. Every core was busy from the first minute to the last (the
runs' start and end times: 8 at once throughout), so the wall time is the CPU time over 8.
CPU time per bench (minutes of one core, a run's time from its run.sp to its log):

| bench | runs | CI of 97984c0 | CI of 2d81ade |
|---|---|---|---|
| cal | 14 | 194.6 | 217.2 (longest 17.1, tt seed 10) |
| window | 38 | 75.8 | 60.3 |
| tune | 19 | 33.5 | 30.2 |
| model (command) | 4 | 29.1 | 23.3 |
| band | 4 | 13.5 | 14.7 |
| hop_dev | 8 | 20.5 | 14.6 |
| hop | 4 | 16.6 | 14.5 |
| loop | 4 | 14.5 | 12.4 |
| startup | 4 | 19.1 | 11.6 |
| the rest | | ~6 | ~6 |
| all | | ~424 | ~409 |

The same benches took more time a run than the cuts predict: the band bench, whose 310 ns
run is unchanged but for the bank and trtol 1.5 (-28% at equal load, above), took 14.7
against 13.5 core-minutes, and the cal bench, at trtol 1 in both runs, 217 against 195. The
machine gave each of eight runs less than it did three hours before; the cuts are measured
against each other at equal load (above), and the wall time against 45 minutes on this
machine as it is. So the cal bench, 53% of the whole, is cut too:

4. *The cal bench at trtol 3, its timeline 30 ns earlier.* ngspice holds trtol at 1 in a
   deck with XSPICE devices unless the control variable xtrtol says otherwise
   (`set xtrtol=3` with `.option trtol=3`; it takes an integer). Runs of the CI run's cal
   deck at tt and ff_hot with trtol edited (06:19-06:31 UTC, four at once):

   | corner | trtol | code | freq_error_mhz | f_gate_mhz | vdev_tank_max_v | time points |
   |---|---|---|---|---|---|---|
   | tt | 1 (CI) | 7 | -21.545 | 2364.53 | 1.4386 | 156,209 |
   | | 2 | 6 | +9.777 | 2363.44 (-1.09) | 1.4395 | 127,430 (-18%) |
   | | 3 | 7 | -23.386 (-1.84) | 2362.84 (-1.69) | 1.4387 | 117,622 (-25%) |
   | ff_hot | 1 (CI) | 8 | -8.005 | 2432.00 | 1.5747 | 154,034 |
   | | 2 | 8 | -9.208 (-1.20) | 2430.80 (-1.20) | 1.5748 | 126,029 (-18%) |
   | | 3 | 8 | -9.710 (-1.71) | 2430.29 (-1.71) | 1.5749 | 118,246 (-23%) |

   At tt the search's last decision is a tie (code 0111's count sits at 96.6 against the
   threshold of 97; "Cal: the sleep and the end" above): trtol 2 read it 96 and ended on
   code 6, trtol 3 97 and code 7, as trtol 1 did; the frequency of each gate moves by the
   step's error alone. Trtol 3 reads the frequencies the bench reports within 2 MHz of
   trtol 1 (1.84 MHz at the most) and the worst tank device within 0.2 mV, in 75% of the time
   points; the search's trials stay under ~2.6 GHz. The other benches keep trtol 1.5: at
   trtol 2 the band bench's code 0 at ff_hot read 2.7880 against 2.7902 GHz (-2.2 MHz; 34,449
   against 42,619 time points; 06:20 UTC), as the window bench's code 0 at 2.955 GHz did.
   REFCLK's phase is the bench's to choose: its first edge now comes at 10 ns, just after
   WAKE at 3.3 ns (band_cal's power-on reset released at 2 ns), so the first gate opens at
   90 ns and the restarted search's at 210 ns, done at 1010 ns and the run ends at 1131 ns
   (1161 before), the same timeline 30 ns earlier (benches/cal.sp).

The clean-clone CI run of a11217c (the four cuts; `.ci/run`, empty HOME, 8 cores, 2026-12-24
06:40 to 07:16 UTC): exit 0, **`make test` 2140 s (35.7 minutes) on 8 cores**, `signoff run`
of pilot_wake 2063 s of it; SIGNOFF OPEN 39 of 42 (bias_ibt 205.9 uA, window_amplitude
0.3878 V, hop_device_voltage 1.6012 V, as before), faults 5 of 5, the drawn leaves SIGNOFF
PASS; every figure of the cal bench as the runs of item 4 gave it (tt code 7, -23.386 MHz;
ff_hot code 8, -9.71 MHz, 1.5749 V). CPU time per bench:

| bench | runs | core-minutes | longest run |
|---|---|---|---|
| cal | 14 | 105.7 | 8.3 min (tt) |
| window | 38 | 51.7 | 1.8 min |
| tune | 19 | 27.1 | 1.7 min |
| model (command) | 4 | 18.7 | 4.9 min |
| hop | 4 | 14.3 | 4.0 min |
| startup | 4 | 12.2 | 3.4 min |
| hop_dev | 8 | 12.1 | 1.6 min |
| loop | 4 | 11.5 | 3.1 min |
| band | 4 | 9.7 | 2.7 min |
| flow (command, 2 threads), divider, blk_bias, noise, bank_ac, sleep, fsm, reset | | ~6 | |
| all | | ~270 | |

The machine's speed moved between the runs, and not evenly over a run: the benches whose
circuit and step control did not change between the runs of 2d81ade and a11217c took 0.95 (startup),
1.01 (hop), 1.08 (loop), 1.17 (window) and 1.52 (band) times as long in the first as in the
second; the cal bench's runs took 8.3 min each here against the ~11.3 that trtol 3 and the
shorter timeline alone predict from that run. So ~270 core-minutes is this run's figure, not
a bound, and the wall time moves with the machine by tens of percent: this run's 35.7 minutes
leave 9.3 (26%) of the 45. `make test` within 45 minutes on 8 cores is met in this run;
ci_time is out of `signoff/pending`.

The clean-clone CI run of 8b2096a (comments, documents, plots and model/freq_table.txt after
a11217c; 2026-12-24 07:27 to 07:59 UTC, 8 cores): exit 0, `make test` 1878 s (31.3 minutes),
the same verdicts, and every figure of every bench as in the run of a11217c (the post
scripts' figures compared one by one); ~239 core-minutes (cal 99.2, window 45.0, tune 20.3,
model 17.0, hop 12.1, hop_dev 10.3, band 10.2, startup 10.0, loop 8.9).

### Code changes without a gap (issue 14)

Design review RV-12: a code change passed near code 0000. A bit turning off opened with its
gate, while a bit turning on conducted only once its switch nodes had fallen through the
bias resistors (R C ~5 ns); at ff_hot the switch drains reached 1.653-1.680 V, a tank node
1.6116 V, and the envelope went +13% then -60% while the switches passed through
Ron ~ 1/wC. The rising gate also kicked its still-high node up by ~0.17 V.

**The design** (cells/cap_bank.sp; ports, units, MIM and switches as before): make-before-
break, each bit with its own driver from its code pin.

- *Pull-downs:* 0.7 um of nMOS a unit from each switch node to vss, one device a bit and a
  side on the bit's shared nodes (failure 63).
  Their source is at vss, so they conduct with their own gate, unlike the floating switch
  whose source is the node. Their gate line pd is the code through two inverters, the
  second with a weak pMOS (0.5u/0.3u) and 13 fF of MIM, a ~0.3 ns edge. In saturation a
  pull-down is a current source (~0.35 mA at ff_hot): it takes the unit's ~0.4 pC from VDD
  under VDD/2 in 0.8-1.0 ns (ff_hot) to 1.8-2.1 ns (ss_cold) without loading the tank, and its
  current rises over a few periods of the tank's common mode (~2.7 GHz), which a step of
  current would ring (the bank's block deck, benches/blk_bank.sp: a stand-in tank of 1 nH
  and 2.5 pF a side; its figures below).
- *The switch gate g:* the code through a skewed inverter into 54 fF of MIM (dl) and three
  inverters. dl falls through a weak nMOS (0.3u/1.4u: the bit turning on) and rises through
  a weaker pMOS (0.3u/0.6u: the bit turning off): g rises 1.4-1.5 ns after the code at
  ff_hot (2.5-2.6 ns at ss_cold), when the pull-downs have taken the nodes to ~0.3-0.4 V, so
  its overlap kicks a node held low and the switch closes at once; it falls 2.3-2.4 ns after
  the code (4.3-4.5 ns at ss_cold), so a bit turning off opens ~1 ns (ss_cold: ~2 ns) after the
  bits turning on conduct. The pull-downs' ramp, g's rise and g's fall are each one
  device's current into a MIM, so they track over the corners. The last inverter (2 um pMOS
  per unit) gives g a ~0.1 ns edge.
- *The bias resistors* go to cb, the complement of g (before: of the code), so a node starts
  back up to VDD only once its switch has opened.
- *The tail line keyed by the code* (bias) is unchanged: it moves at once and settles in
  ~2.5 ns (ibt's node at ff_hot), so on a step to less capacitance it leads the bank's
  opening by ~2.4 ns, and on a step to more it follows the bank's closing.
- Cost: the pull-downs' junctions add ~1 fF a node a unit: code 0 at
  ss_cold 2.691 GHz (2.693 before; row >= 2.61), code 15 at ff_hot 2.2163 GHz (2.223 before,
  the pull-downs in parallel with the on switch; row <= 2.27) (`signoff sim
  signoff/pilot_wake.toml band --corner C --samples 0 -j 1`, 01:22-01:28 UTC). Off, a
  pull-down is off (gate at vss), so the off-state Q is the resistors' as before; no static
  current in any state (CMOS inverters, every path through an off device).

**Design failures** (the hop_dev bench at ff_hot, 85 C, VTUNE = VDD unless stated:
`signoff sim signoff/pilot_wake.toml hop_dev --corner ff_hot --samples 0 -j 1 --at hop=H
--at vtune_frac=1 --at temp=T`, times UTC of 2026-12-24; the variants compared were run from
scratch copies of the tree under build/scratch with that command, the deck then taking the
codes as code_a and code_b):

60. **The pull-downs' gate line was kicked under ground.** The first cut (00:47) read
    1.6300 V gate to drain on bit 0's pull-down at 0111 <-> 1000 and 1.6465 V on bit 2's at
    1000 <-> 0100, 40 ps after the code edge. Cause: the 20 ps edge reached pd through two
    inverters whose Miller capacitance pushed a ~3 fF line to -0.23 V while the off node
    rode at 1.49 V. Fix: 13 fF of MIM on each pd line (00:57: 1.5844 V, set by the pair's
    drain again).
61. **1111 -> 0000 lifted a tank node over 1.6 V with the tail line leading.** After the
    first cut (00:47), the tank node read 1.6026 V (the pair's drain to bulk) 6.7 ns after
    the change, the envelope 15% over code 0's final. Found: the tail line already moves at
    once (~2.5 ns), and the bits opened 3.7 ns after the code; the envelope fell 34% first
    (and the limiter's o2 from 0.21 to 0.17 V), then rose past the limiter's level: at
    constant energy the capacitance's drop (2.72 to 1.69 pF diff) lifts the swing by 1.27,
    and at code 0 the fast corner's excess gain regrows the envelope ~1.3-fold a ns, faster
    than the limiter's proportional path holds it. Attempts, each this hop at 85 C:
    - the bits opening 2.4 ns after the code, the envelope 21% down by then (the dip the
      1.27 needs; the design taken): 1.6011 V, peak 14.4% (01:10);
    - the tail line's fall slowed (bias: the code inverters' pMOS 0.3 um at L 0.3, 0.6,
      1 um into 24 fF): 1.6073, 1.6280 and 1.6801 V (01:15): the later the tail, the higher;
    - the bias resistors driven from the code at once (the nodes lifted off 0 V before the
      opening): 1.6055 V (01:19); the bias resistors' drive doubled: 1.6010 V (01:22).
    - on the 44-device bank (failure 64; 1.6013 V as drawn, 05:07): the switch gates' fall
      slowed, so the opening units pass through Ron ~ 1/wC and lose some of the energy the
      1.27 would lift (the gate driver's nMOS at L 0.6 and 1.5 um, g down 0.2 and 0.7 ns
      later at ff_hot): 1.6008 and 1.6019 V, 0111 -> 1000 unchanged (1.5825, 1.5833 V)
      (05:28 UTC, scratch copies).
    At -20 C the same hop reads 1.5803 V (01:19). Out of reach in the bank and the tail
    line: the lead sets the dip before the opening, and the overshoot is the regrowth after
    it, whatever the dip (21 to 34%), which the limiter sets (amp_ctl; design review RV-10's
    direction, a path that acts on the tail within a cycle or two, or a soft start at a code
    change as at WAKE). Row hop_device_voltage misses at this one point (`signoff/pending`).
62. **The envelope still dipped 27-36% at the MSB's closure.** With g rising before the
    nodes were down the switch conducted through the last volt of the nodes' fall (00:47,
    g at 1.1 ns over nodes at ~0.9 V: dip 28.9%; 00:57, the same with a fast g: 35.8%;
    01:02, the pull-downs' line slowed by its MIM, nodes at ~1.06 V under g: 30.8%). With
    the nodes at ~0.3 V under a fast g (01:10, the design) it is 26.7% (0111 -> 1000) and
    29.4% (1000 -> 0111). Cause, the floor of a make-before-break bank: the union of the two
    codes holds more capacitance for ~1 ns (0111 | 1000 = 1111: 2.72 against 2.17 pF, the
    swing x 0.89 at constant energy), and an off unit holds 86% of the tank's swing across
    its switch (the switch nodes' differential against the tank's, before the hop), so the
    closing units' plates meet 0.86 V apart: at the swing's peak that loses ~17% of the
    energy (9% of the swing), nothing at a zero crossing. Left as the budget below.

63. **The bank's first make-before-break cut cost a quarter more CPU time in every
    whole-circuit run.** The startup deck at tt (trapezoidal rule) took 4.73 min against 3.39
    min on the old bank, at the same 56,200 time points (2026-12-24 02:05 UTC, `signoff sim
    signoff/pilot_wake.toml startup --corner tt --samples 0 -j 1`, an otherwise idle
    machine): ~64 devices more, 30 of them unit pull-downs on the bits' shared switch nodes.
    Fix: one pull-down a bit and a side (0.7 um a unit, ng = 2^k: the same fingers, so the
    same junctions; a pull-down is off in the off state and in parallel with the on switch,
    so its mismatch plays no part): 4.27 min (02:10 UTC), the figures unchanged (frequency
    2363.7 against 2363.4 MHz, amplitude 0.4748 V, every device voltage within 0.2 mV). The
    remaining driver inverters (seven a bit) cost ~26% over the old bank; KLU as the linear
    solver (tried on the same deck, 02:15 UTC) gave nothing (4.33 min): the device
    evaluations set the time, not the matrix.
64. **The bank's lean driver let the bits open late at the slow corner.** The first cut of
    the 44-device bank (04:53 UTC, blk_bank) took cb from the gate driver's input, sized as the
    old bank's own cb inverter (2 um, 4 um at bit 3): opening the bit, the bias resistors draw
    their switch nodes' charge from cb (~1.2 mA at bit 3), cb sagged, and g fell 8.6 ns after
    the code at ss_cold (4.5 before), 2.8 at ff_hot. Fix: that inverter sized to the
    resistors' current (2, 4, 8, 16 um for bits 0-3) and the one before it to its gate
    (2 and 4 um at bits 2 and 3): g falls 5.1-5.3 ns after the code at ss_cold and 2.5-2.7 at
    ff_hot (05:00 UTC), and rises 0.1 ns later than the old bank's.
65. **The second cut's CI run still took 52.4 minutes.** The bank's 44 devices, trtol 1.5
    and the 300 ns startup deck cut ~30% off every run but the cal bench's at equal load
    (design notes, "The sign-off's cost (issue 14)"), but the clean-clone run of 2d81ade
    (05:23-06:16 UTC) took 3141 s against 3283: each run was slower than the same run three
    hours before (the band bench 14.7 against 13.5 core-minutes), and the cal bench, at
    trtol 1 and unchanged but for the bank, took 217 of ~409 core-minutes. Fix: the cal bench
    at trtol 3 (ngspice's xtrtol), within 1.84 MHz and 0.2 mV of trtol 1, in 75% of the time
    points, and its timeline 30 ns earlier.

**The envelope budget** (rows hop_envelope_peak and hop_envelope_dip, stretch, printed on the
device-voltage row's runs):

- *Peak, +5%.* At 1.32 V the window bench's worst tank node is 1.5844 V (code 0, VTUNE = VDD,
  85 C): 15.6 mV to the cards' 1.6 V, 31 mV of differential swing, 6% of its 0.51 V. A
  hop's envelope over the new code's final by more than that reaches 1.6 V at that point;
  the device-voltage row is what binds.
- *Dip, 35%.* The make-before-break floor at the MSB's closing (failure 62: 24 to 32% over
  the one-code hops at 85 and -20 C), with a few points for the closing's phase; a deeper
  dip regrows past the limiter's level (failure 61). 0000 -> 1111 closes 1.6 times the capacitance at
  once (the swing x 0.79 at constant energy, and 15 units' charge shared) and reads over it.

**Runs of the rows** (the design; `signoff sim signoff/pilot_wake.toml hop_dev --corner
ff_hot --samples 0 -j 2 --out build/signoff/hop_dev_rows`, 01:28-01:48 UTC, the eight `at`
points; VTUNE = VDD; settle as information, against the mean of the last 20 ns before the
next hop):

| hop A -> B (then back) | temp | A -> B: worst device | peak / dip | settle | B -> A: worst device | peak / dip | settle | whole run from WAKE |
|---|---|---|---|---|---|---|---|---|
| 0111 -> 1000 | 85 C | 1.5774 V (pair p: drain-bulk) | +0.0 / -26.7% | 3.9 ns | 1.5833 V (pair p: drain-bulk) | +5.4 / -29.4% | 6.3 ns | 1.5833 V |
| 0111 -> 1000 | -20 C | 1.5740 V (pair p: drain-bulk) | +0.0 / -24.0% | 3.1 ns | 1.5766 V (pair p: drain-bulk) | +0.6 / -24.0% | 2.9 ns | 1.5766 V |
| 0011 -> 0100 | 85 C | 1.5756 V (pair p: drain-bulk) | +0.0 / -23.6% | 3.5 ns | 1.5795 V (pair p: drain-bulk) | +0.4 / -14.8% | 3.5 ns | 1.5795 V |
| 0011 -> 0100 | -20 C | 1.5652 V (pair p: drain-bulk) | +0.0 / -19.1% | 2.5 ns | 1.5668 V (pair n: drain-bulk) | +1.2 / -14.0% | 2.8 ns | 1.5668 V |
| 1000 -> 0100 | 85 C | 1.5853 V (pair n: drain-bulk) | +6.7 / -27.0% | 6.6 ns | 1.5738 V (pair n: drain-bulk) | +0.0 / -28.1% | 4.0 ns | 1.5853 V |
| 1000 -> 0100 | -20 C | 1.5732 V (pair n: drain-bulk) | +5.0 / -16.5% | 2.6 ns | 1.5710 V (pair n: drain-bulk) | +0.0 / -31.8% | 3.5 ns | 1.5732 V |
| 1111 -> 0000 | 85 C | 1.6012 V (pair n: drain-bulk) | +14.4 / -24.9% | 6.5 ns | 1.5727 V (pair n: drain-bulk) | +0.0 / -52.2% | 5.2 ns | 1.6012 V |
| 1111 -> 0000 | -20 C | 1.5773 V (pair p: drain-bulk) | +17.4 / -15.4% | 7.5 ns | 1.5753 V (pair n: drain-bulk) | +0.0 / -49.9% | 4.2 ns | 1.5804 V |

Every hop but 1111 -> 0000 at 85 C holds 1.6 V (worst 1.5853 V, 1000 -> 0100), each set by
the pair's drain to bulk, the tank node itself; the bank's own devices (the switches' drains
and gates, the pull-downs) read 1.531 to 1.575 V over the eight runs (worst bit 2's
pull-down, gate to drain, 0111 <-> 1000 at -20 C; the review's runs read 1.653 to 1.680 V on
the switch drains), the varactor 0.45 to 0.54 V, the limiter's detector 1.32 V. The settle is 2.5 to 7.5 ns at the fast
corner. The peak exceeds its budget where the hop goes to a lower code at 85 C (0111,
0100: +5.4 and +6.7%) and at 1111 -> 0000 (failure 61); the dip exceeds its budget only
where every bit closes at once (0000 -> 1111: 50-52%).

The same rows in the clean-clone CI run of 97984c0 (the trapezoidal rule, one pull-down a
bit; 2026-12-24 02:40 to 03:36 UTC), worst device voltage over the whole run / envelope peak /
dip (both hops): 0111 <-> 1000 1.5835 V / +5.45% / 34.9% (85 C) and 1.5772 / +0.50 / 27.9
(-20 C); 0011 <-> 0100 1.5799 / +0.38 / 23.0 and 1.5690 / +1.17 / 20.9; 1000 <-> 0100
1.5845 / +6.33 / 32.8 and 1.5739 / +4.90 / 33.6; 1111 <-> 0000 1.6020 / +14.56 / 54.7 and
1.5958 / +17.08 / 50.8. The cal bench's device voltage over the whole calibration at
ff_hot: 1.5755 V (row device_voltage_cal, met; 1.6584 V before), the pair's drain; the hop
bench at the four corners 1.2933 to 1.5785 V, its dip 28.1 to 32.5%, peak up to +5.4%
(ss_hot, 1000 -> 0111).

**Other runs of the design** (the same drawn core extracted; `signoff sim
signoff/pilot_wake.toml BENCH --corner C --samples 0 -j 1`, times UTC of 2026-12-24):

- band (01:22-01:28): ss_cold code 0 2.691 GHz (row >= 2.61; 2.693 before), code 15
  2.0827 GHz; ff_hot code 0 2.7811 GHz, code 15 2.2163 GHz (row <= 2.27; 2.223 before).
- hop, the shortened deck (01:42-01:49): ss_hot settle 9.82 ns (row <= 30; 20.7 ns before,
  on the 600 ns deck), ripple 0.81% (row < 2; 1.22% before), device voltage 1.2941 V, peak
  +5.2%, dip 30.5%; ff_hot settle 4.22 ns (7.44 before), ripple 0.18% (0.40 before), 1.5782 V
  (VTUNE mid), peak +0.2%, dip 31.3%. Both hops settle within 10 ns, so 130 ns a hop (the 30 ns
  limit and the 100 ns final window) holds the rows; the deck costs 360 ns against 600
  (290 and 321 s of one core at ss_hot and ff_hot). The hop rows' eight runs of 160 ns took
  158 to 179 s each (23 core-minutes in all); the hop bench saves ~13 (240 ns less at each of
  its four corners).
- cal at ff_hot (01:26-01:45): device_voltage_cal 1.5753 V, the pair's drain to bulk (the
  bank's worst 1.5630 V, bit 2's pull-down, gate to drain; 1.6584 V on bit 2's switch drain
  before), wake to calibrated 915.0 ns, code 1000, error -12.2 MHz (f_gate 2427.8 MHz;
  -8.7 MHz and 2431.3 MHz before: the pull-downs' junctions).
- sleep at ff_hot (01:49): 4.37 uA (row <= 5; 4.10 uA before): the bank's 28 inverters and
  8 off pull-downs leak ~0.27 uA asleep.
- blk_bank (01:47; the design's timing above): pull-down line 0.37 / 0.46 / 0.61 ns, nodes
  under VDD/2 at 1.00 / 1.38 / 2.13 ns and under 0.1 VDD at 1.77 / 2.21 / 3.30 ns, g up at
  1.51 / 1.79 / 2.62 ns, the bits turning off at 2.26 / 2.92 / 4.30 ns (0111 -> 1000 at
  ff_hot / tt / ss_cold); make-before-break margin 0.76 to 0.96 ns at ff_hot, 1.69 to 2.05 ns
  at ss_cold; the stand-in tank's common mode within 23-34 mV (ff_hot), 18-22 (tt), 8-9 mV
  (ss_cold).
- window (01:51-02:00), the two points with the least margin before: ff_hot, 85 C, code 0,
  VTUNE = VDD 1.5753 V over the whole wake (1.5844 V before), 0.5111 V, overshoot 3.87%;
  ss_hot, code 15, VTUNE 0: 0.4019 V at 85 C (row >= 0.40; 0.408 V after failure 57) and
  0.4145 V at -20 C: code 15 now runs at 2.007 GHz, a little more capacitance with every
  pull-down on, so a little less Rp; 1.9 mV to spare.
- The planted fault tests/faults/bank_msb_short.patch made again against the new bank (bit 3
  with 4 units, their pull-downs with them): `git apply --check` on a scratch copy passes and
  `patch --dry-run` applies it with no offset or fuzz; planted in a scratch copy, the band
  bench at ff_hot reads code 15 at 2.3594 GHz, band_bottom missed (01:51-01:56).

**Left open.** 1111 -> 0000 at ff_hot, 85 C, VTUNE = VDD: 1.6012 V (failure 61; the limiter's
regrowth). The peak budget is missed at the hops to lower codes at 85 C (+5.4 to +6.7%) and at
1111 -> 0000 (+14 to +17%); the dip budget at 0000 -> 1111 (50-52%). The slow corners' hops
were run on the hop bench only (ss_hot: dip 30.5%, settle 9.8 ns). The envelope's dip at a
bit's closing is the closing's phase against the swing; a closing timed to the swing's zero
crossing would take the charge sharing away, and is not built.

### The divider at every crossing (issue 22)

The issue: at fast transistors with the fast corner's passives (bcs), 1.08 V and -20 C, a
point inside the stated ranges that no row ran, the CML /4 did not divide by 4 on every chip
(the issue's runs: no div4 edge on one whole-circuit seed, a divide-by-2 on one chain seed,
and a band search that counted nothing and ended on code 0000, 344 MHz over 2.44 GHz).

**The rows that show it** (signoff/pilot_wake.toml, the project's own): the divider bench
now runs the chain as pilot_wake wires it (bias block, cml_bias, cml_buf, prescaler,
cml2cmos, the chirp PLL's 20 fF on each DIV4 output, the mixer port's 100 fF on each LO
output), with no stated offset, the tank's sine at a row's fin and amp; `div_ratio` is the
DIV4 period farthest from 4 input periods over 20-40 ns (meas.div_ratio, tests/
test_divide.py); a DIV4 that makes no period there gives no figure (the run fails).
divider_fast_cold (the crossing, 0.435 V at 2.429 GHz, the whole circuit's tank there at code 1000, 10 seeds), divider_band_top
(3.0 GHz at 0.40 V, 1.08 V and 85 C, fast and slow, 4 seeds: the least swing of the sweep
below), divider_in_circuit (the window bench at the crossing, code 1000, VTUNE mid-scale,
harness offset 0, 5 seeds, DIV4 over the last 50 ns) and divider_in_circuit_plain (the same
with no mismatch), divider_in_use_ff and _ss (the same
figure on the window rows' own runs: codes 0, 4, 8, 15, VTUNE 0 and VDD), cal_fast_cold
(the cal bench at the crossing). The harness carries the 20 fF on div4_p and div4_n and its
divider offset as a parameter (div_ofs, 3 uA; 0 in divider_in_circuit).

On the circuit before the fix (`signoff sim signoff/pilot_wake.toml divider --corner ff_hot
--at vdd=1.08 --at temp=-20 --samples 6`, 22:07 UTC, then seeds 1-14 of the same deck by
hand, 22:10-22:25 UTC, build/d22/e_base): seeds 2 and 13 divided by 2, seed 14 by 1.3
(periods of 1.1 to 1.6 input periods); the other eleven by 4. Row divider_fast_cold fails
there (its figure 2 on seed 2).

66. **The /4 stopped or divided by 2 at fast passives, 1.08 V and -20 C.** Each latch's tail
    was a copy of the 50 uA reference (10 x the 2u cml_bias diode), so its swing IT x RL
    followed rsil: 979 ohm at tt, 720 at bcs and -20 C (3100 ppm/K), 1316 at wcs and 85 C.
    At the crossing the swing was 0.37 V (0.50 at tt), and the shared 2u diode's mismatch
    moved all four latches together: 0.33 to 0.43 V over ten seeds (balanced operating
    point, build/d22/st, 22:30 UTC). The second stage, clocked by the first's slave output
    at its own common mode, then had no regeneration to spare, and a seed's offsets chose
    /4, /2 or nothing. The buffer's swing followed its rsil load the same way (0.33 V diff).
    Tried by hand on seeds 1-14 (22:25-22:35 UTC): the latch tails 1.3x wider divided on 13 (seed 8
    at 2.6); the buffer's 1.3x on 12; both on 14 (both the power and the sleep current
    would rise with the widths). Fix at the cause: `cells/cml_bias.sp`, a replica loop. A
    1/8-scale copy of one latch's conducting branch (tail, clock and data devices, a load of
    8 x RL of the same rsil) is held by an amplifier so that it drops 0.44 x VDD, against a
    divider of rsil segments (2/3 VDD at the replica's 3/4 tap); the amplifier sets the
    current into a diode whose gate biases the four latch tails and the buffer's tail (2.2x
    a latch's). The swing no longer follows rsil, the temperature or the transistors, and
    the diode's mismatch is out of it.
67. **The loop's first cut raised the sleep current to 5.39 uA.** Asleep the amplifier had
    no current and weak always-on pull-ups held its output at VDD: PC's leakage into the
    bias diode held the tail line at 47 mV at ff_hot, and every tail leaked 3x (sleep bench
    at ff_hot, VTUNE 0, 0.5 and 1: 5.39, 5.12, 5.12 uA, 23:22 UTC). Fix: cml_bias takes
    WAKE: asleep the tail line is clamped to vss and the amplifier's output to VDD, and the
    divider's footer is on WAKE: 3.00, 2.75, 2.72 uA (23:27 UTC), under the 4.39 to 4.66
    uA before the loop, since the tails' gates no longer float on the reference line's
    leakage.

**The operating point** of the chain (the divider bench's chain with no mismatch, `op` at ten
crossings, build/d22/op2, 23:45 UTC; before: the same chain on the old cells, build/d22/st):

| transistors, passives, temp, VDD | latch IT, mA | buffer IT, mA | replica swing, V | latch swing at balance, V (before) | cml_bias, uA |
|---|---|---|---|---|---|
| tt, typ, 27 C, 1.20 V | 0.582 | 1.450 | 0.530 | 0.569 (0.503) | 208 |
| tt, typ, 27 C, 1.08 V | 0.513 | 1.326 | 0.476 | 0.502 (0.460) | 193 |
| tt, typ, 27 C, 1.32 V | 0.644 | 1.579 | 0.584 | 0.630 (0.537) | 223 |
| ss, wcs, -20 C, 1.08 V | 0.502 | 1.396 | 0.475 | 0.478 (0.426) | 198 |
| ss, wcs, 85 C, 1.08 V | 0.384 | 1.003 | 0.479 | 0.506 (0.533) | 154 |
| ss, wcs, -20 C, 1.32 V | 0.663 | 1.644 | 0.583 | 0.632 (0.508) | 227 |
| ff, bcs, 85 C, 1.32 V | 0.633 | 1.536 | 0.585 | 0.630 (0.569) | 222 |
| ff, bcs, -20 C, 1.08 V | 0.693 | 1.778 | 0.474 | 0.499 (0.372) | 247 |
| ff, bcs, 85 C, 1.08 V | 0.514 | 1.284 | 0.478 | 0.512 (0.495) | 192 |
| ff, bcs, -20 C, 1.32 V | 0.868 | 2.115 | 0.581 | 0.626 (0.424) | 288 |

The latch's own swing sits 4-8% over the replica's (its tail's VDS under the switching
differs from the replica's at DC). At tt the four latches take 2.33 mA and cml_bias 0.21 mA,
against the prescaler's 2.3 mA budget, and the buffer 1.45 mA against 1.5: `signoff/pending`
keeps the budget line. Power at tt, startup bench: 9.75 mW (8.98 before; row <= 11), 23:12
UTC. The buffer's output at 2.8 GHz (blk_cml, tank 0.25 V a side, 23:52-00:02 UTC): 0.41 V
diff zero-peak at tt, 0.35 at ss_hot, 0.39 at ff_hot (0.37, 0.38, 0.36 before), against the
plan's 0.3; its IT follows the latches' down at ss_hot (1.02 mA).

**At wake** (the chain with the bias block waking at 5 ns, seed 1, the tank running,
build/d22/wk2): tail line within 1% of final and its overshoot, and DIV4 at 4 from (after WAKE):

| transistors, passives, temp, VDD | tail line, final | within 1% | overshoot | every DIV4 period at 4 from |
|---|---|---|---|---|
| ff, bcs, -20 C, 1.08 V | 0.568 V | 23.9 ns | 10.1% | 16.3 ns |
| ss, wcs, 85 C, 1.08 V | 0.577 V | 35.1 ns | 12.9% | 21.3 ns |
| tt, 27 C, 1.2 V | 0.578 V | 27.6 ns | 12.1% | 17.5 ns |

The amplifier's output slews from VDD into its 1 pF for ~15 ns before PC conducts; the line
then settles with one overshoot. The band search's first gate opens at the synchronised
WAKE, 2 to 3 reference cycles (80 to 120 ns) after it.

**The sweep** (`signoff sim signoff/pilot_wake.toml divider --corner C --at vdd=1.08,1.32
--at temp=-20,85 --at fin=2.15e9,3.0e9 --at amp=0.40 --samples 4 -j 7`, C = ff_hot, ss_cold,
tt, 23:25-23:40 UTC; 96 runs; the corner's passives as in the table; every run divides by 4):

| transistors, passives | VDD | temp | fin | div_ratio, 4 seeds | div_start_ns, worst | s1_swing_v, least | lo_swing_v, least |
|---|---|---|---|---|---|---|---|
| ff, bcs | 1.08 V | -20 C | 2.15 GHz | 4.0000 to 4.0000 | 3.20 | 0.410 | 0.356 |
| ff, bcs | 1.32 V | -20 C | 2.15 GHz | 4.0000 to 4.0001 | 1.80 | 0.512 | 0.393 |
| ff, bcs | 1.08 V | 85 C | 2.15 GHz | 4.0000 to 4.0001 | 4.64 | 0.366 | 0.317 |
| ff, bcs | 1.32 V | 85 C | 2.15 GHz | 4.0001 to 4.0001 | 3.71 | 0.457 | 0.351 |
| ff, bcs | 1.08 V | -20 C | 3.00 GHz | 4.0000 to 4.0000 | 2.34 | 0.372 | 0.333 |
| ff, bcs | 1.32 V | -20 C | 3.00 GHz | 4.0000 to 4.0001 | 2.00 | 0.464 | 0.368 |
| ff, bcs | 1.08 V | 85 C | 3.00 GHz | 4.0000 to 4.0000 | 3.71 | 0.320 | 0.286 |
| ff, bcs | 1.32 V | 85 C | 3.00 GHz | 4.0000 to 4.0001 | 3.38 | 0.402 | 0.319 |
| ss, wcs | 1.08 V | -20 C | 2.15 GHz | 4.0000 to 4.0001 | 2.78 | 0.429 | 0.383 |
| ss, wcs | 1.32 V | -20 C | 2.15 GHz | 4.0001 to 4.0002 | 1.84 | 0.537 | 0.424 |
| ss, wcs | 1.08 V | 85 C | 2.15 GHz | 4.0001 to 4.0001 | 3.30 | 0.374 | 0.334 |
| ss, wcs | 1.32 V | 85 C | 2.15 GHz | 4.0001 to 4.0001 | 2.83 | 0.468 | 0.373 |
| ss, wcs | 1.08 V | -20 C | 3.00 GHz | 4.0000 to 4.0001 | 2.37 | 0.384 | 0.345 |
| ss, wcs | 1.32 V | -20 C | 3.00 GHz | 4.0001 to 4.0001 | 1.70 | 0.486 | 0.384 |
| ss, wcs | 1.08 V | 85 C | 3.00 GHz | 4.0000 to 4.0001 | 4.43 | 0.315 | 0.286 |
| ss, wcs | 1.32 V | 85 C | 3.00 GHz | 4.0001 to 4.0001 | 2.76 | 0.402 | 0.321 |
| tt, typ | 1.08 V | -20 C | 2.15 GHz | 4.0000 to 4.0001 | 1.83 | 0.415 | 0.371 |
| tt, typ | 1.32 V | -20 C | 2.15 GHz | 4.0000 to 4.0001 | 1.82 | 0.517 | 0.411 |
| tt, typ | 1.08 V | 85 C | 2.15 GHz | 4.0001 to 4.0001 | 3.74 | 0.365 | 0.327 |
| tt, typ | 1.32 V | 85 C | 2.15 GHz | 4.0001 to 4.0001 | 3.27 | 0.454 | 0.365 |
| tt, typ | 1.08 V | -20 C | 3.00 GHz | 4.0000 to 4.0001 | 1.69 | 0.380 | 0.341 |
| tt, typ | 1.32 V | -20 C | 3.00 GHz | 4.0000 to 4.0001 | 1.35 | 0.475 | 0.379 |
| tt, typ | 1.08 V | 85 C | 3.00 GHz | 4.0000 to 4.0000 | 3.73 | 0.318 | 0.288 |
| tt, typ | 1.32 V | 85 C | 3.00 GHz | 4.0000 to 4.0001 | 3.07 | 0.402 | 0.323 |

The least swing is at 85 C, 1.08 V and the band's top at every process (the first stage's
output, RL x C at the hot corner's rsil): row divider_band_top runs it at the fast and slow
corners. There the chain still divides at 0.30 and 0.22 V of tank amplitude (ss_hot,
3.0 GHz, 4 seeds each, `--corner ss_hot --at vdd=1.08 --at temp=85 --at fin=3.0e9 --at
amp=0.30,0.22`, 23:51-23:57 UTC): over 5 dB under the amplitude row's 0.40 V.

**The whole circuit at the crossing**: the window bench (code 1000, VTUNE mid-scale, no
stated offset; 23:18 UTC, on the loop's first cut, awake as now): the nominal run and
seeds 1-5 divide by 4 over the last 50 ns, the tank at 0.431 to 0.457 V and 2.4258 to
2.4286 GHz. On the circuit before the loop (the same benches on c5d6c09's cells, a
worktree, 23:58-00:18 UTC) the nominal run read 1.22 (DIV4 crossing at near the tank's
rate: no division) while seeds 1-10 divided by 4: with this project's seed draws the
mismatch row divider_in_circuit does not show the fault, and the row on the plain run,
divider_in_circuit_plain, does (the issue's failing whole-circuit seed was of its own
draws). That plain run leaves the balanced point on the simulator's asymmetry alone, which
is no promise of silicon; what it judges is that the chain, once off it, regenerates and
divides at the crossing. The cal bench at the crossing (`signoff sim signoff/pilot_wake.toml cal
--corner ff_hot --at vdd=1.08 --at temp=-20`, 23:25-23:40 UTC): code 1000, -13.6 MHz,
done 884.7 ns after WAKE; with no stated offset (`--at div_ofs=0 --samples 5`, 23:38-00:10
UTC) the nominal run and seeds 1-5 end on code 1000 too, -12.5 to -15.2 MHz, done at
884.7 ns.

**The cost**: cml_bias holds 16 MOS (1 before), the buffer loses its diode and the bias block
two devices: 12 MOS more in all. The window deck at ff_hot
(code 0, VTUNE VDD, -20 C) took 208.3 s of CPU against 199.1 s on c5d6c09's cells, run side
by side (23:45-23:49 UTC): +4.6% a whole-circuit run. The new rows add 18 divider runs
(~0.26 of a window run each, under the same load), 6 window runs and one cal run; the
divider_starts row's 10 runs now carry the whole chain and the bias block.

**The clean-clone CI run of 5c7a24e** (`.ci/run`, empty HOME, 2026-12-25 00:18 to 01:32
UTC): exit 0; SIGNOFF OPEN for pilot_wake, spec 46 of 49 (bias_ibt 205.9 uA, window_amplitude
0.3872 V, hop_device_voltage 1.6005 V, all three pending as before), faults 5 of 5;
vco_pair and startup SIGNOFF PASS. Every new row met: divider_fast_cold and divider_band_top
4.0000 to 4.0001 on every seed, divider_in_circuit and _plain 3.9999 to 4.0001,
divider_in_use_ff and _ss 3.9998 to 4.0002 over the window rows' 28 runs, cal_fast_cold
-13.6 MHz on code 1000, divider_starts 1.65 ns (tt; 2.85 ns on the crossing's ten).

`make test` took 4299 s, 71.7 minutes, against the 45 asked. The machine was slower: a cal
run took 13.5 minutes (7.1 in the run of 8b2096a, the bench unchanged but for the chain's
+4.6%), and every other bench in proportion. The runs' time, each from its deck's writing
to its log's last write under the 8-way load (minutes): cal 202.1 (15 runs), window 117.1
(44), tune 42.0 (19), hop_dev 28.2 (8), divider 27.6 (28), hop 26.0 (4), startup 22.5 (4),
band 20.2 (4), loop 18.7 (4), and the model bench; 506 in all, of which issue 22's rows
57.2 (11.3%: the crossing's cal run, six window runs, the 28 divider runs). Cut since
(signoff/pilot_wake.toml, after this run; not run again as a whole): divider_starts judges
divider_fast_cold's ten runs (its own ten at tt, 9.8 minutes here, gone: on this run's data
the crossing's ten read 0 to 2.85 ns against 20), and divider_band_top keeps seeds 1 and 2
of its four at each corner (this run's seeds 1-2: 4.0000 and 4.0001): -2.8%. The previous
landing's CI run (c5d6c09) took 2674 s, 44.6 minutes in all, on its machine; this change's
~+14% would put `make test` over 45 minutes there too: `signoff/pending`, ci_time.

Two figures moved that this issue did not aim at. The start-up at ss_cold reads 30.98 ns
(28.73 in the run of a11217c; ss_hot 31.45 against 31.26, tt and ff_hot faster), and the
tune bench's amplitude 30-40 ns after WAKE at ss_cold, code 6, 0.397 V (0.428): the
envelope there is still settling. Not traced yet; a likely cause is the buffer's tail, which
now follows cml_bias's loop at WAKE (20 to 35 ns) where it was a mirror of its line, so the
buffer's load on the tank changes during the start-up. The steady amplitudes (startup,
window) are as before. The ten seeds' amplitude at ss_cold (row amplitude_mismatch) reads
0.402 to 0.435 V (mean 0.417, sigma 11.2 mV; 0.413 to 0.433 before): mean less 3 sigma
0.384 V, back in `signoff/pending` as amplitude_3sigma.
