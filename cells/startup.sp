* startup: reference-less self-biasing start-up stage of the class-C pair
*
* Ports: vbias vcm wake vdd vss
*   vbias  output: the pair's gate bias (through RB in vco_pair); CX sits here
*   vcm    input: the pair's common source, on the stage pMOS gate
*   wake   CMOS, high = awake
*
* Topology (start-up paper, fig. 2(b), with the replica of design review DR-1):
*   stage:   VDD - sw - RX - Mp (gate vcm) - vbias - Mnc - Mn (sinks IX) - vss, CX on vbias
*   replica: VDD - sw - Rref - Mpr (gate at vss) - na - Mnrc - Mnr - vss; Mn mirrors Mnr
*   Mnr's gate is na, the drain of its cascode Mnrc; both cascodes have their gates on sr
*   (Mpr's source, VSGp above ground), so Mn and Mnr sit at the same VDS = VSGp - VGS(cascode)
*   whatever vbias does (review RV-2).
* Sizing chain (figures from the DC table, benches/dc.sp with this cell's RX and Rc sense
* copies, and from the startup bench, unless marked as estimates):
*   The replica's pMOS sits at VSG(IX) with its gate at 0 V, so IX = (VDD - VSGp)/Rref.
*   The stage changes state where Mp carries IX, at eq. (5):
*     VCM = VDD - RX IX - VSGp = VDD - rho (VDD - VSGp) - VSGp = (1 - rho)(VDD - VSGp),
*   with Mp matched to Mpr (same W/L, bulk on its own source, same current), so rsil's
*   corner and tempco cancel in RX/Rref and |VTp| enters only through VSGp.
*   IX = 0.25 mA at tt: VSGp ~0.56 V (48 um / 0.2 um at 0.25 mA) -> Rref = 0.64/0.25m = 2.6 kohm
*   (2.7 kohm as drawn: 12 segments of 31 um, each with rsil's end resistance).
*   rho = 0.32 (RX 0.87 kohm as drawn): the pair's cascoded tail needs VCM >= ~0.30 V (its compliance
*   ~0.25 V plus the CTAIL ripple), so the transition sits there at the slow corners: VCM
*   0.28 (ss_cold) / 0.39 (tt) / 0.51 V (ff_hot) by DC, 0.30 / 0.41 / 0.53 V while
*   oscillating. vbias at wake VDD - RX IX ~1.0 V (tt): the pair starts with full gain.
*   IX mirror 1:1 (Mn = Mnr, 130 um / 0.5 um, weak inversion at VGS ~0.4 V) with cascodes
*   80 um / 0.3 um: Mn and Mnr at VDS 0.14-0.18 V, IX(stage)/IX(replica) 1.018 (ss_cold) to
*   1.034 (ff_hot); before, without cascodes, the stage's Mn at VDS ~0.7 V against the
*   replica's 0.32 V carried 26% more at 1:1 (DIBL) and was cut to 100/130 for one point.
*   Mpr keeps VSD 0.20-0.22 V: saturated like Mp.
*   At wake VCM is near 0 after the tail has pulled it down: Mp is ohmic and vbias sits
*   at VDD - RX IX, the pair has full gain; as the amplitude grows VCM rises and the stage
*   pulls vbias down to the class-C point of eq. (4) (VBIAS - VCM 0.39 V at tt, under the
*   pair's threshold at VSB 0.4 V).
*   CX 2 pF with both RB-CB branches on vbias: the loop bench (benches/loop.sp, schematic)
*   reads 6.1 (ff_hot) to 7.6 pF (ss) on vbias in the loop's band, and a 10 uA step into
*   vbias while oscillating settles first-order: 63% in 8.3 (ff_hot) to 14.3 ns (ss_hot), a
*   unity-gain frequency of 11 to 19 MHz, no overshoot.
*   Wake path (C dV/I at ss_hot, DR-4): vbias falls ~0.27 V from VDD on IX ~0.16 mA into
*   7.6 pF: ~13 ns, while the pair already has full gain (vbias above its final level all
*   the while); na, the IX mirror's gates (~1.9 pF, an estimate), rises ~0.4 V on IX: ~5 ns.
*   Asleep: both branches cut at the top by their switches and at the bottom by footers
*   (which stack with the off IX mirror), Mn's gate clamped to vss, vbias pulled to VDD: no
*   static path.
.subckt startup vbias vcm wake vdd vss
* supply switches, on when awake (wakeb low); matched so their drops match
xsw1 sx0 wakeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ; stage switch: ~15 ohm, 4 mV at IX
xsw2 sr0 wakeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ; replica switch, matched to xsw1
* stage
* RX as drawn: 4 straight segments of 29.75 um joined by contacts and Metal1; each
* segment's ends add rsil's end resistance (9 ohm at 1 um), 3% on a single 119 um piece
xrx1 sx0 rx1 vss rsil w=1u l=29.75u ; RX = rho Rref = 0.87 kohm (rho 0.32) in 4 segments: VCM of the transition ~0.30 V at ss_cold (DC), above the cascoded tail's compliance
xrx2 rx1 rx2 vss rsil w=1u l=29.75u ; RX, segment 2 of 4
xrx3 rx2 rx3 vss rsil w=1u l=29.75u ; RX, segment 3 of 4
xrx4 rx3 sx vss rsil w=1u l=29.75u ; RX, segment 4 of 4
xmp vbias vcm sx sx sg13_lv_pmos w=48u l=0.2u ng=12 ; stage pMOS: VSG ~0.56 V at IX, matched to xmpr
xmnc vbias sr nc vss sg13_lv_nmos w=80u l=0.3u ng=20 ; cascode of the IX sink, gate on sr: xmn's VDS = VSGp - VGS, as xmnr's, whatever vbias
xmn nc na sn vss sg13_lv_nmos w=130u l=0.5u ng=26 ; sinks IX: 1:1 with xmnr at equal VDS
xcx vbias vss cap_cmim w=36.5u l=36.5u ; CX 2 pF: with the RB-CB branches 6.1-7.6 pF on vbias (loop bench), first-order, no overshoot
* replica
* Rref as drawn: 12 straight segments of 31 um (6 either side of RX), as RX's
xrref1 sr0 rr1 vss rsil w=1u l=31u ; Rref 2.7 kohm in 12 segments: IX = (VDD - VSGp)/Rref = 0.25 mA at tt
xrref2 rr1 rr2 vss rsil w=1u l=31u ; Rref, segment 2 of 12
xrref3 rr2 rr3 vss rsil w=1u l=31u ; Rref, segment 3 of 12
xrref4 rr3 rr4 vss rsil w=1u l=31u ; Rref, segment 4 of 12
xrref5 rr4 rr5 vss rsil w=1u l=31u ; Rref, segment 5 of 12
xrref6 rr5 rr6 vss rsil w=1u l=31u ; Rref, segment 6 of 12
xrref7 rr6 rr7 vss rsil w=1u l=31u ; Rref, segment 7 of 12
xrref8 rr7 rr8 vss rsil w=1u l=31u ; Rref, segment 8 of 12
xrref9 rr8 rr9 vss rsil w=1u l=31u ; Rref, segment 9 of 12
xrref10 rr9 rr10 vss rsil w=1u l=31u ; Rref, segment 10 of 12
xrref11 rr10 rr11 vss rsil w=1u l=31u ; Rref, segment 11 of 12
xrref12 rr11 sr vss rsil w=1u l=31u ; Rref, segment 12 of 12
xmpr na vss sr sr sg13_lv_pmos w=48u l=0.2u ng=12 ; replica pMOS, gate at 0 V (VCM = 0 reference)
xmnrc na sr ncr vss sg13_lv_nmos w=80u l=0.3u ng=20 ; replica cascode, gate on sr, matched to xmnc
xmnr ncr na snr vss sg13_lv_nmos w=130u l=0.5u ng=26 ; replica mirror input, gate on the cascode's drain (na)
* sleep
xftn sn wake vss vss sg13_lv_nmos w=13u l=0.13u ng=2 ; footer under xmn: ~16 mV at IX awake; asleep it stacks with xmn and cuts its leakage
xftr snr wake vss vss sg13_lv_nmos w=13u l=0.13u ng=2 ; footer under xmnr, matched to xftn
xpu vbias wake vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; holds vbias at VDD asleep
xcln na wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamps the IX mirror off asleep
xinp wakeb wake vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; wake inverter: drives 80 um of switch gate
xinn wakeb wake vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; wake inverter
.ends startup
