* cml_latch: CML D latch, transparent while clk_p is high
*
* Ports
*   d_p d_n      CML data in (VDD - 0.5 V swing)
*   clk_p clk_n  CML clock: clk_p high tracks d, clk_n high holds
*   q_p q_n      CML outputs (rsil loads to vdd)
*   ibias        tail BIAS VOLTAGE: the gate of the NMOS tail MT, from cml_bias's replica
*                loop (its diode MBX); not a current input
*   vdd vss
*
* Function: tail MT -> clock pair MC1/MC2 -> tracking pair MD1/MD2 (clk_p) or
* cross-coupled hold pair MH1/MH2 (clk_n) -> loads RLP/RLN.
*
* Sizing chain (IT and swing: the chain's operating point at ten crossings, design notes,
* "The divider at every crossing (issue 22)"; the rest from the build/cml_dev chain bench)
*   IT = swing / RL, set by cml_bias       (MT 20u, L 0.2u, 10 x its diode MBX): 0.58 mA tt,
*                                           0.38 ss_hot, 0.63 ff_hot, 0.69 at fast
*                                           passives, 1.08 V and -20 C; four latches 2.33 mA
*                                           at tt against the prescaler's 2.3 mA budget
*   RL = 979 ohm (tt), 1.32 k (ss_hot),     swing IT*RL per side held by cml_bias's replica
*        720 (ff, -20 C)                    at 0.44 x VDD: 0.47-0.48 V at 1.08 V, 0.53 at
*                                           1.2, 0.58 at 1.32, at every corner (replica).
*                                           The swing carries the divider: hold-loop gain
*                                           gm*RL = (gm/Id) * IT*RL/2 ~ 2.5 needs ~0.5 V at
*                                           the gm/Id of ~10 these devices reach; and the
*                                           second stage, clocked at its own data's common
*                                           mode, only steers when its clock swings well
*                                           beyond a VGS: the first cut's 0.3 V (545 ohm)
*                                           latched nothing, balanced at the DC point, and
*                                           a fixed IT (10 x 50 uA) gave 0.37 V at fast
*                                           passives and -20 C, where the second stage
*                                           divided by 2 or not at all (failure 66).
*   MD, MH 12u/0.18u                        ~21 uA/um at IT/2 (gm/Id ~10), switched by
*                                           ~0.35 V; twice the first cut's 6u
*   MC 8u/0.18u                             steers IT with the buffer's ~0.37 V diff at its
*                                           ~0.8-1.07 V common mode (the clock pair runs in
*                                           triode on the second stage; the off side is cut)
*   RLN = RLP                               symmetric: the benches state a 6 mV offset
*                                           (benches/harness.sp) in place of the latch's
*                                           random one, so that no run rests on the
*                                           simulator's numerical asymmetry to leave the
*                                           divider's balanced point
*   speed: RL * C(q) ~ 990 x 60 fF = 60 ps against a 167 ps half period at 3.0 GHz
*   Asleep (ibias at 0 V): MT off, no path from vdd except leakage (MT L 0.2: 0.16 uA
*   per latch at ff_hot; L 0.4 leaked 3x more per uA).
* Junction areas: kit defaults.

.subckt cml_latch d_p d_n clk_p clk_n q_p q_n ibias vdd vss
XMT  t    ibias vss vss sg13_lv_nmos w=20u l=0.2u ng=4 ; 10 x cml_bias's diode MBX: IT set by its replica loop, 0.58 mA at tt
XMC1 a    clk_p t   vss sg13_lv_nmos w=8u l=0.18u ng=2 ; clock pair: steers IT with ~0.37 V diff
XMC2 b    clk_n t   vss sg13_lv_nmos w=8u l=0.18u ng=2 ; matched to XMC1
XMD1 q_n  d_p   a   vss sg13_lv_nmos w=12u l=0.18u ng=2 ; tracking pair: ~21 uA/um at IT/2, switched by ~0.35 V
XMD2 q_p  d_n   a   vss sg13_lv_nmos w=12u l=0.18u ng=2 ; matched to XMD1
XMH1 q_n  q_p   b   vss sg13_lv_nmos w=12u l=0.18u ng=2 ; hold pair: gm*RL ~2.5 > 1 keeps and regenerates the state
XMH2 q_p  q_n   b   vss sg13_lv_nmos w=12u l=0.18u ng=2 ; matched to XMH1
XRLP vdd q_p vss rsil w=1u l=70u b=1 ; 990 ohm (tt): IT*RL ~0.5 V per side
XRLN vdd q_n vss rsil w=1u l=70u b=1 ; matched to XRLP
.ends cml_latch
