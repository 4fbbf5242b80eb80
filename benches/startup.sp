pilot_wake startup: code 1000, WAKE at 10 ns with the 1 mV differential kick, 410 ns
* Architecture, Benches: startup row. Prints startup_ns, amplitude_v, power_mw, vcm_v,
* bias_ns through benches/post_startup.py, which reads startup.raw.
* Supply, reference (always on; the macro gates it), macro, loads, the tank's kick at
* twake (10 ns) and the divider's stated offset: benches/harness.sp
.include benches/harness.sp
vwake wake 0 pwl 0 0 {twake} 0 {twake+50p} {vdd}
vtune vtune 0 {vdd/2}
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
* trtol 1 (as ngspice sets with XSPICE devices in the cal bench): the default 7 read the
* frequency 0.4% and the amplitude 1.7% low against a 4 ps step (startup bench, tt)
.option trtol=1
.control
save v(vdd) v(xdut.tank_p) v(xdut.tank_n) v(wake) i(vdd) v(xdut.xcore.vcm) v(xdut.xcore.vbias) i(l.xdut.xtank.l1) i(l.xdut.xtank.l2)
tran 5p 410n 0 10p
write startup.raw
.endc
.end
