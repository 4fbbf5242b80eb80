* cml2cmos: CML (~0.5 V diff zero-peak at 540-750 MHz, CM ~VDD-0.27 V) to a rail-to-rail clock
*
* Ports
*   in_p in_n  CML input (DIV4_P/N); out is high while in_p is high
*   out        CMOS clock for the band_cal counter (drives a d_cosim adc_bridge, a few fF)
*   ibias      CURRENT input: 25 uA from the bias block into the NMOS diode MB here
*   vdd vss
*
* Function: a symmetrical OTA used as a comparator. Stage 1: NMOS pair M1/M2 on the tail MT,
* PMOS diode loads P1/P2. Stage 2: P4 mirrors P2 straight onto node o; P3 mirrors P1 into
* the NMOS diode N3, which N4 mirrors onto o. o swings rail to rail whatever the input CM
* (an NMOS pair with a plain mirror load could not pull below its tail node, ~0.4 V,
* at an input CM of VDD-0.2 V). Two inverters square o up; the last one is small.
*
* Sleep (no wake pin): ibias = 0, MB and MT off, the CML inputs rest at VDD. Every mirror
* is then off and o would float; the weak always-on pull-down MPD holds o at vss, so both
* inverters sit at a rail: no static path, leakage only. Awake MPD sinks ~1 uA, under 2%
* of the 75 uA that P4 sources: a negligible duty skew.
*
* Sizing chain
*   IT = 3 x 25 uA = 75 uA (MT 3u = 3 x MB 1u, same L 0.2: 3x less leakage per uA than
*        L 0.4); stage 2 carries up to IT more: 0.13 (ss_hot) to 0.19 mA (ff_hot) in all
*        with the inverters, budget 0.3 mA
*   M1/M2 6u/0.18u: VOV ~0.1 V at IT/2, fully switched by the prescaler's ~0.5 V diff
*   P1..P4 8u/0.13u: VSG ~0.55 V at 75 uA (ss_cold), keeps M1/M2 out of deep triode
*        at the crossing; mirrors 1:1 so o rises and falls at IT/C(o)
*   N3/N4 3u/0.18u: mirror 1:1 from P3
*   slew at o: 75 uA / ~8 fF ~ 9 V/ns -> ~60 ps to VDD/2 against a 670 ps half period;
*        the rise (P4) and the fall (P3 -> N3 -> N4, one extra mirror) differ by tens
*        of ps: ~2-3% of duty at 750 MHz
*   INV1 2u/1.5u, INV2 1u/0.5u (L 0.13u): INV1's threshold set where the duty centres:
*        48-52% over the four corners at 540 and 750 MHz (2u/1u gave 46-50%)
* Junction areas: kit defaults.

.subckt cml2cmos in_p in_n out ibias vdd vss
XMB  ibias ibias vss vss sg13_lv_nmos w=1u l=0.2u ng=1   ; 25 uA diode, 25 uA/um at L 0.2 like the other CML diodes
XMT  t     ibias vss vss sg13_lv_nmos w=3u l=0.2u ng=3   ; 3 x MB -> IT 75 uA (budget 0.3 mA with stage 2)
XM1  x     in_n  t   vss sg13_lv_nmos w=6u l=0.18u ng=2  ; input pair: VOV ~0.1 V at IT/2, switched by the ~0.5 V diff input
XM2  y     in_p  t   vss sg13_lv_nmos w=6u l=0.18u ng=2  ; matched to XM1; in_p high -> current in y -> o high
XP1  x     x     vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; diode load, VSG ~0.55 V at 75 uA (ss_cold)
XP2  y     y     vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; matched to XP1
XP3  z     x     vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; 1:1 copy of P1 into the N3 diode
XP4  o     y     vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; 1:1 copy of P2: pulls o up
XN3  z     z     vss vss sg13_lv_nmos w=3u l=0.18u ng=1  ; diode for the pull-down mirror
XN4  o     z     vss vss sg13_lv_nmos w=3u l=0.18u ng=1  ; 1:1 copy of N3: pulls o down
XMPD o     vdd   vss vss sg13_lv_nmos w=0.15u l=4u ng=1  ; weak always-on pull-down: o at vss asleep, ~1 uA awake
XI1P o1    o     vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; inverter 1 PMOS
XI1N o1    o     vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; inverter 1 NMOS: 1.5u puts the threshold where duty is 48-52% over the corners
XI2P out   o1    vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; small output inverter: a few fF of adc_bridge
XI2N out   o1    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output inverter NMOS
.ends cml2cmos
