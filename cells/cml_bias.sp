* cml_bias: the prescaler's tail bias diode
*
* Ports
*   ibias   CURRENT input (50 uA from the bias block's PMOS mirror) and, being the diode's
*           gate and drain, also the tail BIAS VOLTAGE shared by the four cml_latch tails
*   vss
*
* Why a leaf of its own: the prescaler is a level above and holds instances only, and the
* four latches share one 50 uA line. A diode inside each latch would put four diodes in
* parallel on that line (each latch then mirrors a quarter of a current that depends on
* how many latches share it); one diode here keeps the latch's ibias a plain voltage
* port and the ratio explicit: each latch tail is 10 x this diode (20u vs 2u, same L).
*
* Sizing: 2u/0.2u at 50 uA: VGS 0.56 V (tt), 0.60 (ss_hot), 0.49 (ff_hot). L 0.2 as the
* tails: its halo VT leaks 3x less per uA than L 0.4 asleep (sleep budget at ff_hot).
* Gate load: four 20u x 0.2u tails, ~0.2 pF, charged by 50 uA to ~0.6 V: the slowest bias
* line, within 10% at 4.8 ns after WAKE at ss_hot (bias bench). Asleep (no current): off.
* Junction areas: kit defaults.

.subckt cml_bias ibias vss
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ; 50 uA diode; latch tails are 10 x -> 0.5 mA each
.ends cml_bias
