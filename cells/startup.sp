* startup: reference-less self-biasing start-up stage of the class-C pair
*
* Ports: vbias vcm wake vdd vss
*   vbias  output: the pair's gate bias (through RB in vco_pair); CX sits here
*   vcm    input: the pair's common source, on the stage pMOS gate
*   wake   CMOS, high = awake
*
* Topology (start-up paper, fig. 2(b), with the replica of design review DR-1):
*   stage:   VDD - sw - RX - Mp (gate vcm) - vbias - Mn (sinks IX) - vss, CX on vbias
*   replica: VDD - sw - Rref - Mpr (gate at vss) - Mnr (diode) - vss; Mn mirrors Mnr
* Sizing chain:
*   The replica's pMOS sits at VSG(IX) with its gate at 0 V, so IX = (VDD - VSGp)/Rref.
*   The stage changes state where Mp carries IX, at eq. (5):
*     VCM = VDD - RX IX - VSGp = VDD - rho (VDD - VSGp) - VSGp = (1 - rho)(VDD - VSGp),
*   with Mp matched to Mpr (same W/L, bulk on its own source, same current), so rsil's
*   corner and tempco cancel in RX/Rref and |VTp| enters only through VSGp.
*   IX = 0.25 mA at tt: VSGp ~0.56 V (48 um / 0.2 um at 0.25 mA) -> Rref = 0.64/0.25m = 2.6 kohm.
*   rho = 0.51 (RX 1.30 kohm): vbias at wake VDD - RX IX ~0.85 V, enough for the pair to carry
*   IB with the tail saturated at ss_cold; VCM of the transition ~0.28 V at tt by DC (the design
*   notes' DC table: 0.20 V ss_cold to 0.37 V ff_hot), ~0.3 V while oscillating.
*   Mnr/Mn run at low overdrive (VGS ~0.32-0.40 V), so Mpr keeps VSD ~0.15 V: saturated like
*   Mp. In weak inversion at L 0.5 um the stage's Mn, at VDS ~0.7 V against the replica's
*   0.32 V, carried 26% more at 1:1 (DIBL): Mn is 100/130 of Mnr.
*   At wake VCM is near 0 after the tail has pulled it down: Mp is ohmic and vbias sits
*   at VDD - RX IX (~0.85 V), the pair has full gain; as the amplitude grows VCM rises and
*   the stage pulls vbias down to the class-C point of eq. (4).
*   CX sets the bias loop's dominant pole: UGB ~ gm_eff/(2 pi CX), gm_eff = gm_p/(1 + gm_p RX)
*   ~0.6 mS -> CX 2 pF: ~45 MHz without the load line's attenuation (below 1): 20-40 MHz.
*   Slew: IX 0.25 mA into CX 2 pF is 0.125 V/ns.
*   Wake path (C dV/I at ss_hot, DR-4): vbias falls ~0.3 V from VDD on IX ~0.16 mA into CX
*   plus the pair's gates through RB (~2.6 pF): ~5 ns, while the pair already has full gain
*   (vbias above its final level all the while); nd, the IX mirror's gates (~1.8 pF), rises
*   0.33 V on IX: ~4 ns.
*   Asleep: both branches cut at the top by their switches and at the bottom by footers
*   (which stack with the off IX mirror: 0.14 uA at ff_hot), Mn's gate clamped to vss,
*   vbias pulled to VDD: no static path.
.subckt startup vbias vcm wake vdd vss
* supply switches, on when awake (wakeb low); matched so their drops match
xsw1 sx0 wakeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ; stage switch: ~15 ohm, 4 mV at IX
xsw2 sr0 wakeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ; replica switch, matched to xsw1
* stage
xrx sx0 sx vss rsil w=1u l=186u ; RX = rho Rref = 1.30 kohm (rho 0.51): vbias ~0.88 V at wake, VCM ~0.28 V at tt
xmp vbias vcm sx sx sg13_lv_pmos w=48u l=0.2u ng=12 ; stage pMOS: VSG ~0.55 V at IX, matched to xmpr
xmn vbias nd sn vss sg13_lv_nmos w=100u l=0.5u ng=20 ; sinks IX: 100/130 of xmnr, which sits at VDS 0.32 V against ~0.7 V here (DIBL in weak inversion gave +26% at 1:1)
xcx vbias vss cap_cmim w=36.5u l=36.5u ; CX 2 pF: the bias loop's dominant pole, UGB 20-40 MHz by estimate (not yet measured)
* replica
xrref sr0 sr vss rsil w=1u l=372u ; Rref 2.6 kohm: IX = (VDD - VSGp)/Rref = 0.25 mA at tt
xmpr nd vss sr sr sg13_lv_pmos w=48u l=0.2u ng=12 ; replica pMOS, gate at 0 V (VCM = 0 reference)
xmnr nd nd snr vss sg13_lv_nmos w=130u l=0.5u ng=26 ; replica diode: VGS ~0.40 V, keeps xmpr saturated
* sleep
xftn sn wake vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; footer under xmn: 16 mV at IX awake; asleep it stacks with xmn (VDS = VDD) and cuts its leakage
xftr snr wake vss vss sg13_lv_nmos w=13u l=0.13u ng=2 ; footer under xmnr, scaled with it so the mirror sees equal drops
xpu vbias wake vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; holds vbias at VDD asleep
xcln nd wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamps the IX mirror off asleep
xinp wakeb wake vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; wake inverter: drives 80 um of switch gate
xinn wakeb wake vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; wake inverter
.ends startup
