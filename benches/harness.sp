* harness: what every whole-circuit bench shares (architecture, Benches): the supply, the
* system's 50 uA reference, the macro, its loads and the two imbalances stated here.
* A deck includes this file, then sets WAKE (node wake), VTUNE (node vtune), the code
* (nodes code3..code0) and, where it differs from the default, these parameters:
*   twake   the first WAKE rise, where the tank's kick is injected
*   twake2  a second WAKE rise with a second kick (the cal bench); default past any run
*   dvdd, tvdd, tvdd2  a supply step of dvdd at tvdd (0.2 ns edge), back at tvdd2 (the tune
*           bench's pushing); by default no step (dvdd 0, both instants past any run)
*   div_ofs the divider's stated imbalance (below), 3 uA; 0 in the rows that run mismatch
*           samples with no stated offset
*   cdiv4   the chirp PLL's input on each of div4_p and div4_n, 20 fF (the datasheet's pin
*           table)
.include cells/pilot_wake.sp
.include cells/vco_core.sp
.include cells/prescaler.sp
.param twake=10n twake2=1 dvdd=0 tvdd=1 tvdd2=2 div_ofs=3u cdiv4=20f
* C_diff at 2.44 GHz (frequency plan): 2.127 pF; the kick is C_diff x 1 mV = 2.13 fC
.param cdiff=2.127p qkick={cdiff*1m} tkick=40p

vdd vdd 0 pwl(0 {vdd} {tvdd} {vdd} {tvdd+0.2n} {vdd+dvdd} {tvdd2} {vdd+dvdd} {tvdd2+0.2n} {vdd})

* The system's 50 uA reference stays on; the macro's power-down gates it (bias.sp). It
* has a supply of its own (not counted in the macro's current), an output that holds its
* current down to ~0.2 V of headroom and then falls to zero (a pMOS mirror's compliance:
* 76% at 0.1 V, 96% at 0.2 V), and 0.2 pF on its line (an estimate: ~1 mm of route and
* the source's own output). Asleep the macro's switch is open and the line rises into
* compliance: nothing flows into the macro. At WAKE the line's charge flows into the
* bias block's input diode first.
vrefs vrefs 0 {vdd}
biref vrefs iref i = 50u*tanh(max(v(vrefs,iref), 0)/0.1)
cref iref 0 0.2p

xdut vdd 0 iref wake vtune code3 code2 code1 code0 lo_p lo_n div4_p div4_n div4 pilot_wake
* the mixer port's load on each LO output; the chirp PLL's input on each /4 output; the
* counter's clock input on div4
clop lo_p 0 100f
clon lo_n 0 100f
cd4p div4_p 0 {cdiv4}
cd4n div4_n 0 {cdiv4}
cdiv div4 0 3f

* The tank's 1 mV imbalance (DR-2): no .ic on the tank; a differential charge of
* C_diff x 1 mV injected by a 40 ps triangular current pulse at each WAKE rise.
ikick xdut.tank_n xdut.tank_p pwl(0 0 {twake} 0 {twake+tkick/2} {2*qkick/tkick} {twake+tkick} 0
+ {twake2} 0 {twake2+tkick/2} {2*qkick/tkick} {twake2+tkick} 0)
* The divider's imbalance: the prescaler's latches are symmetric, and a symmetric divider's
* balanced point is an equilibrium that, in simulation, only numerical asymmetry leaves (with
* the first cut's core, the cal bench at tt read the same figures without this source; the
* divider bench's plain run left it at 8.2 ns). So that no bench rests on that, 3 uA from
* the first master's q_n to its q_p (990 ohm loads: a 6 mV differential offset, the size of
* a 1.3% load mismatch) stands in for the latch's random offset; the current returns
* through the two loads, so the supply sees none of it, awake or asleep.
idiv xdut.xpre.m1_n xdut.xpre.m1_p {div_ofs}
