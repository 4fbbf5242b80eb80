pilot_wake startup: code 1000, WAKE at 10 ns with the 1 mV differential kick, 300 ns
* Architecture, Benches: startup row. Prints startup_ns, amplitude_v, power_mw, vcm_v,
* bias_ns, ib_ma, freq_ghz, the pair's conduction_deg and i1_over_ib (review RV-1) and the
* worst device voltage on the tank nodes over the whole run from WAKE, vdev_max_v (RV-2, RV-8),
* through benches/post_startup.py,
* which reads startup.raw. VTUNE is vtune_frac x VDD (mid-scale by default); a row's `at`
* sets it, e.g. at = {vtune_frac = [0, 1]} (a later .param line overrides this one).
* Supply, reference (always on; the macro gates it), macro, loads, the tank's kick at
* twake (10 ns) and the divider's stated offset: benches/harness.sp
* 300 ns (410 before; the architecture's table gives 400): the final figures are read over the
* last 100 ns, and over 200-300 ns the power, VCM and tail current of the 410 ns runs read
* their 310-410 ns values within 0.01% at all four corners, the envelope within 0.1 mV
* (clean-clone CI run of 97984c0; design notes, "The sign-off's cost (issue 14)")
.include benches/harness.sp
.param vtune_frac=0.5
vwake wake 0 pwl 0 0 {twake} 0 {twake+50p} {vdd}
vtune vtune 0 {vtune_frac*vdd}
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
* sense copies of the pair devices (review RV-1): the size of xm1/xm2 in cells/vco_pair.sp,
* drain, gate and source driven by ideal copies of the pair's own nets (bulk 0, as the
* pair's), so they load nothing; their channel currents are the pair's drain currents.
* Net names survive extraction where the layout's device names do not. mm_ok=0 keeps the
* kit's mismatch off them: a mismatch run gives them the nominal device, not the pair's
* own offsets.
esdp sdp 0 xdut.tank_p 0 1
esgp sgp 0 xdut.xcore.xpair.gp 0 1
esdn sdn 0 xdut.tank_n 0 1
esgn sgn 0 xdut.xcore.xpair.gn 0 1
essc ssc 0 xdut.xcore.vcm 0 1
xsp sdp sgp ssc 0 sg13_lv_nmos w=360u l=0.13u ng=90 mm_ok=0
xsn sdn sgn ssc 0 sg13_lv_nmos w=360u l=0.13u ng=90 mm_ok=0
* trtol 1.5, not the architecture's 1 (design notes, "The sign-off's cost (issue 14)"): under the
* trapezoidal rule it reads the tank's frequency within 1.2 MHz of trtol 1 at the band's top
* (2.955 GHz) and 0.7 MHz at 2.36 GHz, every device voltage within 0.1 mV, in ~88% of the time
* points (trtol 2 read 2.2 MHz low at the top); the cal bench, under 2.6 GHz, sets 3
.option trtol=1.5
.control
save v(vdd) v(xdut.tank_p) v(xdut.tank_n) v(wake) i(vdd) v(xdut.xcore.vcm) v(xdut.xcore.vbias) i(l.xdut.xtank.l1) i(l.xdut.xtank.l2)
save v(xdut.xcore.xpair.gp) v(xdut.xcore.xpair.gn) @n.xsp.nsg13_lv_nmos[ids] @n.xsn.nsg13_lv_nmos[ids] v(vtune)
save v(xdut.xvar.gp) v(xdut.xvar.gn) v(xdut.xvar.vb)
save v(xdut.xbank.m0p) v(xdut.xbank.m0n) v(xdut.xbank.m1p) v(xdut.xbank.m1n) v(xdut.xbank.m2p) v(xdut.xbank.m2n) v(code0) v(code1) v(code2)
save v(xdut.xbank.m3p) v(xdut.xbank.m3n) v(code3) v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.s) v(xdut.xamp.o1)
save v(xdut.xamp.nb1) v(xdut.xamp.bp) v(xdut.xamp.bn)
save v(xdut.xbank.g0) v(xdut.xbank.g1) v(xdut.xbank.g2) v(xdut.xbank.g3)
save v(xdut.xbank.pd0) v(xdut.xbank.pd1) v(xdut.xbank.pd2) v(xdut.xbank.pd3)
tran 5p 300n 0 10p
write startup.raw
.endc
.end
