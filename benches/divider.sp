pilot_wake divider: the CML chain as wired in the macro divides by 4 on its own mismatch (RV-5); 40 ns
* Design review RV-5: the CML latches are symmetric. This deck states no offset, and its rows
* run mismatch samples only, so that the divider is seen to leave its balanced point on its
* own random offsets and divide by exactly 4.
* The chain as pilot_wake wires it: the bias block (from the system's 50 uA reference, as in
* benches/harness.sp; WAKE high from t = 0, biased from the operating point, its tail line
* into a 0.6 V sink) feeds cml_bias, whose line biases cml_buf and the prescaler, and
* cml2cmos. The buffer is driven by the
* tank's sine at VDD, amp zero-peak differential (amp/2 a side) at fin, from t = 0. Loads:
* the mixer port's 100 fF on each LO output, the chirp PLL's input on each DIV4 output
* (cdiv4, the datasheet's pin table), the counter's clock input on div4.
* A row's `at` sets fin and amp (the tank's frequency and level at the crossing it judges).
* benches/post_divider.py reads divider.raw and prints div_ratio (input periods per DIV4
* period over 20-40 ns) and div_start_ns (the end of the last DIV4 period that is off 4 input
* periods by more than 2%).
.param fin=2.44e9 amp=0.435 cdiv4=20f
vdd vdd 0 {vdd}
bp tp 0 v = {vdd} + {amp/2}*sin(2*pi*{fin}*time)
bn tn 0 v = {vdd} - {amp/2}*sin(2*pi*{fin}*time)
vrefs vrefs 0 {vdd}
biref vrefs iref i = 50u*tanh(max(v(vrefs,iref), 0)/0.1)
cref iref 0 0.2p
vwake wake 0 {vdd}
vcode code 0 0
vibt ibt 0 0.6
xbias iref wake ibt ipre ic2c 0 0 0 0 vdd 0 bias
xcb ipre wake vcml vdd 0 cml_bias
xbuf tp tn lo_p lo_n vcml vdd 0 cml_buf
clop lo_p 0 100f
clon lo_n 0 100f
xpre lo_p lo_n d4p d4n vcml vdd 0 prescaler
cd4p d4p 0 {cdiv4}
cd4n d4n 0 {cdiv4}
xc2c d4p d4n div4 ic2c vdd 0 cml2cmos
cdiv div4 0 3f
.include cells/prescaler.sp
.control
save v(d4p) v(d4n) v(lo_p) v(lo_n) v(xpre.s1_p) v(xpre.s1_n) v(div4)
tran 2p 40n 0 2p
write divider.raw
.endc
.end
