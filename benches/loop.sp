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
* trtol 1, as in the startup bench
.option trtol=1
.control
save v(xdut.xcore.vbias) v(xdut.xcore.vcm) v(xdut.tank_p) v(xdut.tank_n)
tran 5p 320n 0 10p
write loop.raw
.endc
.end
