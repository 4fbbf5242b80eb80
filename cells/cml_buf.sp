* cml_buf: CML buffer from the VCO tank to the LO port and the prescaler
*
* Ports
*   in_p in_n    tank nodes: DC at VDD, up to 0.3 V zero-peak per side; AC coupled here
*   out_p out_n  CML outputs: LO_P/LO_N (100 fF each) and the prescaler's first clock pairs
*   ibias        CURRENT input: 50 uA sourced by the bias block's PMOS mirror into the
*                NMOS diode MD here; MT mirrors it x24 into the tail
*   vdd vss
*
* Function: NMOS pair M1/M2 steers IT between rsil loads. Each input is coupled through a
* MIM cap CC; each gate is biased through RG from the mid-tap of the OPPOSITE side's load
* (VDD - IT*RL/4 at balance). The DC loop is negative (in_p up -> out_n down -> tap_n
* down -> in_p down), so the gate level tracks RL and IT at every corner with no extra
* branch current, and leaves the tail 0.3 V or more at ss_hot.
*
* Sizing chain
*   IT  = 24 x 50 uA = 1.2 mA                (budget 1.5 mA; MT 48u = 24 x MD 2u, same L)
*   RL  = RLA + RLB = 2 x 180 ohm (tt)       low-f diff zero-peak IT*RL = 0.43 V (tt),
*                                            0.58 V at ss_hot (rsil +14% wcs, +18% at 85 C)
*   Cout ~ 120 fF a side (100 fF LO + 2 clock gates of the prescaler + own drains):
*          RL*Cout pole ~ 3.7 GHz (tt), 2.7 GHz (ss_hot); above it the swing is current
*          limited, 4/pi * IT/(2 pi f Cout) ~ 0.7 V diff at 2.8 GHz > 0.3 V required
*   M1/M2 12u/0.18u: L 0.18 is the fastest lv length here (0.13 has a higher VT from the
*          halo); 12u switches 1.2 mA fully with 0.3 V diff at the gates
*   CC 96 fF vs Cgate ~ 25 fF: 80% of the tank swing reaches the gate; the tank sees
*          CC in series with Cgate, ~10 fF differential (reported by the chain bench)
*   RG 10 kohm: RG*(CC+Cg) corner ~ 130 MHz, far under 2.15 GHz; the feedback through RG
*          is ~1/(w RG Cg) ~ 7% of the signal at 2.15 GHz
*   Asleep (ibias = 0): MD and MT off; every node rests at VDD; leakage only.
* Junction areas: kit defaults (as = ad = ps = pd = 0 -> computed from w, ng).

.subckt cml_buf in_p in_n out_p out_n ibias vdd vss
* bias: diode and tail mirror
XMD  ibias ibias vss vss sg13_lv_nmos w=2u  l=0.2u ng=1  ; 50 uA diode, VGS ~0.55 V (tt); L 0.2: the halo's higher VT leaks 3x less per uA than L 0.4
XMT  tail  ibias vss vss sg13_lv_nmos w=44u l=0.2u ng=8  ; 22 x MD -> IT 1.1 mA nominal (1.27 tt, 1.36 ff_hot with its higher VDS; budget 1.5 mA)
* input coupling and gate bias
XCCP in_p gp cap_cmim w=10u l=10u        ; 150 fF: ~75% of the tank swing reaches the gate; ~19 fF diff on the tank
XCCN in_n gn cap_cmim w=10u l=10u        ; matched to XCCP
XRGP gp vss tap_n vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; pseudo-resistor RG, gate on vss: ~100k+, <1 fF on the gate; the tank sees no RG loss
XRGN gn vss tap_p vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; matched to XRGP
* switching pair
XM1  out_n gp tail vss sg13_lv_nmos w=18u l=0.18u ng=6 ; 33 uA/um at 0.6 mA: switches 1.2 mA with ~0.35 V diff at the gates; 3u fingers
XM2  out_p gn tail vss sg13_lv_nmos w=18u l=0.18u ng=6 ; matched to XM1
* loads, each split at a tap for the gate bias
XRLAP vdd tap_p vss rsil w=1u l=25u b=0 ; 180 ohm: RL = 360 ohm (tt), IT*RL = 0.43 V diff zero-peak
XRLBP tap_p out_p vss rsil w=1u l=25u b=0 ; second half of RL
XRLAN vdd tap_n vss rsil w=1u l=25u b=0 ; matched to XRLAP
XRLBN tap_n out_n vss rsil w=1u l=25u b=0 ; matched to XRLBP
.ends cml_buf
