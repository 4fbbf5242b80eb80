pilot_wake loop: the bias loop's step response while oscillating (RV-3); code 1000, 320 ns
* Design review RV-3: a small current step into vbias while the VCO oscillates; the post
* script (benches/post_loop.py) prints the loop's 63% time, its overshoot, and a unity-gain
* frequency, a phase margin and the capacitance on vbias fitted to a two-pole loop (an
* estimate; meas/loop.py). Supply, reference, macro, loads, the tank's kick at 10 ns and
* the divider's offset: benches/harness.sp.
.include benches/harness.sp
vwake wake 0 pwl 0 0 {twake} 0 {twake+50p} {vdd}
vtune vtune 0 {vdd/2}
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
* the step: 10 uA into vbias at 160 ns (the loop has settled from start-up by then), a
* 4% step of the stage's IX: small enough to read the loop linearly
istep 0 xdut.xcore.vbias pwl(0 0 160n 0 160.1n 10u)
* trtol 1.5, not the architecture's 1 (design notes, "The sign-off's cost (issue 14)"): under the
* trapezoidal rule it reads the tank's frequency within 1.2 MHz of trtol 1 at the band's top
* (2.955 GHz) and 0.7 MHz at 2.36 GHz, every device voltage within 0.1 mV, in ~88% of the time
* points (trtol 2 read 2.2 MHz low at the top); the cal bench, under 2.6 GHz, sets 3
.option trtol=1.5
.control
save v(xdut.xcore.vbias) v(xdut.xcore.vcm) v(xdut.tank_p) v(xdut.tank_n)
tran 5p 320n 0 10p
write loop.raw
.endc
.end
