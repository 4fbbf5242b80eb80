* vco_pair: NMOS class-C cross pair, RB-CB gate coupling, cascoded tail mirror with CTAIL, wake gate
*
* Ports: tank_p tank_n vbias vcm ibt wake vdd vss
*   tank_p/n  drains, on the tank (centre tap at VDD)
*   vbias     gate bias from the start-up stage, fed to each gate through RB
*   vcm       common source (tail node), sensed by the start-up stage
*   ibt       the bias block's tail line into the tail mirror, 155 uA + 8 uA x code (219 uA at 1000; 0 asleep)
*   wake      CMOS, high = awake
*
* Sizing chain (architecture, block 1; start-up paper, section II; review RV-1, RV-2).
* Figures from the startup bench: 'schematic' from signoff sim runs while sizing, 'drawn'
* from the signoff run of 2026-12-23 06:11 UTC with this cell extracted; estimates are marked.
*   Class C: amplitude A = (i1/IB) IB Rp/2, i1 the fundamental of i(drain p) - i(drain n).
*   The pair conducts in pulses when its gate swing is large against the VGS span from 10%
*   to 100% of its peak current; the loop (start-up stage) then sets VBIAS - VCM under the
*   pair's threshold. Two things set the pulse width here:
*   - the tank's common mode: the coil halves are uncoupled, so each drain sees 1 nH to VDD;
*     with only device capacitance to ground the common mode resonated near 2 f0, and the
*     pair's 2 f0 current pulses flattened the single-ended drain (so the gate) peaks:
*     200-210 deg of conduction at any pair width (240, 360, 480 um, ideal 2.7 mA tail, tt).
*     The bank's fixed MIM now goes from each drain to vss (cap_bank: xfa, xfb, 2.03 pF
*     each), which puts that resonance at ~2.8 GHz, under 2 f0: 162 deg at 240 um.
*   - the pair's strength against IB and the gate swing: 240 / 360 / 480 um conducted
*     162 / 156 / 153 deg (ideal 2.7 mA tail, tt); 360 um with CB 3.2 pF is taken (480 um
*     needs CB 3.2 pF and RB 0.8 kohm for the same RB-CB pole; its drain and gate
*     capacitance and RB's load cost more Rp than its narrower pulses give: A 0.493 V
*     against 0.521 V at 360 um).
*   Result (startup, code 1000, VTUNE mid, drawn): conduction 157.4 deg, i1/IB 1.62 at tt;
*   157.4 / 168.5 / 156.9 deg and 1.63 / 1.57 / 1.63 at ss_cold / ss_hot / ff_hot (class B
*   before: 200 deg, 1.36).
*   Pair 360 um at L 0.13 um: gate capacitance 0.41 pF on (VGS 0.55 V), 0.30 pF off (AC, tt).
*   CB 3.2 pF = 7.8 x Cgs(on): the gate swing is 0.85-0.88 of the drain's.
*   RB 1 kohm: RB (CB + Cgs) = 3.6 ns, a 44 MHz pole by RC. The loop bench (RV-3, drawn)
*   reads the bias loop first order at every corner, unity gain 10.9 to 18.1 MHz, no
*   overshoot. The pair alone, off, puts 2.6 to 3.5 kohm diff on the tank at 2.44 GHz
*   (benches/pair_ac.sp on the drawn leaf), RB's loss through CB.
*   Tail: a low-voltage cascoded mirror, as in the bias block, so IB/ibt holds over VCM
*   (RV-2): ibt enters A (the cascodes' gates) and drops ibt Rc = 0.13 V to B (the mirror
*   gates, the diode cascode's drain), so the diode and the tail sit at VDS 0.15-0.18 V with
*   their cascodes (L 0.3 um: 90 mV less VGS than L 0.13 um at ss_cold, so A stays at
*   0.59-0.72 V, inside the bias block's output compliance) taking the rest.
*   12.75 x the diode (51 against 4 fingers): IB/ibt 12.45 (ss_cold, ss_hot) to 12.85
*   (ff_hot) while oscillating, VCM 0.30 to 0.53 V (was 14.7 to 19.8 with the diode's drain
*   dropped by a resistor). DC sweep of the mirror alone: 12.7 to 13.1 for VCM 0.35 to 0.6 V
*   at every corner, 2% lower at 0.30 V (compliance VDS(tail) + VDSAT(cascode) ~0.25 V).
*   IB 2.44 (ss) / 2.55 (tt) / 2.66 mA (ff_hot) (drawn): the rest of its spread is ibt's,
*   196 to 207 uA from the bias block.
*   The ratio sets the amplitude between two bounds (RV-2): 0.435 V at ss_hot (>= 0.40) and
*   the tank node's peak 1.598 V at ff_hot, VTUNE = VDD (< 1.6 V, the sg13_lv cards' limit)
*   (drawn); on the schematic 12.75 against 13 moved the peak from 1.602 to 1.596 V.
*   CTAIL 7.5 pF: ripple IB T0/(4 CTAIL) = 2.68m x 412p / 30p = 37 mV <= 50 mV (ff_hot).
*   Wake path (DR-4): A and B carry ~1.5 pF of gate (tail, diode, cascodes); charged by ibt
*   alone they took ~4 ns after the bias block's own ~3 ns (bias_ns 6.8 ns tt, 7.6 ss_cold)
*   while the 1 mV kick decayed with the idle tank. CP (2.4 pF, at VDD asleep) shares its
*   charge onto A at WAKE: bias_ns 2.2 (tt), 4.6 (ss_cold), 4.5 (ss_hot), 1.1 (ff_hot);
*   start-up 9.7 / 14.2 / 16.5 / 10.6 ns (drawn). vcm 7.5 pF from ~1 V asleep on IB: ~2 ns.
*   Asleep: A is clamped to vss (B follows through Rc), the footers open the tail's and the
*   diode's sources (they stack with the off devices), CP's switch is off, vbias is held at
*   VDD by the start-up stage: no static path.
* Junction areas: the kit's defaults from w and ng (as = ad = 0: computed per finger).
.subckt vco_pair tank_p tank_n vbias vcm ibt wake vdd vss
* cross pair: each gate AC-coupled to the opposite drain
xm1 tank_p gp vcm vss sg13_lv_nmos w=360u l=0.13u ng=90 ; pair: 360 um against IB 2.5 mA, class-C pulses of 162 deg at tt (1.6 x IB fundamental); 4 um fingers
xm2 tank_n gn vcm vss sg13_lv_nmos w=360u l=0.13u ng=90 ; pair: matched to xm1, separate instance
xcb1 tank_n gp cap_cmim w=46.2u l=46.2u ; CB 3.2 pF, 7.8 Cgs (0.41 pF on): gate swing 0.85-0.88 of the drain's
xcb2 tank_p gn cap_cmim w=46.2u l=46.2u ; CB 3.2 pF, matched to xcb1
xrb1 vbias gp vss rsil w=0.5u l=72u ; RB 1.0 kohm: RB(CB+Cgs) = 3.6 ns, pole 44 MHz
xrb2 vbias gn vss rsil w=0.5u l=72u ; RB 1.0 kohm, matched to xrb1
* tail mirror: low-voltage cascode; A = ibt (cascode gates), B = tb (mirror gates)
xrc ibt tb vss rsil w=0.5u l=46u ; Rc 0.65 kohm: ibt Rc = 0.13 V sets the mirror devices' VDS to 0.15-0.18 V (DC, four corners)
xmdc tb ibt dd vss sg13_lv_nmos w=16u l=0.3u ng=4 ; diode cascode: the diode's VDS = B + ibt Rc - VGS, as the tail's; L 0.3: 90 mV less VGS than L 0.13 (ss_cold)
xmd dd tb sd vss sg13_lv_nmos w=16u l=0.2u ng=4 ; mirror input: sized at 200 uA (12.5 uA/um); the code-keyed line gives it 155 to 275 uA; 4 um fingers as the tail
xmt td tb st vss sg13_lv_nmos w=204u l=0.2u ng=51 ; tail: 12.75 x xmd, IB 2.5 mA (tt): amplitude >= 0.40 V at ss_hot, tank peak <= 1.6 V at ff_hot; VDSAT ~0.10 V
xmtc vcm ibt td vss sg13_lv_nmos w=204u l=0.3u ng=51 ; tail cascode, 12.75 x xmdc: holds the tail's VDS at the diode's for VCM >= 0.30 V
xftt st wk vss vss sg13_lv_nmos w=115u l=0.13u ng=26 ; tail footer, 12.75 x xftd: ~6 ohm, 15 mV at IB; asleep it stacks with the tail and cuts its leakage
xftd sd wk vss vss sg13_lv_nmos w=9u l=0.13u ng=2 ; diode footer: the same current density as xftt, so the mirror sees equal drops
xct vcm vss cap_cmim w=71u l=71u ; CTAIL 7.5 pF: ripple IB T0/(4 CTAIL) <= 37 mV (ff_hot) against 50 mV
* wake gate: asleep the clamp holds the cascode gates (and through Rc the mirror gates) at
* vss and the footers open the tail and diode sources
xcl ibt wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamp: mirror and cascode gates to vss asleep (the bias line is off then)
* wake-edge precharge (DR-4): asleep CP sits at VDD; at WAKE it shares its charge onto A (and
* through Rc onto B), which lands the mirror's gates near their final level at once instead
* of after ~4 ns of charging by ibt; the bias line then trims them (pMOS switch: an nMOS one
* stops at VDD - VT, ~0.5 V at ss, under A's 0.72 V)
xpcp pc wake vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; charges CP to VDD asleep, off awake
xpcs ibt wakeb pc vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; shares CP onto A at WAKE (~0.2 ns), stays on awake
xcp pc vss cap_cmim w=40u l=40u ; CP 2.4 pF against ~1.5 pF on A and B: A lands near its 0.59-0.72 V; 1.8 pF left ss_hot 1.7 ns slower, 3.6 pF overshot A at ff_hot (start-up 22 ns)
* local wake inverter
xinp wakeb wake vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; wake inverter, drives the clamp and the second inverter
xinn wakeb wake vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; wake inverter
xibp wk wakeb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; second inverter: drives the footers' 0.3 pF of gate in ~0.1 ns
xibn wk wakeb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; second inverter nMOS
.ends vco_pair
