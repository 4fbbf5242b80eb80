pilot_wake hop: awake at code 0111, one-code hop to 1000 at 100 ns and back at 230 ns, 360 ns
* Architecture, Benches: hop rows (hop_settle, hop_ripple), through benches/post_hop.py,
* which reads hop.raw. Each hop has 130 ns: the settle limit (30 ns) and the 100 ns final
* window that settle's definition averages; the first hop comes 90 ns after WAKE, after the
* slowest corner's start-up (<= 38 ns, window bench) and the limiter's settling. Design
* review RV-12: the post script also judges every tank device over the whole run from WAKE
* (benches/tank_devices.py: pair, varactor, bank, amp_ctl) and prints the envelope's
* highest and lowest between each hop and its settle.
* Supply, reference (always on; the macro gates it), macro, loads, the tank's kick at twake
* (10 ns) and the divider's stated offset: benches/harness.sp
.include benches/harness.sp
vwake wake 0 pwl 0 0 {twake} 0 {twake+50p} {vdd}
vtune vtune 0 {vdd/2}
vc3 code3 0 pwl 0 0 100n 0 100.1n {vdd} 230n {vdd} 230.1n 0
vc2 code2 0 pwl 0 {vdd} 100n {vdd} 100.1n 0 230n 0 230.1n {vdd}
vc1 code1 0 pwl 0 {vdd} 100n {vdd} 100.1n 0 230n 0 230.1n {vdd}
vc0 code0 0 pwl 0 {vdd} 100n {vdd} 100.1n 0 230n 0 230.1n {vdd}
* trtol 1.5, not the architecture's 1 (design notes, "The sign-off's cost (issue 14)"): under the
* trapezoidal rule it reads the tank's frequency within 1.2 MHz of trtol 1 at the band's top
* (2.955 GHz) and 0.7 MHz at 2.36 GHz, every device voltage within 0.1 mV, in ~88% of the time
* points (trtol 2 read 2.2 MHz low at the top); the cal bench, under 2.6 GHz, sets 3
.option trtol=1.5
.control
* the device list of benches/tank_devices.py (pair, varactor, bank, amp_ctl) and the code
save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.vbias) v(code3) v(code2) v(code1) v(code0)
save v(xdut.xcore.xpair.gp) v(xdut.xcore.xpair.gn) v(xdut.xcore.vcm)
save v(xdut.xbank.m0p) v(xdut.xbank.m0n) v(xdut.xbank.m1p) v(xdut.xbank.m1n)
save v(xdut.xbank.m2p) v(xdut.xbank.m2n) v(xdut.xbank.m3p) v(xdut.xbank.m3n)
save v(xdut.xbank.g0) v(xdut.xbank.g1) v(xdut.xbank.g2) v(xdut.xbank.g3)
save v(xdut.xbank.pd0) v(xdut.xbank.pd1) v(xdut.xbank.pd2) v(xdut.xbank.pd3)
save v(xdut.xvar.gp) v(xdut.xvar.gn) v(xdut.xvar.vb)
save v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.s) v(xdut.xamp.o1) v(xdut.xamp.bp) v(xdut.xamp.bn) v(xdut.xamp.nb1)
tran 5p 360n 0 10p
write hop.raw
.endc
.end
