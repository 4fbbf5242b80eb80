* varactor: AC-coupled pMOS inversion-mode varactor pair for the chirp PLL, with its own
* channel bias (architecture: block 3; design review RV-6)
*
* Ports: tank_p tank_n vtune wake vdd vss
*   vtune  0..VDD, mid-scale VDD/2: through rg to the gates, nothing else (no DC current)
*   wake   CMOS, high = awake: the bias line vb is on only then
*
* Each side: tank - CC - gate (g) - pMOS gate oxide - channel, source/drain and n-well on vb.
* The gates sit at VTUNE (rg, no DC current); vb = VDD/2 + VSG(mid), from a pMOS follower
* on a VDD/2 divider, so VSG = vb - VTUNE crosses the C-V step's middle at VTUNE = VDD/2 and
* the gain is positive (VTUNE up: less inversion, less C, higher f). With the gates on the
* tank (DC at VDD) the step sat at VTUNE ~ VDD - VT (RV-6).
*
* Sizing chain (chirp plan: codes with mid-scale 2.39-2.475 GHz reach 2.400 GHz at
* 0.1 VDD and 2.4835 GHz at 0.9 VDD: C_diff +131 fF down and -164 fF up from mid-scale).
*   Device: pMOS with bulk on source/drain (no body effect), L 0.3 um. Small-signal C-V at
*   2.4 GHz, 10 um: 13.5 fF (VSG <= 0.15 V) to 37.0 fF (inverted), middle of the step at
*   VSG 0.391 V (tt), 0.459 (ss_cold), 0.404 (ss_hot), 0.310 (ff_hot), 0.366 V (ff_cold).
*   L 0.5 um steps 3.4x against 2.7x but its channel Q (hand estimate, distributed channel
*   R / 12, holes) is ~9 at 2.4 GHz against ~25 at 0.3 um; the kit's quasi-static model
*   shows no channel loss, so Q is not simulated. The nMOS (channel on VTUNE, gates from a
*   level) needs VDD/2 + VGS with body effect, 1.04 V at ss_cold (1.08 V): no headroom.
*   Size: with CC in series, the tank sees CC Cv/(CC + Cv) per side, half of it
*   differentially. The C-V averaged over the gate's +-0.16 V swing (the seed's effective
*   capacitance, a sin^2-weighted mean) gave, for 800 um and CC 3.2 pF, ~160 fF diff down
*   and ~200 fF up from mid-scale at every corner (estimate). Measured oscillating (tune
*   bench, in-window codes): f(0.9) - f(0.1) = 186 to 228 MHz; margins against the plan
*   >= 31.9 MHz down (tt, code 6) and >= 25.7 MHz up (ss_hot, code 6).
*   The step is sharp: the gain sits between 0.3 and 0.7 VDD (530-690 MHz/V at its
*   peak) and is flat, slightly negative at 0.8-0.9 VDD (accumulation's start), at the ends.
*   CC 3.2 pF ~ 1.6 Cv at mid-scale: the gate carries 0.6 of the tank's swing; a larger CC
*   slows rg's settling for the same loss (below).
*   rg 2.0 kohm: the tank sees it through CC as rg (1 + Cv/CC)^2 ~ 5.2 kohm a side, 10 kohm
*   diff against the tank's ~300 ohm: ~3% of the amplitude. VTUNE reaches the gates with
*   rg (CC + Cv) ~ 10 ns at tt, ~14 ns at ss_hot (a 11-16 MHz pole in the PLL's path).
* Bias line vb: VDD/2 from xrd1/xrd2 (wake-gated), the follower xf (its n-well on vb, L as
*   the varactor's) lifts it by its VSG, which tracks the C-V step's middle: vb - VDD/2
*   against it +1 (tt), -18 (ss_cold), -30 (ss_hot), +15 (ff_hot), +29 mV (ff_cold) (vb
*   from the tune bench against the C-V middle by AC)
*   (the follower runs at the current xrs gives it, (VDD/2 - VSG)/xrs, 80 uA at ss to
*   320 uA at ff). vb holds no DC load (the varactor is a capacitor): its level does not
*   depend on VTUNE. Asleep the divider is open, vm and vb rise to VDD through the
*   resistors and the follower is off (VSG 0): no static path (sleep bench, ff_hot: 3.51 uA
*   for the macro, 3.30 before). At WAKE vb falls 0.1-0.35 V and settles in ~10 ns (tt,
*   ff_hot) to ~15 ns (ss_hot), vm's divider on the follower's gate setting the pace;
*   through Cv that kicks the gates down by up to 0.11 V (ff_hot), which rg restores with
*   ~10-14 ns: the frequency is within ~1 MHz 40-50 ns after WAKE (tune bench). The gates
*   themselves sit at VTUNE asleep and awake.
.subckt varactor tank_p tank_n vtune wake vdd vss
* the varactor pair: gates AC-coupled to the tank, biased from vtune
xccp tank_p gp cap_cmim w=46.2u l=46.2u ; CC 3.2 pF ~1.6 Cv(mid): 0.6 of the tank's swing on the gate
xccn tank_n gn cap_cmim w=46.2u l=46.2u ; CC 3.2 pF, matched to xccp
xrgp vtune gp vss rsil w=0.5u l=140u ; rg 2.0 kohm: 10 kohm diff through CC (~3% of Rp), VTUNE to the gate in ~10 ns
xrgn vtune gn vss rsil w=0.5u l=140u ; rg 2.0 kohm, matched to xrgp
xvp vb gp vb vb sg13_lv_pmos w=800u l=0.3u ng=200 ; 1.1 to 3.0 pF over the C-V: with CC ~160 fF diff down and ~200 fF up from mid-scale; 4 um fingers
xvn vb gn vb vb sg13_lv_pmos w=800u l=0.3u ng=200 ; matched to xvp, separate instance
* the channel bias vb = VDD/2 + VSG(mid)
xrd1 vdd vm vss rsil w=0.5u l=850u ; divider 12 kohm a leg: vm = VDD/2, ~50 uA awake; vm settles in ~4 ns on the follower's gate
xrd2 vm vf vss rsil w=0.5u l=850u ; matched to xrd1
xnf vf wake vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; divider's footer: open asleep; ~80 ohm awake, vm ~2 mV over VDD/2
xf vss vm vb vb sg13_lv_pmos w=400u l=0.3u ng=100 ; follower: its VSG at 80-320 uA tracks the varactor's C-V middle within -30/+29 mV (five corners)
xrs vdd vb vss rsil w=0.5u l=86u ; 1.2 kohm: the follower's current, and vb's pull to VDD asleep and up after the gates pull it down
xcd vb vss cap_cmim w=36.5u l=36.5u ; 2 pF on vb: the pair's 2 f0 common-mode charge
.ends varactor
