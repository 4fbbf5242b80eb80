* cml_latch: CML D latch, transparent while clk_p is high
*
* Ports
*   d_p d_n      CML data in (VDD - 0.3 V swing)
*   clk_p clk_n  CML clock: clk_p high tracks d, clk_n high holds
*   q_p q_n      CML outputs (rsil loads to vdd)
*   ibias        tail BIAS VOLTAGE: the gate of the NMOS tail MT, driven from the 50 uA
*                diode in cml_bias (prescaler); not a current input
*   vdd vss
*
* Function: tail MT -> clock pair MC1/MC2 -> tracking pair MD1/MD2 (clk_p) or
* cross-coupled hold pair MH1/MH2 (clk_n) -> loads RLP/RLN.
*
* Sizing chain
*   IT = 11 x 50 uA = 0.55 mA               (MT 22u = 11 x cml_bias diode 2u, same L 0.4u);
*                                           four latches 2.2 mA, prescaler budget 2.3 mA
*   RL = 545 ohm (tt)                       swing IT*RL = 0.30 V per side (tt), 0.40 V at
*                                           ss_hot (rsil +14%, +18% at 85 C), 0.30 V ff_hot
*   MD, MH 6u/0.18u                         VOV ~0.12 V at IT/2: switched fully by 0.3 V;
*                                           hold loop gain gm*RL ~ 2 > 1
*   MC 8u/0.18u                             steers 0.55 mA with the buffer's swing at
*                                           its ~0.8 V common mode (ss_hot)
*   speed: RL * C(q) ~ 545 x 25 fF = 14 ps, against a 167 ps half period at 3.0 GHz
*   Asleep (ibias at 0 V): MT off, no path from vdd except leakage.
* Junction areas: kit defaults.

.subckt cml_latch d_p d_n clk_p clk_n q_p q_n ibias vdd vss
XMT  t    ibias vss vss sg13_lv_nmos w=20u l=0.2u ng=4 ; 11 x the 2u diode of cml_bias: IT 0.55 mA (budget 2.3 mA / 4)
XMC1 a    clk_p t   vss sg13_lv_nmos w=8u l=0.18u ng=2 ; clock pair: steers IT with 0.3 V at ~0.8 V CM
XMC2 b    clk_n t   vss sg13_lv_nmos w=8u l=0.18u ng=2 ; matched to XMC1
XMD1 q_n  d_p   a   vss sg13_lv_nmos w=12u l=0.18u ng=2 ; tracking pair: VOV ~0.12 V at IT/2, fully switched by 0.3 V
XMD2 q_p  d_n   a   vss sg13_lv_nmos w=12u l=0.18u ng=2 ; matched to XMD1
XMH1 q_n  q_p   b   vss sg13_lv_nmos w=12u l=0.18u ng=2 ; hold pair: gm*RL ~ 2 > 1 keeps the state
XMH2 q_p  q_n   b   vss sg13_lv_nmos w=12u l=0.18u ng=2 ; matched to XMH1
XRLP vdd q_p vss rsil w=1u l=70u b=1 ; 545 ohm: IT*RL = 0.30 V per side (tt)
XRLN vdd q_n vss rsil w=1u l=70.9u b=1 ; 1.3% over XRLP on purpose: a 4 mV offset, so the divider leaves its balanced DC point without .ic
.ends cml_latch
