* cml_buf: CML buffer from the VCO tank to the LO port and the prescaler
*
* Ports
*   in_p in_n    tank nodes: DC at VDD, 0.25 to 0.4 V zero-peak per side; AC coupled here
*   out_p out_n  CML outputs: LO_P/LO_N (100 fF each) and the prescaler's first clock pairs
*   ibias        tail BIAS VOLTAGE from cml_bias: the gate of MT (22 x cml_bias's diode,
*                2.2 x a latch tail), so IT x RL follows the latches' swing, 0.44 x VDD
*   vdd vss
*
* Function: NMOS pair M1/M2 steers IT between rsil loads. Each input is coupled through a
* MIM cap CC; each gate is biased through RG from the mid-tap of the OPPOSITE side's load
* (VDD - IT*RL/4 at balance). The DC loop is negative (in_p up -> out_n down -> tap_n
* down -> in_p down), so the gate level tracks RL and IT at every corner with no extra
* branch current, and left the tail 0.28 V (ss_hot) to 0.58 V (ff_hot) in the first cut.
*
* Sizing chain (IT: the chain's operating point at ten crossings, design notes, "The divider
* at every crossing (issue 22)"; the output: the blk_cml bench, tank 0.25 V zero-peak a side;
* the rest from the build/cml_dev chain bench of the first cut)
*   IT  = 2.2 x a latch's IT (cml_bias's loop): 1.45 mA tt, 1.00 ss_hot, 1.54 ff_hot, 1.78 at
*          fast passives, 1.08 V and -20 C. Budget 1.5 mA at tt.
*   RL  = RLA + RLB = 2 x 180 ohm (tt)       low-f diff zero-peak IT*RL ~0.43 x VDD at every
*          corner (0.52 V tt; 0.47 V at fast passives, 1.08 V, -20 C): RL is rsil like the
*          latches' RL, and IT follows their IT
*   Cout ~ 150 fF a side (100 fF LO + two 8u clock gates of the prescaler + own drains):
*          RL*Cout pole ~ 2.9 GHz (tt), 2.2 GHz (ss_hot, rsil +34%): at 2.8 GHz the output
*          is 0.41 V diff zero-peak (tt), 0.35 (ss_hot), 0.39 (ff_hot) against >= 0.3
*          (blk_cml, 2026-12-24 23:52-00:02 UTC)
*   M1/M2 18u/0.18u: 35 uA/um at 0.6 mA, switched by the ~0.4 V diff that reaches the
*          gates (12u at 50 uA/um switched only 85% of IT: 0.28 V out at 2.8 GHz)
*   CC 150 fF vs ~35 fF at the gate (Cgg 15 fF plus Miller and RG): ~80% of the tank
*          swing reaches the gate; the tank sees 16 fF diff, ~25 kohm diff (tt, 2.44 GHz)
*   RG pMOS 0.15u/1u, gate on vss, in triode: 80-130 kohm over the corners with < 1 fF at
*          the gate. An rsil RG at 10 kohm was 720 um of poly with ~35 fF to substrate at
*          the gate (38% of the swing lost); a short rsil RG of 3.5 kohm loaded the tank
*          with 6.5 kohm diff. RG (CC + Cg) ~ 20 ns: a high-pass corner ~8 MHz; at wake the
*          gates follow the taps' 0.1 V step in ~20 ns, during which the pair still switches.
*   Asleep (ibias clamped to vss by cml_bias): MT off; every node rests at VDD; leakage
*          only (L 0.2, whose halo VT leaks 3x less per uA than L 0.4).
* Junction areas: kit defaults (as = ad = ps = pd = 0 -> computed from w, ng).

.subckt cml_buf in_p in_n out_p out_n ibias vdd vss
* tail, on cml_bias's line
XMT  tail  ibias vss vss sg13_lv_nmos w=44u l=0.2u ng=8  ; 2.2 x a latch tail: IT RL ~0.4 x VDD diff; L 0.2 leaks 3x less per uA than L 0.4
* input coupling and gate bias
XCCP in_p gp cap_cmim w=10u l=10u        ; 150 fF: ~80% of the tank swing reaches the gate; 16 fF diff on the tank
XCCN in_n gn cap_cmim w=10u l=10u        ; matched to XCCP
XRGP gp vss tap_n vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; pseudo-resistor RG, gate on vss: 80-130 kohm, < 1 fF at the gate
XRGN gn vss tap_p vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; matched to XRGP
* switching pair
XM1  out_n gp tail vss sg13_lv_nmos w=18u l=0.18u ng=6 ; 35 uA/um at 0.6 mA: switched by ~0.4 V diff at the gates; 3u fingers
XM2  out_p gn tail vss sg13_lv_nmos w=18u l=0.18u ng=6 ; matched to XM1
* loads, each split at a tap for the gate bias
XRLAP vdd tap_p vss rsil w=1u l=25u b=0 ; 180 ohm: RL = 360 ohm (tt), IT*RL = 0.45 V diff zero-peak
XRLBP tap_p out_p vss rsil w=1u l=25u b=0 ; second half of RL
XRLAN vdd tap_n vss rsil w=1u l=25u b=0 ; matched to XRLAP
XRLBN tap_n out_n vss rsil w=1u l=25u b=0 ; matched to XRLBP
.ends cml_buf
