* cap_bank: 4-bit binary MIM coarse bank with NMOS switches (architecture: block 3)
*
* Ports: tank_p tank_n code3 code2 code1 code0 vdd vss
*   code3..0  CMOS, high = switch on = capacitance added = lower frequency (code 0 is the
*             highest frequency, code 15 the lowest)
*
* Each LSB unit is a MIM pair in series through the bit's NMOS switch: tank_p - CM - mp - SW -
* mn - CM - tank_n. Bit k has 2^k unit capacitor pairs (separate instances, no m, so each
* draws its own mismatch) on the bit's shared switch nodes mp/mn, and one switch of 2^k x 44 um
* (2^k x 11 fingers, as one drawn device would be): the units' switches would share all four
* terminals, the kit's threshold and mobility mismatch scale with 1/sqrt(area), so one device
* of the summed area draws the same spread as their sum. A pair of rsil resistors biases the
* switch nodes to cb, the complement of the bit: at VDD when off (junctions reverse-biased),
* at 0 when on (full VGS). No static current in any state.
*
* Code changes without a gap (design review RV-12; design notes, "Code changes without a gap
* (issue 14)"): make-before-break. Each bit has its own driver from its code pin:
*   pd   the code through an rsil resistor into a MIM (R C ~0.4 ns; VDD/2 0.26-0.32 ns after the
*        code at every corner, benches/blk_bank.sp, 2026-12-24 05:00 UTC): the gate of a small
*        grounded pull-down on each switch node (source at vss, so it conducts with its own
*        gate, unlike the floating switch whose source is the node). In saturation it is a
*        current source: it takes the nodes from VDD under VDD/2 in 1.0 ns (ff_hot; 1.9 ns at
*        ss_cold) without loading the tank. Its current rises over a few periods of the tank's
*        common mode (~2.7 GHz), so the ramp does not ring it (benches/blk_bank.sp). An RC,
*        not a pair of inverters: the edge needs no gain, and a MOS costs a whole-circuit run
*        as much as a tank device (design notes, "The sign-off's cost (issue 14)").
*   g    the switch gate: the code through a skewed inverter into a MIM (dl) and three
*        inverters. dl falls through a weak nMOS (the bit turning on) and rises through a
*        weaker pMOS (the bit turning off), so g rises ~1.6 ns after the code (ff_hot), when
*        the pull-downs have taken the nodes to ~0.3-0.4 V (its overlap then kicks a node held
*        low, and the switch closes at once), and falls ~2.6 ns after it, so a bit turning
*        off opens only after the bits turning on conduct: g up 1.54-1.63 / 1.87-1.90 /
*        2.72-2.73 ns, down 2.51-2.71 / 3.34-3.51 / 5.14-5.29 ns, a margin of 0.88 / 1.43 /
*        2.42 ns at ff_hot / tt / ss_cold (benches/blk_bank.sp, the bank on a stand-in tank,
*        0111 <-> 1000, 05:00 UTC). g's rise and fall
*        are each set by one device's current into a MIM, as the pull-downs' fall of the
*        nodes is, so the three track over the corners.
*   cb   the gate driver's input, the complement of g: the bias resistors' far end, so a
*        switch node starts back up to VDD (R C ~3-5 ns) only as its switch opens.
*   The tail line keyed by the code (bias) moves at once and settles in ~2.5 ns: on a step to
*   less capacitance it leads the bank's opening by ~2.5 ns (ff_hot), so the old code's
*   larger tail current is not left on the smaller capacitance (design notes, failure 61).
*
* Sizing chain (frequency plan: LSB 69 fF diff, bank ~1.04 pF; Q >= 30 at 2.7 GHz):
*   Unit characterised by AC at 2.7 GHz (tt): the off state is CM in series with the
*   switch's junction and overlap and the bias resistors' own substrate capacitance, so the
*   step is CM/2 less that: CM 10.5 um square (165 fF) with a 44 um switch steps ~71 fF diff
*   (AC of the bank, tt: 15 steps of 71.4 fF), and MIM moves it +-10% at the cap corners.
*   Switch: on-state Q = 1/(w Ron CM/2) >= 30 at 2.7 GHz needs Ron <= 2/(w CM 30) = 24 ohm;
*   10 um at L 0.13 um has ~91 ohm at ss_hot (VDD 1.08, 85 C), so 44 um gives ~21 ohm.
*   Bias resistors: 14 kohm per unit (a bit of 2^k units takes 14k/2^k): the off-state Q of a
*   unit is ~45 (w R C >> 1); the switch node goes back up to VDD with R C ~3-5 ns after its
*   switch opens, for every bit alike; the pull-downs take it down (above).
*   A longer resistor would raise the off Q but adds its own substrate capacitance to the
*   switch node (rsil ~90 aF/um2), which lowers the on/off ratio.
*   Fixed MIM (xfa, xfb) sets the band: code 0 stays above 2.61 GHz at the slow corners
*   (MIM +10%) and code 15 below 2.27 GHz at ff_hot (MIM -10%) (band bench, DR-6). Retuned
*   for the AC-coupled varactor (issue 11), which adds ~0.45 pF diff at mid-scale: 2.03 pF
*   a side became 1.06 pF (36.8 to 26.6 um square, the AC resonance of code 0 back at
*   ~2.72 GHz at tt). Band bench (schematic runs, 2026-12-23): code 0 2.759 / 2.718 / 2.723 /
*   2.816 GHz and code 15 2.150 / 2.088 / 2.088 / 2.224 GHz at tt / ss_cold / ss_hot / ff_hot
*   (before: 2.642 GHz at ss_hot, 2.212 at ff_hot); less of the tank is MIM now, so the cap
*   corners move the band less. With the switch nodes' pull-downs (issue 14): code 0 2.691 GHz
*   at ss_cold (2.693 before), code 15 2.2163 GHz at ff_hot (2.223 before). It goes from each tank node to vss,
*   not across the tank: the coil's halves are uncoupled, and this capacitance puts the
*   tank's common-mode resonance under 2 f0 (the varactor's CC-Cv stacks to its decoupled
*   bias line add to it), so the pair's 2 f0 current pulses no longer flatten the drains'
*   peaks (vco_pair, review RV-1; conduction 154 deg at tt, 162 at ss_hot, 159-170 at ff_hot
*   with the new varactor, startup bench).
*   Asleep the logic holds code 1000: the MSB's switch is on, the rest off; no static path.
*   Junction areas: the kit's defaults from w and ng (as/ad computed).
.subckt cap_bank tank_p tank_n code3 code2 code1 code0 vdd vss
* bit 0: 1 unit(s), a step of 1 x 71 fF diff; driver from code0
xr0d code0 pd0 vss rsil w=0.5u l=60u b=9 ; pull-down line: ~8 kohm with ~30 fF of its own a side (estimates from the kit's 7 ohm/sq and its area and perimeter capacitance); with xq0c pd crosses VDD/2 0.26-0.32 ns after the code (blk_bank, 05:00 UTC), so the pull-downs' current rises over a few common-mode periods
xq0c pd0 vss cap_cmim w=3u l=3u ; 13 fF: the edge, and a load that holds pd against the pull-downs' gate-to-drain kick as their nodes swing (kept from the inverter line, where it held a -0.23 V kick; not rerun on the RC line)
xd0p dl0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 ; d_off: dl rises through 54 fF, g falls 2.5-2.7 ns (ff_hot) to 5.1-5.3 ns (ss_cold) after the code
xd0n dl0 code0 vss vss sg13_lv_nmos w=0.3u l=1.4u ng=1 ; d_on: dl falls through 54 fF, g rises 1.5-1.6 ns (ff_hot) to 2.7 ns (ss_cold) after the code, on nodes at ~0.3-0.4 V
xd0c dl0 vss cap_cmim w=6u l=6u ; 54 fF: sets both delays with xd0p and xd0n
xe0p e0 dl0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; squares dl's slow edges
xe0n e0 dl0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter nMOS
xf0p cb0 e0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; cb, the complement of g, into xg0 and the bias resistors, which draw ~0.15 mA from it (VDD over the resistor, an estimate) as the switch nodes start back up: sized so cb stays near VDD and g falls on time
xf0n cb0 e0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; inverter nMOS, half the pMOS
xg0p g0 cb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; switch gate up: 2u for 1 x 44 um of gate (~60 fF), a ~0.1 ns edge: the switch closes at once on nodes at ~0.3 V
xg0n g0 cb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch gate down, half the pMOS
xr0p m0p cb0 vss rsil w=0.5u l=100u b=9 ; 14 kohm = 14k/1: switch node to cb, RC ~3-5 ns back up to VDD
xr0n m0n cb0 vss rsil w=0.5u l=100u b=9 ; matched to xr0p
xc00p tank_p m0p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc00n tank_n m0n cap_cmim w=10.5u l=10.5u ; matched to xc00p
xs0 m0p g0 m0n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; the bit's switch, 1 x 44 um: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xp0p m0p pd0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; bit 0's pull-down on its shared node m0p (0.7 um a unit: ~0.35 mA (ff_hot) takes a unit's ~0.4 pC from VDD under 0.1 VDD 1.8-1.9 ns after the code, ss_cold 3.1-3.2 ns (05:00 UTC); ~1 fF of junction a unit); off in the off state and in parallel with the on switch, its mismatch plays no part
xp0n m0n pd0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; matched to xp0p
* bit 1: 2 unit(s), a step of 2 x 71 fF diff; driver from code1
xr1d code1 pd1 vss rsil w=0.5u l=60u b=9 ; as bit 0: the edge slows with the bit's pull-down gates, as its current grows
xq1c pd1 vss cap_cmim w=3u l=3u ; as bit 0
xd1p dl1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 ; as bit 0: every bit has the same delays
xd1n dl1 code1 vss vss sg13_lv_nmos w=0.3u l=1.4u ng=1 ; as bit 0
xd1c dl1 vss cap_cmim w=6u l=6u ; as bit 0
xe1p e1 dl1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as bit 0
xe1n e1 dl1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as bit 0
xf1p cb1 e1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; cb, the complement of g, into xg1 and the bias resistors, which draw ~0.3 mA from it (VDD over the resistor, an estimate) as the switch nodes start back up: sized so cb stays near VDD and g falls on time
xf1n cb1 e1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; inverter nMOS, half the pMOS
xg1p g1 cb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; switch gate up: 4u for 2 x 44 um of gate (~120 fF), a ~0.1 ns edge: the switch closes at once on nodes at ~0.3 V
xg1n g1 cb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; switch gate down, half the pMOS
xr1p m1p cb1 vss rsil w=0.5u l=100u b=4 ; 7 kohm = 14k/2: switch node to cb, RC ~3-5 ns back up to VDD
xr1n m1n cb1 vss rsil w=0.5u l=100u b=4 ; matched to xr1p
xc10p tank_p m1p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc10n tank_n m1n cap_cmim w=10.5u l=10.5u ; matched to xc10p
xc11p tank_p m1p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc11n tank_n m1n cap_cmim w=10.5u l=10.5u ; matched to xc11p
xs1 m1p g1 m1n vss sg13_lv_nmos w=88u l=0.13u ng=22 ; the bit's switch, 2 x 44 um: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xp1p m1p pd1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=2 ; bit 1's pull-down on its shared node m1p (0.7 um a unit: ~0.35 mA (ff_hot) takes a unit's ~0.4 pC from VDD under 0.1 VDD 1.8-1.9 ns after the code, ss_cold 3.1-3.2 ns (05:00 UTC); ~1 fF of junction a unit); off in the off state and in parallel with the on switch, its mismatch plays no part
xp1n m1n pd1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=2 ; matched to xp1p
* bit 2: 4 unit(s), a step of 4 x 71 fF diff; driver from code2
xr2d code2 pd2 vss rsil w=0.5u l=60u b=9 ; as bit 0: the edge slows with the bit's pull-down gates, as its current grows
xq2c pd2 vss cap_cmim w=3u l=3u ; as bit 0
xd2p dl2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 ; as bit 0: every bit has the same delays
xd2n dl2 code2 vss vss sg13_lv_nmos w=0.3u l=1.4u ng=1 ; as bit 0
xd2c dl2 vss cap_cmim w=6u l=6u ; as bit 0
xe2p e2 dl2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; squares dl's slow edges; 2u for xf2's 12 um of gate
xe2n e2 dl2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; inverter nMOS, half the pMOS
xf2p cb2 e2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; cb, the complement of g, into xg2 and the bias resistors, which draw ~0.6 mA from it (VDD over the resistor, an estimate) as the switch nodes start back up: sized so cb stays near VDD and g falls on time
xf2n cb2 e2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; inverter nMOS, half the pMOS
xg2p g2 cb2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; switch gate up: 8u for 4 x 44 um of gate (~240 fF), a ~0.1 ns edge: the switch closes at once on nodes at ~0.3 V
xg2n g2 cb2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; switch gate down, half the pMOS
xr2p m2p cb2 vss rsil w=0.5u l=50u b=4 ; 3.5 kohm = 14k/4: switch node to cb, RC ~3-5 ns back up to VDD
xr2n m2n cb2 vss rsil w=0.5u l=50u b=4 ; matched to xr2p
xc20p tank_p m2p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc20n tank_n m2n cap_cmim w=10.5u l=10.5u ; matched to xc20p
xc21p tank_p m2p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc21n tank_n m2n cap_cmim w=10.5u l=10.5u ; matched to xc21p
xc22p tank_p m2p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc22n tank_n m2n cap_cmim w=10.5u l=10.5u ; matched to xc22p
xc23p tank_p m2p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc23n tank_n m2n cap_cmim w=10.5u l=10.5u ; matched to xc23p
xs2 m2p g2 m2n vss sg13_lv_nmos w=176u l=0.13u ng=44 ; the bit's switch, 4 x 44 um: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xp2p m2p pd2 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=4 ; bit 2's pull-down on its shared node m2p (0.7 um a unit: ~0.35 mA (ff_hot) takes a unit's ~0.4 pC from VDD under 0.1 VDD 1.8-1.9 ns after the code, ss_cold 3.1-3.2 ns (05:00 UTC); ~1 fF of junction a unit); off in the off state and in parallel with the on switch, its mismatch plays no part
xp2n m2n pd2 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=4 ; matched to xp2p
* bit 3: 8 unit(s), a step of 8 x 71 fF diff; driver from code3
xr3d code3 pd3 vss rsil w=0.5u l=60u b=9 ; as bit 0: the edge slows with the bit's pull-down gates, as its current grows
xq3c pd3 vss cap_cmim w=3u l=3u ; as bit 0
xd3p dl3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 ; as bit 0: every bit has the same delays
xd3n dl3 code3 vss vss sg13_lv_nmos w=0.3u l=1.4u ng=1 ; as bit 0
xd3c dl3 vss cap_cmim w=6u l=6u ; as bit 0
xe3p e3 dl3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; squares dl's slow edges; 4u for xf3's 24 um of gate
xe3n e3 dl3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; inverter nMOS, half the pMOS
xf3p cb3 e3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; cb, the complement of g, into xg3 and the bias resistors, which draw ~1.2 mA from it (VDD over the resistor, an estimate) as the switch nodes start back up: sized so cb stays near VDD and g falls on time
xf3n cb3 e3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; inverter nMOS, half the pMOS
xg3p g3 cb3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; switch gate up: 16u for 8 x 44 um of gate (~480 fF), a ~0.1 ns edge: the switch closes at once on nodes at ~0.3 V
xg3n g3 cb3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; switch gate down, half the pMOS
xr3p m3p cb3 vss rsil w=0.5u l=25u b=4 ; 1.75 kohm = 14k/8: switch node to cb, RC ~3-5 ns back up to VDD
xr3n m3n cb3 vss rsil w=0.5u l=25u b=4 ; matched to xr3p
xc30p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc30n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc30p
xc31p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc31n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc31p
xc32p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc32n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc32p
xc33p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc33n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc33p
xc34p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc34n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc34p
xc35p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc35n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc35p
xc36p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc36n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc36p
xc37p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc37n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc37p
xs3 m3p g3 m3n vss sg13_lv_nmos w=352u l=0.13u ng=88 ; the bit's switch, 8 x 44 um: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xp3p m3p pd3 vss vss sg13_lv_nmos w=5.6u l=0.13u ng=8 ; bit 3's pull-down on its shared node m3p (0.7 um a unit: ~0.35 mA (ff_hot) takes a unit's ~0.4 pC from VDD under 0.1 VDD 1.8-1.9 ns after the code, ss_cold 3.1-3.2 ns (05:00 UTC); ~1 fF of junction a unit); off in the off state and in parallel with the on switch, its mismatch plays no part
xp3n m3n pd3 vss vss sg13_lv_nmos w=5.6u l=0.13u ng=8 ; matched to xp3p
* fixed part of the tank capacitance, to vss: sets the band (frequency plan, DR-6) and the common mode under 2 f0
xfa tank_p vss cap_cmim w=26.6u l=26.6u ; 1.06 pF to vss: with xfb 0.53 pF diff of fixed MIM (the varactor's CC-coupled pair adds ~0.45 pF diff at mid-scale), and the tank's common mode resonates under 2 f0
xfb tank_n vss cap_cmim w=26.6u l=26.6u ; 1.06 pF to vss, matched to xfa
.ends cap_bank
