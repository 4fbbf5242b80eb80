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
* trtol 1.5, not the architecture's 1 (design notes, "The sign-off's cost (issue 14)"): under the
* trapezoidal rule it reads the tank's frequency within 1.2 MHz of trtol 1 at the band's top
* (2.955 GHz) and 0.7 MHz at 2.36 GHz, every device voltage within 0.1 mV, in ~88% of the time
* points (trtol 2 read 2.2 MHz low at the top); the cal bench, under 2.6 GHz, sets 3
.option trtol=1.5
.control
save v(xdut.tank_p) v(xdut.tank_n)
tran 5p 310n 0 10p
write band.raw
.endc
.end
