* cap_bank: 4-bit binary MIM coarse bank with NMOS switches (architecture: block 3)
*
* Ports: tank_p tank_n code3 code2 code1 code0 vdd vss
*   code3..0  CMOS, high = switch on = capacitance added = lower frequency (code 0 is the
*             highest frequency, code 15 the lowest)
*
* Each LSB unit is a MIM pair in series through one NMOS switch: tank_p - CM - mp - SW - mn -
* CM - tank_n. Bit k has 2^k identical units (separate instances, no m, so each draws its own
* mismatch); the units of one bit share their switch nodes mp/mn, which a pair of rsil
* resistors biases to the inverted code bit: at VDD when off (junctions reverse-biased), at 0
* when on (full VGS). No static current in any state.
*
* Sizing chain (frequency plan: LSB 69 fF diff, bank ~1.04 pF; Q >= 30 at 2.7 GHz):
*   Unit characterised by AC at 2.7 GHz (tt): the off state is CM in series with the
*   switch's junction and overlap and the bias resistors' own substrate capacitance, so the
*   step is CM/2 less that: CM 10.5 um square (165 fF) with a 44 um switch steps ~71 fF diff
*   (AC of the bank, tt: 15 steps of 71.4 fF), and MIM moves it +-10% at the cap corners.
*   Switch: on-state Q = 1/(w Ron CM/2) >= 30 at 2.7 GHz needs Ron <= 2/(w CM 30) = 24 ohm;
*   10 um at L 0.13 um has ~91 ohm at ss_hot (VDD 1.08, 85 C), so 44 um gives ~21 ohm.
*   Bias resistors: 14 kohm per unit (a bit of 2^k units takes 14k/2^k): the off-state Q of a
*   unit is ~45 (w R C >> 1), and the switch node settles with R C ~ 14k x 0.35 pF = 5 ns,
*   for every bit alike, so a code step settles in a few ns (architecture: calibration).
*   A longer resistor would raise the off Q but adds its own substrate capacitance to the
*   switch node (rsil ~90 aF/um2), which lowers the on/off ratio.
*   Fixed MIM (xfa, xfb) sets the band: code 0 stays above 2.61 GHz at the slow corners
*   (MIM +10%) and code 15 below 2.27 GHz at ff_hot (MIM -10%) (band bench, DR-6). Retuned
*   for the AC-coupled varactor (issue 11), which adds ~0.45 pF diff at mid-scale: 2.03 pF
*   a side became 1.06 pF (36.8 to 26.6 um square, the AC resonance of code 0 back at
*   ~2.72 GHz at tt). Band bench (schematic runs, 2026-12-23): code 0 2.759 / 2.718 / 2.723 /
*   2.816 GHz and code 15 2.150 / 2.088 / 2.088 / 2.224 GHz at tt / ss_cold / ss_hot / ff_hot
*   (before: 2.642 GHz at ss_hot, 2.212 at ff_hot); less of the tank is MIM now, so the cap
*   corners move the band less. It goes from each tank node to vss,
*   not across the tank: the coil's halves are uncoupled, and this capacitance puts the
*   tank's common-mode resonance under 2 f0 (the varactor's CC-Cv stacks to its decoupled
*   bias line add to it), so the pair's 2 f0 current pulses no longer flatten the drains'
*   peaks (vco_pair, review RV-1; conduction 154 deg at tt, 162 at ss_hot, 159-170 at ff_hot
*   with the new varactor, startup bench).
*   Asleep the logic holds code 1000: the MSB's switch is on, the rest off; no static path.
*   Junction areas: the kit's defaults from w and ng (as/ad computed).

