pilot_wake hop: awake at code 0111, one-code hop to 1000 at 200 ns and back at 400 ns, 600 ns
* Architecture, Benches: hop rows (hop_settle, hop_ripple), through benches/post_hop.py,
* which reads hop.raw. Supply, reference (always on; the macro gates it), macro, loads,
* the tank's kick at twake (10 ns) and the divider's stated offset: benches/harness.sp
.include benches/harness.sp
vwake wake 0 pwl 0 0 {twake} 0 {twake+50p} {vdd}
vtune vtune 0 {vdd/2}
vc3 code3 0 pwl 0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0
vc2 code2 0 pwl 0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd}
vc1 code1 0 pwl 0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd}
vc0 code0 0 pwl 0 {vdd} 200n {vdd} 200.1n 0 400n 0 400.1n {vdd}
* trtol 1 (as ngspice sets with XSPICE devices in the cal bench): the default 7 read the
* frequency 0.4% and the amplitude 1.7% low against a 4 ps step (startup bench, tt)
.option trtol=1
.control
save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.vbias) v(xdut.xcore.vcm)
tran 5p 600n 0 10p
write hop.raw
.endc
.end
