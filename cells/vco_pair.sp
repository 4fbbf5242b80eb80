* vco_pair: NMOS class-C cross pair, RB-CB gate coupling, tail mirror with CTAIL, wake gate
*
* Ports: tank_p tank_n vbias vcm ibt wake vdd vss
*   tank_p/n  drains, on the tank (centre tap at VDD)
*   vbias     gate bias from the start-up stage, fed to each gate through RB
*   vcm       common source (tail node), sensed by the start-up stage
*   ibt       200 uA from the bias block into the tail diode (0 asleep)
*   wake      CMOS, high = awake
*
* Sizing chain (architecture, blocks table, block 1; start-up paper, section II; design notes):
*   Tank: the coil's Q is 10 at 2.4 GHz with a fixed series loss, so at 2.3 GHz its Rp is
*   ~290 ohm diff, ~236 ohm loaded by the bank, RB and the buffer (AC, pair off). The pair
*   runs near class B (amplitude ~0.64 IB Rp): 0.40 V at the slow corners needs IB >= 2.85 mA.
*   Tail: 16 x the diode (64 against 4 fingers of 4 um at L 0.2 um) gives IB ~3.4 mA at tt
*   and ~2.9 mA at the slow corners from ibt 200 uA. Rd in the diode's drain drops its VDS
*   to ~0.2 V, the tail's at VCM, so drain-induced barrier lowering at L 0.2 does not
*   split the ratio. 12.5 uA/um: VDSAT ~0.10 V.
*   Pair: at wake the stage holds vbias one VSGp above the VCM of its transition; the pair
*   must carry IB/2 with VGS well under that at ss_cold: 240 um at L 0.13 um (6 uA/um).
*   Net negative conductance at the wake DC point sets the envelope growth: ~2 mS against
*   the tank's ~4.2 mS loss at tt, an envelope time constant of ~2 ns.
*   CB >= 5 Cgs: Cgs ~0.4 pF (2/3 Cox W L = 0.32 pF plus overlap), CB 2.4 pF (40 um square
*   MIM): 6x; the gate swing is ~0.8 of the drain's with the gate's other capacitance.
*   RB 1 kohm: RB (CB + Cgs) = 2.9 ns, a 55 MHz pole above the bias loop; RB loads each gate
*   with ~3 kohm diff seen at the drains (~8% of the tank's loss).
*   CTAIL: ripple IB T0 / (4 CTAIL) <= 50 mV at IB 3.4 mA, T0 430 ps: 7.5 pF; vcm slews
*   0.7 V at wake in 7.5p x 0.7 / 3.4m = 1.5 ns.
*   Wake path (C dV/I at ss_hot, DR-4): tail gate and diode ~0.9 pF charged 0.55 V by
*   ibt 195 uA: 2.5 ns; footer gates 0.3 pF from an 8 um inverter: 0.1 ns; vcm 7.5 pF
*   from ~0.95 V asleep to 0.25 V on IB 2.9 mA: 1.8 ns.
*   Asleep: the tail gate is clamped to vss, the footers open the tail's and the diode's
*   sources (they stack with the off devices: leakage ~0.1 uA at ff_hot), vbias is held
*   at VDD by the start-up stage: no static path.
.subckt vco_pair tank_p tank_n vbias vcm ibt wake vdd vss
* cross pair: each gate AC-coupled to the opposite drain
xm1 tank_p gp vcm vss sg13_lv_nmos w=240u l=0.13u ng=60 ; pair: 6 uA/um at 1.45 mA: VGS(IB/2) well under the stage's VSG at ss_cold, gm/Id ~16
xm2 tank_n gn vcm vss sg13_lv_nmos w=240u l=0.13u ng=60 ; pair: matched to xm1, separate instance
xcb1 tank_n gp cap_cmim w=40u l=40u ; CB 2.4 pF, 6 Cgs (~0.4 pF): gate swing ~0.8 of the drain's
xcb2 tank_p gn cap_cmim w=40u l=40u ; CB 2.4 pF, matched to xcb1
xrb1 vbias gp vss rsil w=0.5u l=72u ; RB 1.0 kohm: RB(CB+Cgs) = 2.9 ns, pole 55 MHz
xrb2 vbias gn vss rsil w=0.5u l=72u ; RB 1.0 kohm, matched to xrb1
* tail mirror: diode 2 fingers, tail 25 fingers of 4 um at L 0.2 um -> IB = 12.5 ibt
xmd dd ibt sd vss sg13_lv_nmos w=16u l=0.2u ng=4 ; tail diode: 200 uA at 12.5 uA/um, same finger as the tail
xrd ibt dd vss rsil w=0.5u l=101u ; Rd 1.4 kohm: drops the diode's VDS to ~0.2 V, the tail's VDS at VCM (DIBL at L 0.2)
xmt vcm ibt st vss sg13_lv_nmos w=256u l=0.2u ng=64 ; tail: 16 x the diode at matched VDS: IB ~3.2 mA (tt), >= 2.85 mA at the slow corners for 0.40 V; VDSAT ~0.10 V, L 0.2 um
xftt st wk vss vss sg13_lv_nmos w=130u l=0.13u ng=26 ; tail footer: ~5 ohm, 15 mV at IB; asleep it stacks with the tail (VDS ~1.1 V) and cuts its leakage
xftd sd wk vss vss sg13_lv_nmos w=9u l=0.13u ng=2 ; diode footer, 1/14.5 of xftt: the mirror sees equal drops
xct vcm vss cap_cmim w=71u l=71u ; CTAIL 7.5 pF: ripple IB T0/(4 CTAIL) = 3.4m x 430p / 30p = 49 mV <= 50 mV
* wake gate: the tail gate is the diode's gate (a transmission gate in series, first cut, sat at
* mid-rail where both its devices are near cut-off at ss_cold and let the tail gate creep for
* 25 ns); asleep the clamp holds it at vss and the footers open the tail and diode sources
xcl ibt wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamp: tail gate to vss asleep (the bias line is off then)
* local wake inverter
xinp wakeb wake vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; wake inverter, drives the clamp and the second inverter
xinn wakeb wake vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; wake inverter
xibp wk wakeb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; second inverter: drives the footers' 0.3 pF of gate in ~0.1 ns
xibn wk wakeb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; second inverter nMOS
.ends vco_pair