.subckt cap_bank tank_p tank_n code3 code2 code1 code0 vdd vss
* bit 0: 1 unit(s), a step of 1 x 71 fF diff
xi0p cb0 code0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; inverts code0 for the switch-node bias
xi0n cb0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; inverter nMOS
xr0p m0p cb0 vss rsil w=0.5u l=100u b=9 ; 14 kohm = 14k/1: switch node to the inverted bit, RC ~5 ns
xr0n m0n cb0 vss rsil w=0.5u l=100u b=9 ; matched to xr0p
xc00p tank_p m0p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc00n tank_n m0n cap_cmim w=10.5u l=10.5u ; matched to xc00p
xs00 m0p code0 m0n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
* bit 1: 2 unit(s), a step of 2 x 71 fF diff
xi1p cb1 code1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; inverts code1 for the switch-node bias
xi1n cb1 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; inverter nMOS
xr1p m1p cb1 vss rsil w=0.5u l=100u b=4 ; 7 kohm = 14k/2: switch node to the inverted bit, RC ~5 ns
xr1n m1n cb1 vss rsil w=0.5u l=100u b=4 ; matched to xr1p
xc10p tank_p m1p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc10n tank_n m1n cap_cmim w=10.5u l=10.5u ; matched to xc10p
xs10 m1p code1 m1n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xc11p tank_p m1p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc11n tank_n m1n cap_cmim w=10.5u l=10.5u ; matched to xc11p
xs11 m1p code1 m1n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
* bit 2: 4 unit(s), a step of 4 x 71 fF diff
xi2p cb2 code2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; inverts code2 for the switch-node bias
xi2n cb2 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; inverter nMOS
xr2p m2p cb2 vss rsil w=0.5u l=50u b=4 ; 3.5 kohm = 14k/4: switch node to the inverted bit, RC ~5 ns
xr2n m2n cb2 vss rsil w=0.5u l=50u b=4 ; matched to xr2p
xc20p tank_p m2p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc20n tank_n m2n cap_cmim w=10.5u l=10.5u ; matched to xc20p
xs20 m2p code2 m2n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xc21p tank_p m2p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc21n tank_n m2n cap_cmim w=10.5u l=10.5u ; matched to xc21p
xs21 m2p code2 m2n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xc22p tank_p m2p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc22n tank_n m2n cap_cmim w=10.5u l=10.5u ; matched to xc22p
xs22 m2p code2 m2n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xc23p tank_p m2p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc23n tank_n m2n cap_cmim w=10.5u l=10.5u ; matched to xc23p
xs23 m2p code2 m2n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
* bit 3: 8 unit(s), a step of 8 x 71 fF diff
xi3p cb3 code3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; inverts code3 for the switch-node bias
xi3n cb3 code3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; inverter nMOS
xr3p m3p cb3 vss rsil w=0.5u l=25u b=4 ; 1.75 kohm = 14k/8: switch node to the inverted bit, RC ~5 ns
xr3n m3n cb3 vss rsil w=0.5u l=25u b=4 ; matched to xr3p
xc30p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc30n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc30p
xs30 m3p code3 m3n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xc31p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc31n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc31p
xs31 m3p code3 m3n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xc32p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc32n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc32p
xs32 m3p code3 m3n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xc33p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc33n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc33p
xs33 m3p code3 m3n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xc34p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc34n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc34p
xs34 m3p code3 m3n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xc35p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc35n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc35p
xs35 m3p code3 m3n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xc36p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc36n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc36p
xs36 m3p code3 m3n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
xc37p tank_p m3p cap_cmim w=10.5u l=10.5u ; unit CM 165 fF: ~72 fF diff step with the switch's off capacitance
xc37n tank_n m3n cap_cmim w=10.5u l=10.5u ; matched to xc37p
xs37 m3p code3 m3n vss sg13_lv_nmos w=44u l=0.13u ng=11 ; unit switch: Ron CM fixed, Q >= 30 at 2.7 GHz, ss_hot
* fixed part of the tank capacitance, to vss: sets the band (frequency plan, DR-6) and the common mode under 2 f0
xfa tank_p vss cap_cmim w=26.6u l=26.6u ; 1.06 pF to vss: with xfb 0.53 pF diff of fixed MIM (the varactor's CC-coupled pair adds ~0.45 pF diff at mid-scale), and the tank's common mode resonates under 2 f0
xfb tank_n vss cap_cmim w=26.6u l=26.6u ; 1.06 pF to vss, matched to xfa
.ends cap_bank
