* bias: cascoded bias mirror with power-down
*
* Ports: iref wake ibt ibuf ipre ic2c vdd vss
*   iref   50 uA from the bench's reference (gated off asleep by the bench)
*   wake   CMOS, high = awake
*   ibt    200 uA out, into the tail diode of vco_pair
*   ibuf   50 uA out, into the diode of cml_buf
*   ipre   50 uA out, into the diode of the prescaler
*   ic2c   25 uA out, into the diode of cml2cmos
*
* Sizing chain (architecture: block 4, budget <= 0.45 mA without IREF, 5 ns to settle):
*   NMOS input: a low-voltage cascoded diode. IREF enters A, drops I Rn = 0.2 V to B;
*   xn1 (gate B) is the mirror device, xn2 (gate A) its cascode, so VDS(xn1) ~ I Rn.
*   xn3/xn4 mirror it 1:2 into the pMOS input branch (100 uA).
*   PMOS input: the same low-voltage cascode: xp1 (gate X) mirror, xp2 (gate Y) cascode,
*   X - Y = 100 uA x Rp = 0.2 V, so VSD(xp1) ~0.2 V and an output keeps VDS headroom
*   for a block diode at ~0.5 V down to VDD = 1.08 V.
*   Unit pMOS 3 um / 0.2 um carries 25 uA at VSG ~0.6 V: input 4 units (100 uA),
*   ibt 8, ibuf 2, ipre 2, ic2c 1. Total 425 uA from VDD.
*   Settling, C dV/I at ss_hot: node X carries 17 units of 3 um x 0.2 um (~0.19 pF with
*   overlap), slewed 0.62 V by 100 uA: 1.2 ns; nodes A/B ~30 fF on 50 uA: < 0.5 ns;
*   node Y (cascode gates, L 0.13) ~0.1 pF: < 1 ns. About 3 ns in all against 5 ns.
*   Asleep: X and Y clamped to VDD, A and B to vss: every gate off, no static path.
.subckt bias iref wake ibt ibuf ipre ic2c vdd vss
* nMOS input: low-voltage cascoded diode
xrn iref b vss rsil w=0.5u l=218u ; Rn 4 kohm: I Rn = 0.2 V, xn1's VDS above its VDSAT
xn2 b iref c vss sg13_lv_nmos w=10u l=0.2u ng=2 ; input cascode, gate at A = B + 0.2 V
xn1 c b vss vss sg13_lv_nmos w=10u l=0.2u ng=2 ; input mirror device, 50 uA at VGS ~0.5 V
* nMOS 1:2 mirror into the pMOS input branch
xn4 y iref d vss sg13_lv_nmos w=20u l=0.2u ng=4 ; cascode of the 1:2 mirror
xn3 d b vss vss sg13_lv_nmos w=20u l=0.2u ng=4 ; 1:2 mirror: 100 uA for the pMOS side's slew
* pMOS input: low-voltage cascoded diode, 100 uA
xp1 e x vdd vdd sg13_lv_pmos w=32u l=0.2u ng=8 ; pMOS mirror input, 4 units of 25 uA
xp2 x y e vdd sg13_lv_pmos w=32u l=0.13u ng=8 ; its cascode, gate at Y = X - 0.2 V
xrp x y vss rsil w=0.5u l=109u ; Rp 2 kohm: 100 uA x 2k = 0.2 V between mirror and cascode gates
* outputs: mirror + cascode each, units of 3 um
xpo1 f1 x vdd vdd sg13_lv_pmos w=64u l=0.2u ng=16 ; ibt: 8 units, 200 uA
xpc1 ibt y f1 vdd sg13_lv_pmos w=64u l=0.13u ng=16 ; ibt cascode
xpo2 f2 x vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4 ; ibuf: 2 units, 50 uA
xpc2 ibuf y f2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; ibuf cascode
xpo3 f3 x vdd vdd sg13_lv_pmos w=16u l=0.2u ng=4 ; ipre: 2 units, 50 uA
xpc3 ipre y f3 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; ipre cascode
xpo4 f4 x vdd vdd sg13_lv_pmos w=8u l=0.2u ng=2 ; ic2c: 1 unit, 25 uA
xpc4 ic2c y f4 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; ic2c cascode
* power-down clamps
xcx x wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; X to VDD asleep: pMOS mirrors off
xcy y wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Y to VDD asleep: cascodes off
xca iref wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; A to vss asleep
xcb b wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; B to vss asleep: nMOS mirrors off
xinp wakeb wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; wake inverter, four small clamp gates
xinn wakeb wake vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; wake inverter
.ends bias
