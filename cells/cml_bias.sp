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
* port and the ratio explicit: each latch tail is 11 x this diode (22u vs 2u, same L).
*
* Sizing: 2u/0.4u at 50 uA, ~25 uA/um: VGS ~0.55 V (tt), VDSAT ~0.15 V in the tails;
* L 0.4u as the tails, for mirror accuracy. Gate load: four 22u x 0.4u tails, ~0.3 pF,
* charged by 50 uA to ~0.55 V in ~3.5 ns at wake. Asleep (no current): off, no path.
* Junction areas: kit defaults.

.subckt cml_bias ibias vss
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ; 50 uA diode; latch tails are 11 x -> 0.55 mA each
.ends cml_bias
