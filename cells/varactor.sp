* varactor: inversion-mode MOS varactor pair for the chirp PLL (architecture: block 3)
*
* Ports: tank_p tank_n vtune vss
*   vtune  0..VDD; mid-scale VDD/2. The gates sit on the tank (DC at VDD), source and drain
*          on vtune: VGS = VDD - vtune, so vtune = 0 gives the most capacitance (inversion),
*          vtune = VDD the least (depletion); bulk on vss.
*
* Sizing chain (budget: >= 120 fF diff swing over 0..VDD, >= 1.5 LSB of 69 fF):
*   A 10 um x 0.5 um device (ng 5) measured 63.6 fF at vtune 0 and 13.6 fF at vtune VDD
*   (AC at 2.4 GHz, tt; similar at the other corners): 5.0 fF of swing per um.
*   The two sides are in series across the tank, so the differential swing is half of one
*   side's: 56 um a side gives 140 fF diff, 2.0 LSB, with ~160 fF diff at mid-scale.
*   L 0.5 um: enough channel under the gate for a large inversion/depletion ratio while
*   the channel resistance keeps Q well above the tank's 10 (2 um fingers from each contact).
.subckt varactor tank_p tank_n vtune vss
xvp vtune tank_p vtune vss sg13_lv_nmos w=56u l=0.5u ng=14 ; 280 fF a side of swing: 140 fF diff >= 120 fF
xvn vtune tank_n vtune vss sg13_lv_nmos w=56u l=0.5u ng=14 ; matched to xvp, separate instance
.ends varactor
