* vco_pair: NMOS class-C cross pair, RB-CB gate coupling, tail mirror with CTAIL, wake gate
*
* Ports: tank_p tank_n vbias vcm ibt wake vdd vss
*   tank_p/n  drains, on the tank (centre tap at VDD)
*   vbias     gate bias from the start-up stage, fed to each gate through RB
*   vcm       common source (tail node), sensed by the start-up stage
*   ibt       200 uA from the bias block into the tail diode (0 asleep)
*   wake      CMOS, high = awake
*
* Sizing chain (architecture: block 1; start-up paper, section II):
*   IB = 12.5 x ibt = 2.5 mA (tail 25 fingers against the diode's 2, same finger).
*   Tail VDSAT <= 0.10 V at L = 0.2 um: 100 um at L 0.2 carries 2.4 mA at VGS 0.50 V
*   (moderate inversion, tt DC sweep), so it stays saturated down to VCM ~ 0.15 V.
*   Tail gate ~0.3 pF on ibt 200 uA: 0.3p x 0.5 V / 200u = 0.75 ns (<= 3 ns at ss_hot).
*   Pair: class-B start-up needs gm/2 well above 1/Rp (Rp ~ 300 ohm diff): gm ~ 20 mS
*   per device at 1.25 mA; 24 um at L 0.13 um, Cgs ~ 50 fF.
*   CB >= 5 Cgs: 300 fF (14.1 um square MIM). RB (CB + Cgs) = 2k x 0.35p = 0.7 ns:
*   pole 230 MHz, >= 5x the 20-40 MHz bias-loop UGB. RB = 2 kohm loads each gate:
*   4 kohm diff, ~7% of the tank's Rp.
*   CTAIL: ripple IB T0 / (4 CTAIL) = 2.5m x 410p / (4 x 6p) = 43 mV <= 50 mV.
*   Asleep: the wake gate opens, the tail gate is pulled to vss, vbias is held at VDD by
*   the start-up stage: no static path (the pair has no tail current).
.subckt vco_pair tank_p tank_n vbias vcm ibt wake vdd vss
* cross pair: each gate AC-coupled to the opposite drain
xm1 tank_p gp vcm vss sg13_lv_nmos w=240u l=0.13u ng=60 ; pair: 6 uA/um at 1.45 mA: VGS(IB/2) well under the stage's VSG at ss_cold, gm/Id ~16
xm2 tank_n gn vcm vss sg13_lv_nmos w=240u l=0.13u ng=60 ; pair: matched to xm1, separate instance
xcb1 tank_n gp cap_cmim w=40u l=40u ; CB 2.4 pF ~5 Cgs (gate swing ~0.8 of the drain's)
xcb2 tank_p gn cap_cmim w=40u l=40u ; CB 2.4 pF, matched to xcb1
xrb1 vbias gp vss rsil w=0.5u l=72u ; RB 1.0 kohm: RB(CB+Cgs) = 2.9 ns, pole 55 MHz
xrb2 vbias gn vss rsil w=0.5u l=72u ; RB 1.0 kohm, matched to xrb1
* tail mirror: diode 2 fingers, tail 25 fingers of 4 um at L 0.2 um -> IB = 12.5 ibt
xmd dd ibt sd vss sg13_lv_nmos w=16u l=0.2u ng=4 ; tail diode: 200 uA at 12.5 uA/um, same finger as the tail
xrd ibt dd vss rsil w=0.5u l=101u ; Rd 1.4 kohm: drops the diode's VDS to ~0.2 V, the tail's VDS at VCM (DIBL at L 0.2)
xmt vcm ibt st vss sg13_lv_nmos w=232u l=0.2u ng=58 ; tail: 14.5 x the diode at matched VDS: IB 2.9 mA (3.0 max), VDSAT ~0.10 V, L <= 0.2 um
xftt st wk vss vss sg13_lv_nmos w=130u l=0.13u ng=26 ; tail footer: ~5 ohm, 15 mV at IB; asleep it stacks with the tail (VDS ~1.1 V) and cuts its leakage
xftd sd wk vss vss sg13_lv_nmos w=9u l=0.13u ng=2 ; diode footer, 1/14.5 of xftt: the mirror sees equal drops
xct vcm vss cap_cmim w=63u l=63u ; CTAIL 6 pF: ripple IB T0/(4 CTAIL) = 43 mV <= 50 mV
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
