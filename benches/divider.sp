pilot_wake divider: the prescaler leaves its balanced point on its own mismatch (RV-5); 2.44 GHz, 40 ns
* Design review RV-5: the CML latches are symmetric. This deck states no offset, and its row
* runs mismatch samples only, so that the divider is seen to leave its balanced point on its
* own random offsets. (The plain run, with no mismatch, left it too, at 8.2 ns at tt, on the
* simulator's numerical asymmetry alone: a start that silicon does not promise.)
* The buffer is driven by the tank's sine, 0.25 V zero-peak a side at VDD, from t = 0; ideal
* bias currents (the bias block's 50 uA lines), biased from the operating point.
* benches/post_divider.py reads divider.raw and prints div_start_ns: the end of the last DIV4
* period that is off 4 input periods by more than 2%.
.param fin=2.44e9 amp=0.25
vdd vdd 0 {vdd}
bp tp 0 v = {vdd} + {amp}*sin(2*pi*{fin}*time)
bn tn 0 v = {vdd} - {amp}*sin(2*pi*{fin}*time)
ibb 0 nbb 50u
ibp 0 nbp 50u
xbuf tp tn lo_p lo_n nbb vdd 0 cml_buf
clop lo_p 0 100f
clon lo_n 0 100f
xpre lo_p lo_n d4p d4n nbp vdd 0 prescaler
.include cells/prescaler.sp
.control
save v(d4p) v(d4n)
tran 2p 40n 0 2p
write divider.raw
.endc
.end
