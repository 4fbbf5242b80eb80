pilot_wake hop_dev: code A from t = 0, WAKE at 10 ns, A -> B at 60 ns and B -> A at 110 ns, 160 ns
* Design review RV-12: every device on the tank nodes under the sg13_lv cards' 1.6 V through
* a code change, and the envelope neither lifted nor collapsed by it. The code is held from
* t = 0 (as a sleep that keeps its code would), WAKE rises at 10 ns with the tank's 1 mV kick,
* the code goes to B at 60 ns (the wake settled: start-up <= 17 ns at the fast corner, window
* bench) and back to A at 110 ns, each with a 20 ps edge on every bit at once (the review's
* case; the logic's own edges are slower). A row's `at` sets hop = 16 A + B (A, B the codes
* 0 to 15: 0111 <-> 1000 is 120, 0011 <-> 0100 52, 1000 <-> 0100 132, 1111 <-> 0000 240)
* and vtune_frac (VTUNE = vtune_frac x VDD). The post script (benches/post_hop_dev.py)
* prints vdev_max_v (whole run from WAKE), env_peak_pct and env_dip_pct (the envelope
* between each hop and its settle against the new code's final amplitude, worst of the two
* hops) and each hop's settle as information.
* Supply, reference (always on; the macro gates it), macro, loads, the tank's kick and the
* divider's stated offset: benches/harness.sp
.include benches/harness.sp
.param hop=120 vtune_frac=1 th1=60n th2=110n tedge=20p
.param code_a={floor(hop/16)} code_b={hop-16*floor(hop/16)}
.param a3={floor(code_a/8)-2*floor(code_a/16)} a2={floor(code_a/4)-2*floor(code_a/8)}
.param a1={floor(code_a/2)-2*floor(code_a/4)} a0={code_a-2*floor(code_a/2)}
.param b3={floor(code_b/8)-2*floor(code_b/16)} b2={floor(code_b/4)-2*floor(code_b/8)}
.param b1={floor(code_b/2)-2*floor(code_b/4)} b0={code_b-2*floor(code_b/2)}
vwake wake 0 pwl 0 0 {twake} 0 {twake+50p} {vdd}
vtune vtune 0 {vtune_frac*vdd}
vc3 code3 0 pwl 0 {a3*vdd} {th1} {a3*vdd} {th1+tedge} {b3*vdd} {th2} {b3*vdd} {th2+tedge} {a3*vdd}
vc2 code2 0 pwl 0 {a2*vdd} {th1} {a2*vdd} {th1+tedge} {b2*vdd} {th2} {b2*vdd} {th2+tedge} {a2*vdd}
vc1 code1 0 pwl 0 {a1*vdd} {th1} {a1*vdd} {th1+tedge} {b1*vdd} {th2} {b1*vdd} {th2+tedge} {a1*vdd}
vc0 code0 0 pwl 0 {a0*vdd} {th1} {a0*vdd} {th1+tedge} {b0*vdd} {th2} {b0*vdd} {th2+tedge} {a0*vdd}
* trtol 1.5, not the architecture's 1 (design notes, "The sign-off's cost (issue 14)"): under the
* trapezoidal rule it reads the tank's frequency within 1.2 MHz of trtol 1 at the band's top
* (2.955 GHz) and 0.7 MHz at 2.36 GHz, every device voltage within 0.1 mV, in ~88% of the time
* points (trtol 2 read 2.2 MHz low at the top); the cal bench, under 2.6 GHz, sets 3
.option trtol=1.5
.control
* the device list of benches/tank_devices.py (pair, varactor, bank, amp_ctl), the code, the
* tail line and the limiter's integrator
save v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(code3) v(code2) v(code1) v(code0)
save v(xdut.xcore.xpair.gp) v(xdut.xcore.xpair.gn) v(xdut.xcore.vcm)
save v(xdut.xbank.m0p) v(xdut.xbank.m0n) v(xdut.xbank.m1p) v(xdut.xbank.m1n)
save v(xdut.xbank.m2p) v(xdut.xbank.m2n) v(xdut.xbank.m3p) v(xdut.xbank.m3n)
save v(xdut.xbank.g0) v(xdut.xbank.g1) v(xdut.xbank.g2) v(xdut.xbank.g3)
save v(xdut.xbank.pd0) v(xdut.xbank.pd1) v(xdut.xbank.pd2) v(xdut.xbank.pd3)
save v(xdut.xvar.gp) v(xdut.xvar.gn) v(xdut.xvar.vb)
save v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.s) v(xdut.xamp.o1) v(xdut.xamp.bp) v(xdut.xamp.bn) v(xdut.xamp.nb1)
save v(xdut.ibt) v(xdut.xamp.o2)
tran 5p 160n 0 10p
write hop_dev.raw
.endc
.end
