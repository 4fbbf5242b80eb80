* bias: cascoded bias mirror with power-down
*
* Ports: iref wake ibt ipre ic2c code3 code2 code1 code0 vdd vss
*   iref   50 uA from the system's reference, which stays on: a WAKE-driven switch in series
*          gates it (power-down gates the reference); asleep the source goes into compliance
*   wake   CMOS, high = awake
*   ibt    155 uA + 8 uA x code out (155 to 275 uA, 219 at code 1000), into the tail
*          diode of vco_pair
*   code3..0  the band's code (CMOS): ibt follows the tank's capacitance (RV-8)
*   ipre   50 uA out, into cml_bias, the CML chain's tail bias (the buffer's and the
*          prescaler's: its replica loop sets their current, this line its amplifier's)
*   ic2c   25 uA out, into the diode of cml2cmos
*
* Sizing chain (architecture: block 4, budget <= 0.45 mA without IREF, 5 ns to settle):
*   Power-down switch: a transmission gate between the iref pin and A carries IREF awake and
*   opens asleep, so nothing flows in from a reference that stays on; the reference's line
*   then sits at its compliance, and at WAKE its charge flows into A's diode.
*   NMOS input: a low-voltage cascoded diode. IREF enters A, drops I Rn = 0.2 V (tt) to B;
*   xn1 (gate B) is the mirror device, xn2 (gate A) its cascode, so VDS(xn1) ~0.2 V.
*   xn3/xn4 mirror it 1:2 into the pMOS input branch (100 uA).
*   Matching: ibt's spread under mismatch is set by this nMOS mirror. At L 0.2 um (8u/16u,
*   weak inversion) ibt read sigma 5.7% (11.4 uA) over 20 seeds at tt (a private deck of
*   this block into the cascoded tail input, not kept), and IB's sigma at
*   ss_cold was 5.9% (the startup bench's amplitude follows it one for one); L 1 um
*   (10u/20u) gives 1.9% (blk_bias, 10 seeds; the row bias_ibt_mismatch). The pMOS mirror
*   at L 0.2 adds little (L 1 there moved sigma from 11.4 to 11.2 uA).
*   Cascodes xn2/xn4 at L 0.5: less DIBL, so their VGS moves less with the ~0.35 V (ss) to
*   ~0.75 V (ff) of xn4's drain (Y) against xn2's (B).
*   PMOS input: the same low-voltage cascode: xp1 (gate X) mirror, xp2 (gate Y) cascode,
*   X - Y = 100 uA x Rp = 0.15 V (tt), so VSD(xp1) ~0.15 V and an output keeps headroom for
*   a block input at ~0.6-0.72 V (the tail mirror's cascode gate at ss) down to VDD = 1.08 V.
*   Unit pMOS 10 um / 0.2 um (two fingers) at 25 uA: 2.5 uA/um keeps VSG low at ss_cold
*   (5 um units put xn4 at VDS 0.14 V there and ibt 4.5% low); input 4 units (100 uA),
*   ibt 6.2 plus the code's 0.25 to 2 units (below), ipre 2, ic2c 1; each with a
*   like cascode. Cascodes at L 0.4 took the
*   pMOS mirror's error from +-1.4% to +-0.6% but tripled the gate on Y and slowed the lines
*   to 11.2 ns (ss_hot): not taken.
*   ibt over the corners at 8 units, before the line followed the code (benches/blk_bias.sp,
*   into the cascoded tail input): 196.2
*   (ss_cold), 196.6 (ss_hot), 201.6 (tt), 207.1 uA (ff_hot): -2.7% to +2.7% (the first
*   cut's sizes gave 191.4 to 208.4 into the same input, -4.5% to +4.2%).
*   Total 379 (ss) to 401 uA (ff_hot) from VDD (blk_bias, 2026-12-24 23:20 UTC).
*   Settling (benches/blk_bias.sp, 2026-12-24 23:20 UTC, WAKE and the reference's line, no
*   precharge): the blocks' mirrored currents within 10% of final at 7.3 ns after WAKE at ss_hot, 5.5 ns at
*   tt; the L 1 um mirror's gates on B (~0.4 pF) charge from IREF through Rn and set the
*   pace (3.8 ns with the first cut's L 0.2 um devices). The tail's own wake-edge precharge
*   (vco_pair) carries the core over it.
*   Asleep: the reference switch open, X and Y clamped to VDD, A and B to vss: every gate
*   off, no static path, and no current from the reference.
.subckt bias iref wake ibt ipre ic2c code3 code2 code1 code0 vdd vss
* power-down of the reference: transmission gate, iref pin to A
xsn iref wake a vss sg13_lv_nmos w=4u l=0.13u ng=1 ; reference switch, nMOS half: A sits at ~0.6-0.75 V, VGS >= 0.33 V at 1.08 V
xsp iref wakeb a vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; pMOS half, gate at 0 awake: VSG = the pin's ~0.7 V, carries the 50 uA at ss_cold
* nMOS input: low-voltage cascoded diode
xrn a b vss rsil w=0.5u l=290u ; Rn 4 kohm: I Rn = 0.2 V (tt): xn1's and xn3's VDS 0.17-0.23 V, off the triode edge; 5 kohm squeezed xn2 at ss_hot
xn2 b a c vss sg13_lv_nmos w=8u l=0.5u ng=2 ; input cascode, gate at A = B + I Rn; L 0.5 for less DIBL
xn1 c b vss vss sg13_lv_nmos w=10u l=1u ng=2 ; input mirror device, 50 uA: L 1 um for matching (at L 0.2 this mirror alone gave ibt a 5.7% sigma)
* nMOS 1:2 mirror into the pMOS input branch
xn4 y a d vss sg13_lv_nmos w=16u l=0.5u ng=4 ; cascode of the 1:2 mirror, matched to xn2
xn3 d b vss vss sg13_lv_nmos w=20u l=1u ng=4 ; 1:2 mirror: 100 uA, the pMOS side's slew current; L 1 um as xn1
* pMOS input: low-voltage cascoded diode, 100 uA
xp1 e x vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8 ; pMOS mirror input, 4 units of 10u/0.2u (25 uA each)
xp2 x y e vdd sg13_lv_pmos w=40u l=0.2u ng=8 ; its cascode, gate at Y = X - I Rp
xrp x y vss rsil w=0.5u l=109u ; Rp 1.5 kohm: 100 uA x 1.5k = 0.15 V (tt), 0.2 V (ss_hot) between mirror and cascode gates
* outputs: mirror + cascode each, units of 5u/0.2u
* ibt follows the tank's capacitance (RV-8): C_diff ~ C0 + code x C_LSB with C0 / C_LSB ~ 24.5
* (frequency plan: 1.69 pF at code 0, 69 fF a step), so that A ~ IB Rp ~ IB / C holds over
* the band. 6.25 uA a step (proportional to C) left the slow corners at code 15, VTUNE 0
* (2.01 GHz with the centred varactor's full capacitance) at 0.374 V (ss_hot) and 0.384 V
* (ss_cold): 8 uA a step, 155 uA at code 0, 219 at 1000, 275 at 15, leans towards the low
* codes' smaller Rp; the amplitude limiter (amp_ctl) takes what the corners and VTUNE leave over
xpo1 f1 x vdd vdd sg13_lv_pmos w=62u l=0.2u ng=12 ; ibt base: 6.2 units of 10u/0.2u, 155 uA
xpc1 ibt y f1 vdd sg13_lv_pmos w=62u l=0.2u ng=12 ; ibt base cascode
xk0 s0 cb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; bit 0 switch, on when code0 is high
xq0 g0 x s0 vdd sg13_lv_pmos w=3.2u l=0.2u ng=1 ; bit 0: 8 uA (6.25 left ss at code 15, VTUNE 0, 2.01 GHz, at 0.374 V with the centred varactor)
xr0 ibt y g0 vdd sg13_lv_pmos w=3.2u l=0.2u ng=1 ; bit 0 cascode
xk1 s1 cb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; bit 1 switch
xq1 g1 x s1 vdd sg13_lv_pmos w=6.4u l=0.2u ng=1 ; bit 1: 16 uA
xr1 ibt y g1 vdd sg13_lv_pmos w=6.4u l=0.2u ng=1 ; bit 1 cascode
xk2 s2 cb2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; bit 2 switch
xq2 g2 x s2 vdd sg13_lv_pmos w=12.8u l=0.2u ng=2 ; bit 2: 32 uA
xr2 ibt y g2 vdd sg13_lv_pmos w=12.8u l=0.2u ng=2 ; bit 2 cascode
xk3 s3 cb3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; bit 3 switch
xq3 g3 x s3 vdd sg13_lv_pmos w=25.6u l=0.2u ng=4 ; bit 3: 64 uA
xr3 ibt y g3 vdd sg13_lv_pmos w=25.6u l=0.2u ng=4 ; bit 3 cascode
xi0p cb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; code inverters for the bit switches
xi0n cb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter nMOS, half the pMOS for a balanced edge; the code is static during a gate
xi1p cb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; inverts code1 for bit 1's pMOS switch; minimum size: it drives one switch gate (2 to 16 um)
xi1n cb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter nMOS, half the pMOS for a balanced edge; the code is static during a gate
xi2p cb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; inverts code2 for bit 2's pMOS switch; minimum size: it drives one switch gate (2 to 16 um)
xi2n cb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter nMOS, half the pMOS for a balanced edge; the code is static during a gate
xi3p cb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; inverts code3 for bit 3's pMOS switch; minimum size: it drives one switch gate (2 to 16 um)
xi3n cb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter nMOS, half the pMOS for a balanced edge; the code is static during a gate
xpo3 f3 x vdd vdd sg13_lv_pmos w=20u l=0.2u ng=4 ; ipre: 2 units, 50 uA
xpc3 ipre y f3 vdd sg13_lv_pmos w=20u l=0.2u ng=4 ; ipre cascode
xpo4 f4 x vdd vdd sg13_lv_pmos w=10u l=0.2u ng=2 ; ic2c: 1 unit, 25 uA
xpc4 ic2c y f4 vdd sg13_lv_pmos w=10u l=0.2u ng=2 ; ic2c cascode
* power-down clamps
xcx x wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; X to VDD asleep: pMOS mirrors off
xcy y wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Y to VDD asleep: cascodes off
xca a wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; A to vss asleep
xcb b wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; B to vss asleep: nMOS mirrors off
xinp wakeb wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; wake inverter: two small clamp gates and the 8 um switch gate
xinn wakeb wake vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; wake inverter
.ends bias
