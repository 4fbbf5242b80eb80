* bias: cascoded bias mirror with power-down
*
* Ports: iref wake ibt ibuf ipre ic2c vdd vss
*   iref   50 uA from the system's reference, which stays on: a WAKE-driven switch in series
*          gates it (power-down gates the reference); asleep the source goes into compliance
*   wake   CMOS, high = awake
*   ibt    200 uA out, into the tail diode of vco_pair
*   ibuf   50 uA out, into the diode of cml_buf
*   ipre   50 uA out, into the diode of the prescaler (cml_bias)
*   ic2c   25 uA out, into the diode of cml2cmos
*
* Sizing chain (architecture: block 4, budget <= 0.45 mA without IREF, 5 ns to settle):
*   Power-down switch: a transmission gate between the iref pin and A carries IREF awake and
*   opens asleep, so nothing flows in from a reference that stays on; the reference's line
*   then sits at its compliance, and at WAKE its charge flows into A's diode.
*   NMOS input: a low-voltage cascoded diode. IREF enters A, drops I Rn = 0.15 V (tt;
*   0.20 V ss_hot, rsil wcs and 85 C) to B; xn1 (gate B) is the mirror device, xn2 (gate A)
*   its cascode, so VDS(xn1) ~ I Rn, just above its VDSAT (~0.16 V).
*   xn3/xn4 mirror it 1:2 into the pMOS input branch (100 uA).
*   Mirror devices at L 0.2 and 5-6 uA/um (moderate inversion, VDSAT ~0.16 V): at 1.08 V the
*   pMOS branch stacks VSG(xp1) ~0.57 + I Rp 0.2 above Y, and Y must still hold xn4 and xn3
*   in saturation (~0.17 + 0.17 V). Denser devices (first cut: 25 uA/um) put xn3/xn4 and
*   xp1 in triode at ss_hot and the outputs 8-15% low.
*   Cascodes xn2/xn4 at L 0.3: less DIBL, so their VGS hardly moves with the ~0.2 V
*   (ss) to ~0.5 V (ff) difference between their drains (B against Y).
*   PMOS input: the same low-voltage cascode: xp1 (gate X) mirror, xp2 (gate Y) cascode,
*   X - Y = 100 uA x Rp = 0.15 V (tt), so VSD(xp1) ~0.15-0.2 V and an output keeps VDS
*   headroom for a block diode at ~0.55-0.65 V down to VDD = 1.08 V.
*   Unit pMOS 5 um / 0.2 um (one finger) carries 25 uA at VSG ~0.57 V (ss_hot): input 4
*   units (100 uA), ibt 8, ibuf 2, ipre 2, ic2c 1; each with a 5 um / 0.2 um cascode finger.
*   Total 425 uA from VDD (tt); the mirror error runs -3% (ss, the 1.08 V stack leaves
*   xn4 and xp1 at the edge of triode) to +5% (ff_hot, DIBL of the cascodes at 1.32 V).
*   Settling, C dV/I at ss_hot (DR-4), WAKE and IREF rising together:
*     A, B: xn1-xn4 gates ~0.12 pF, charged 0.45-0.65 V by IREF 50 uA         ~1.0 ns
*     X: 17 units of 5u x 0.2u + overlap ~0.2 pF, falls ~0.55 V by 100 uA      ~1.2 ns
*        (once B is up); Y follows X through Rp
*     lines, each charged by its own output once X is down:
*        ibt  vco_pair diode 16u + tail 232u x 0.2u, ~0.6 pF x 0.55 V / 200 uA  ~1.6 ns
*        ibuf cml_buf 2u + 44u x 0.2u, ~0.12 pF x 0.6 V / 50 uA                ~1.4 ns
*        ipre cml_bias 2u + four latch tails 20u x 0.2u, ~0.2 pF x 0.6 V / 50 uA ~2.4 ns
*        ic2c cml2cmos 1u + 3u x 0.2u, ~15 fF x 0.6 V / 25 uA                  ~0.4 ns
*     simulated (benches/blk_bias.sp, ss_hot): outputs within 10% at 3.9 ns after WAKE,
*     the blocks' mirrored currents at 4.4 ns (ibt), 4.1 (ibuf), 4.8 (ipre), 3.8 (ic2c).
*   Output currents over the corners: 194/48.5/48.5/24.2 uA (ss) to 209/52.3/52.3/26.1 uA
*   (ff_hot); supply 413-443 uA.
*   Asleep: the reference switch open, X and Y clamped to VDD, A and B to vss: every gate
*   off, no static path, and no current from the reference.
.subckt bias iref wake ibt ibuf ipre ic2c vdd vss
* power-down of the reference: transmission gate, iref pin to A
xsn iref wake a vss sg13_lv_nmos w=4u l=0.13u ng=1 ; reference switch, nMOS half: A sits at ~0.6-0.75 V, VGS >= 0.33 V at 1.08 V
xsp iref wakeb a vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; pMOS half, gate at 0 awake: VSG = the pin's ~0.7 V, carries the 50 uA at ss_cold
* nMOS input: low-voltage cascoded diode
xrn a b vss rsil w=0.5u l=218u ; Rn 3 kohm: I Rn = 0.15 V (tt), 0.20 V (ss_hot): xn1's VDS at its VDSAT
xn2 b a c vss sg13_lv_nmos w=8u l=0.3u ng=2 ; input cascode, gate at A = B + I Rn; L 0.3 for less DIBL
xn1 c b vss vss sg13_lv_nmos w=8u l=0.2u ng=2 ; input mirror device, 50 uA at 6 uA/um: VDSAT ~0.16 V
* nMOS 1:2 mirror into the pMOS input branch
xn4 y a d vss sg13_lv_nmos w=16u l=0.3u ng=4 ; cascode of the 1:2 mirror, matched to xn2
xn3 d b vss vss sg13_lv_nmos w=16u l=0.2u ng=4 ; 1:2 mirror: 100 uA, the pMOS side's slew current
* pMOS input: low-voltage cascoded diode, 100 uA
xp1 e x vdd vdd sg13_lv_pmos w=20u l=0.2u ng=4 ; pMOS mirror input, 4 units of 5u/0.2u (25 uA each)
xp2 x y e vdd sg13_lv_pmos w=20u l=0.2u ng=4 ; its cascode, gate at Y = X - I Rp
xrp x y vss rsil w=0.5u l=109u ; Rp 1.5 kohm: 100 uA x 1.5k = 0.15 V (tt), 0.2 V (ss_hot) between mirror and cascode gates
* outputs: mirror + cascode each, units of 5u/0.2u
xpo1 f1 x vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8 ; ibt: 8 units, 200 uA
xpc1 ibt y f1 vdd sg13_lv_pmos w=40u l=0.2u ng=8 ; ibt cascode
xpo2 f2 x vdd vdd sg13_lv_pmos w=10u l=0.2u ng=2 ; ibuf: 2 units, 50 uA
xpc2 ibuf y f2 vdd sg13_lv_pmos w=10u l=0.2u ng=2 ; ibuf cascode
xpo3 f3 x vdd vdd sg13_lv_pmos w=10u l=0.2u ng=2 ; ipre: 2 units, 50 uA
xpc3 ipre y f3 vdd sg13_lv_pmos w=10u l=0.2u ng=2 ; ipre cascode
xpo4 f4 x vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 ; ic2c: 1 unit, 25 uA
xpc4 ic2c y f4 vdd sg13_lv_pmos w=5u l=0.2u ng=1 ; ic2c cascode
* power-down clamps
xcx x wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; X to VDD asleep: pMOS mirrors off
xcy y wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Y to VDD asleep: cascodes off
xca a wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; A to vss asleep
xcb b wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; B to vss asleep: nMOS mirrors off
xinp wakeb wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; wake inverter: two small clamp gates and the 8 um switch gate
xinn wakeb wake vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; wake inverter
.ends bias
