pilot_wake window: one wake at a fixed code and VTUNE, 160 ns (the amplitude window, RV-8)
* Design review RV-8: every device on the tank nodes under the model cards' 1.6 V over the
* whole run (the wake's overshoot included), the amplitude >= 0.40 V at the slow corners,
* at the band's codes and VTUNE ends. The code is held from t = 0 (as a sleep that keeps
* its code would), WAKE rises at 10 ns with the tank's 1 mV kick; the post script
* (benches/post_window.py) prints vdev_max_v (whole run from WAKE), amplitude_v (mean
* envelope over the last 50 ns), overshoot_pct (peak envelope over final), startup_ns and
* freq_ghz. A row's `at` sets code (0 to 15) and vtune_frac (VTUNE = vtune_frac x VDD).
* Supply, reference (always on; the macro gates it), macro, loads, the tank's kick and the
* divider's stated offset: benches/harness.sp
.include benches/harness.sp
.param code=8 vtune_frac=0.5
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vwake wake 0 pwl 0 0 {twake} 0 {twake+50p} {vdd}
vtune vtune 0 {vtune_frac*vdd}
vc3 code3 0 {b3*vdd}
vc2 code2 0 {b2*vdd}
vc1 code1 0 {b1*vdd}
vc0 code0 0 {b0*vdd}
* trtol 1.5, not the architecture's 1 (design notes, "The sign-off's cost (issue 14)"): under the
* trapezoidal rule it reads the tank's frequency within 1.2 MHz of trtol 1 at the band's top
* (2.955 GHz) and 0.7 MHz at 2.36 GHz, every device voltage within 0.1 mV, in ~88% of the time
* points (trtol 2 read 2.2 MHz low at the top); the cal bench, under 2.6 GHz, sets 3
.option trtol=1.5
.control
save v(xdut.tank_p) v(xdut.tank_n) v(div4_p) v(div4_n) v(vtune) v(code3) v(code2) v(code1) v(code0)
save v(xdut.xcore.xpair.gp) v(xdut.xcore.xpair.gn) v(xdut.xcore.vcm) v(xdut.xcore.vbias)
save v(xdut.xbank.m0p) v(xdut.xbank.m0n) v(xdut.xbank.m1p) v(xdut.xbank.m1n)
save v(xdut.xbank.m2p) v(xdut.xbank.m2n) v(xdut.xbank.m3p) v(xdut.xbank.m3n)
save v(xdut.xbank.g0) v(xdut.xbank.g1) v(xdut.xbank.g2) v(xdut.xbank.g3)
save v(xdut.xbank.pd0) v(xdut.xbank.pd1) v(xdut.xbank.pd2) v(xdut.xbank.pd3)
save v(xdut.xvar.gp) v(xdut.xvar.gn) v(xdut.xvar.vb)
save v(xdut.ibt) i(l.xdut.xtank.l1) i(l.xdut.xtank.l2)
save v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.s) v(xdut.xamp.o1) v(xdut.xamp.o2) v(xdut.xamp.o3) v(xdut.xamp.nb1) v(xdut.xamp.bp) v(xdut.xamp.bn) v(xdut.xamp.ox)
tran 5p 160n 0 10p
write window.raw
.endc
.end
