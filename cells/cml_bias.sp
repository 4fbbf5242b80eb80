* cml_bias: the CML chain's tail bias, a replica loop that holds the latches' swing at a fixed
* share of VDD
*
* Ports
*   ibias   CURRENT input: 50 uA from the bias block (ipre) into the diode MB: the loop
*           amplifier's tail
*   wake    CMOS, high = awake: the divider's footer; asleep it clamps vb to vss and o to VDD
*   vb      tail BIAS VOLTAGE out (the gate of the diode MBX), shared by the buffer's tail
*           (cml_buf, 22 x MBX) and the four latch tails (cml_latch, 10 x MBX each)
*   vdd vss
*
* Why a loop: a latch's swing is IT x RL, and RL is rsil, 720 ohm at fast passives and -20 C
* against 1316 ohm at slow ones and 85 C (3100 ppm/K and the corner). With IT a copy of the
* 50 uA reference the swing followed RL: 0.37 V at ff, 1.08 V, -20 C, where the second /2
* (clocked by the first stage's slave at its own common mode) divided by 2 or not at all on
* some mismatch seeds (design notes, failure 66). Here the tails' current is whatever makes a
* replica latch branch drop 0.44 x VDD across a replica load of the same rsil: the swing no
* longer follows RL, the temperature, the transistor corner or this block's input current.
* At WAKE the tail line is within 1% 24 to 35 ns after it, with one overshoot of 10-13%
* (the same notes), before the band search's first gate (80 ns or more after WAKE).
*
* The loop: a replica of one latch's conducting branch at 1/8 scale (MTR, MCR, MDR: 1/8 of
* the tail MT, the clock device MC and the data device MD, gates of MC and MD at VDD as when
* they conduct; the load 8 x RL) carries 1/8 of a latch's IT. Its drop at 3/4 of the load
* (tr = VDD - 0.75 x swing) is held by the amplifier M1..P2 on ref, a rsil divider's 2/3 of
* VDD (same segments, 1:2), so 0.75 x swing = VDD/3: the replica's swing 0.44 x VDD, 0.474
* to 0.479 V at 1.08 V, 0.530 at 1.2 and 0.581 to 0.585 at 1.32 over tt, ss and ff at
* -20 and 85 C; the latches' own swing sits 4-8% over it (the chain's operating point at ten
* crossings, design notes, "The divider at every crossing (issue 22)"). The amplifier's output o sets PC's current into the diode MBX,
* whose gate vb is a plain NMOS bias line for every tail (an amplifier output on vb could not
* reach its lowest values at ff_hot: the pair's common mode sits above them).
* Sizing
*   MB, MTO 2u/0.2u      50 uA diode and its 1:1 copy as the amplifier's tail
*   M1, M2 8u/0.5u       ~25 uA each; L 0.5 for matching: their offset is the swing's error
*                        x 4/3
*   P1, P2 8u/0.5u       mirror load; VSG ~0.45 V leaves the pair its VDS at 1.08 V
*   PC 20u/0.5u          2.5 x P2 for the ~60 uA it passes: its VSG then equals P1's, so
*                        o sits at d1 (0.653 against 0.656 V at tt) and the pair has no
*                        systematic offset (tr - ref 0.2 mV)
*   CC 1 pF (MIM)        the loop's dominant pole on o, to VDD so that PC's VSG holds
*                        through a supply step
*   MBX 2u/0.2u          vb's diode: its current is the loop's, not a copy of the reference
*   MTR 2.5u/0.2u, MCR 1u/0.18u, MDR 1.5u/0.18u   1/8 of MT, MC and MD: the replica's tail
*                        at VDS 0.32 V (tt), near the 0.24-0.29 V the latch tails run at
*   RR1..RR4             four rsil segments, each 2 x RL (w 1u, 4 x 70u): 8 x RL, the
*                        latches' own resistor (same width, so the ratio holds at any corner)
*   RT, RB               rsil 0.5u x 10 and 20 segments of 87u: ref = 2/3 VDD, ~36 kohm
*                        (tt), 34 uA from VDD at 1.2 V
*   MF 4u/0.2u           the divider's footer on WAKE: ~0.2 kohm awake, off asleep
*   MCL 1u/0.13u, MPU 1u/0.13u   asleep, vb clamped to vss (gate on WAKE's complement) and o
*                        to VDD (gate on WAKE); both off awake. Without them PC's leakage
*                        into MBX held vb at 47 mV at ff_hot and every tail leaked 3x
*                        (sleep 5.39 uA: failure 67)
* Asleep (WAKE low, no ibias): MB, MTO, MF off; o at VDD, PC off; vb at vss; every tail off.
* Leakage only.
* Junction areas: kit defaults.

.subckt cml_bias ibias wake vb vdd vss
XMB  ibias ibias vss vss sg13_lv_nmos w=2u l=0.2u ng=1    ; 50 uA diode of the reference line
XMTO ot ibias vss vss sg13_lv_nmos w=2u l=0.2u ng=1       ; amplifier tail, 50 uA
XM1  d1 ref ot vss sg13_lv_nmos w=8u l=0.5u ng=2          ; amplifier pair, on the divider's ref
XM2  o  tr  ot vss sg13_lv_nmos w=8u l=0.5u ng=2          ; on the replica's tap: tr high (too little current) pulls o down
XP1  d1 d1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2          ; mirror load, diode
XP2  o  d1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2          ; mirror load, output
XCC  o vdd cap_cmim w=26u l=26u                           ; 1 pF: the loop's dominant pole
XPC  vb o vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5          ; the loop's current into MBX; VSG matched to P1
XMBX vb vb vss vss sg13_lv_nmos w=2u l=0.2u ng=1          ; vb's diode: tails 10x (latch), 22x (buffer)
XMTR tq vb vss vss sg13_lv_nmos w=2.5u l=0.2u ng=1        ; replica tail, 1/8 of a latch's MT
XMCR ar vdd tq vss sg13_lv_nmos w=1u l=0.18u ng=1         ; replica clock device, 1/8 of MC, conducting
XMDR rr vdd ar vss sg13_lv_nmos w=1.5u l=0.18u ng=1       ; replica data device, 1/8 of MD, conducting
XRR1 vdd r1 vss rsil w=1u l=70u b=3                       ; replica load: 4 segments of 2 x RL
XRR2 r1 r2 vss rsil w=1u l=70u b=3                        ; replica load
XRR3 r2 tr vss rsil w=1u l=70u b=3                        ; replica load: tr at 3/4 of the drop
XRR4 tr rr vss rsil w=1u l=70u b=3                        ; replica load
XRT  vdd ref vss rsil w=0.5u l=87u b=9                    ; divider top, 10 segments
XRB  ref bf vss rsil w=0.5u l=87u b=19                    ; divider bottom, 20 segments: ref = 2/3 VDD
XMF  bf wake vss vss sg13_lv_nmos w=4u l=0.2u ng=1        ; divider footer: off asleep
XMPU o  wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; asleep: o at VDD, PC off
XMCL vb wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; asleep: vb at vss, every tail off
XINP wakeb wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; WAKE's complement for MCL
XINN wakeb wake vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; inverter nMOS
.ends cml_bias
