pilot_wake band: code 0 for 150 ns from WAKE, then code 15 for 150 ns; prints f_code0_ghz, f_code15_ghz
* Architecture, Benches: band rows (band_top, band_bottom), through benches/post_band.py
* which reads band.raw. Supply, reference (always on; the macro gates it), macro, loads,
* the tank's kick at twake (10 ns) and the divider's stated offset: benches/harness.sp
.include benches/harness.sp
vwake wake 0 pwl 0 0 {twake} 0 {twake+50p} {vdd}
vtune vtune 0 {vdd/2}
vc3 code3 0 pwl 0 0 {twake+150n} 0 {twake+150.1n} {vdd}
vc2 code2 0 pwl 0 0 {twake+150n} 0 {twake+150.1n} {vdd}
vc1 code1 0 pwl 0 0 {twake+150n} 0 {twake+150.1n} {vdd}
vc0 code0 0 pwl 0 0 {twake+150n} 0 {twake+150.1n} {vdd}
* trtol 1 (as ngspice sets with XSPICE devices in the cal bench): the default 7 read the
* frequency 0.4% and the amplitude 1.7% low against a 4 ps step (startup bench, tt)
.option trtol=1
.control
save v(xdut.tank_p) v(xdut.tank_n)
tran 5p 310n 0 10p
write band.raw
.endc
.end
