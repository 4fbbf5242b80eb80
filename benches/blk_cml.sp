blk_cml: tank sine -> cml_buf -> prescaler /4 -> cml2cmos: swing, division from the DC point, duty, currents, Cin, asleep
* One VDD, a zero-volt ammeter per block (cml_bias on the prescaler's); ideal bias currents
* (the bias block's ipre into cml_bias, whose line biases the buffer and the latches, and ic2c).
* Tank: DC at VDD, amp zero-peak per side, ramped in over tramp from tdel. No .ic anywhere:
* the latches are symmetric, and the divider leaves its balanced DC point on the 6 mV
* offset stated below (the same as the whole-circuit benches', benches/harness.sp).
* Runs: (a) biased from t = 0, 0.25 V per side, 2.15 / 2.44 / 2.8 / 3.0 GHz, 24 ns, judged
* over 12-24 ns; (m) 0.4 V per side at 2.15 and 3.0 GHz (currents, division); (w) wake:
* asleep DC point, bias on at 2 ns, tank growing 3 -> 28 ns, 2.15 and 3.0 GHz, judged over
* 30-45 ns; then asleep (bias 0, tank at rest).
* Prints per run and frequency (tag <run>_<GHz x 100>): buf_amp (LO diff zero-peak, V),
* div_err (largest |DIV4 period x fin - 4| over 4 periods), c2c_duty (%), i_buf/i_pre/i_c2c
* (mA; i_pre with cml_bias); then buf_cin_diff_ff and buf_rin_diff_kohm at 2.44 GHz, and sleep_ua.
.param fin=2.8e9 amp=0.25 ib=1 won=1 tw=2n tdel=0 tramp=2n
vdd vdd 0 {vdd}
vbuf vdd vdd_b 0
vpre vdd vdd_p 0
vc2c vdd vdd_c 0
vinp tp mp dc 0 ac 0.5
vinn tn mn dc 0 ac 0.5 180
bp mp 0 v = {vdd} + {amp}*min(1, max(0, time-{tdel})/{tramp})*sin(2*pi*{fin}*time)
bn mn 0 v = {vdd} - {amp}*min(1, max(0, time-{tdel})/{tramp})*sin(2*pi*{fin}*time)
ibp 0 nbp pwl(0 {50u*ib*won} {tw} {50u*ib*won} {tw+1n} {50u*ib})
ibc 0 nbc pwl(0 {25u*ib*won} {tw} {25u*ib*won} {tw+1n} {25u*ib})
vwk wk 0 pwl(0 {won*ib*vdd} {tw} {won*ib*vdd} {tw+50p} {vdd*ib})
xcb nbp wk vcml vdd_p 0 cml_bias
xbuf tp tn lo_p lo_n vcml vdd_b 0 cml_buf
clop lo_p 0 100f
clon lo_n 0 100f
xpre lo_p lo_n d4p d4n vcml vdd_p 0 prescaler
xc2c d4p d4n div4 nbc vdd_c 0 cml2cmos
cbr div4 0 3f
* the stated divider imbalance: 3 uA from the first master's q_n to its q_p, 6 mV diff
idiv xpre.m1_n xpre.m1_p 3u
.include cells/prescaler.sp

.control
op
let vhalf = v(vdd)/2
set vh = "$&vhalf"
ac lin 1 2.44e9 2.44e9
let yin = -i(vinp)
let buf_cin_diff_ff = imag(yin)/(2*pi*2.44e9)*1e15
let buf_rin_diff_kohm = 1/real(yin)/1000
echo "buf_cin_diff_ff = $&buf_cin_diff_ff"
echo "buf_rin_diff_kohm = $&buf_rin_diff_kohm"
set run = a
set t0 = 12n
set t1 = 24n
set flist = ( 2.15e9 2.44e9 2.8e9 3.0e9 )
set nrun = 0
while $nrun < 3
  if $nrun = 1
    set run = m
    alterparam amp=0.4
    set flist = ( 2.15e9 3.0e9 )
  end
  if $nrun = 2
    set run = w
    alterparam amp=0.25
    alterparam won=0
    alterparam tdel=3n
    alterparam tramp=25n
    set t0 = 30n
    set t1 = 45n
  end
  foreach f $flist
    alterparam fin=$f
    reset
    save lo_p lo_n d4p d4n div4 vbuf#branch vpre#branch vc2c#branch
    tran 2p $t1 0 2p
    let tg = floor($f/1e7 + 0.5)
    let vd = v(lo_p) - v(lo_n)
    meas tran bmax max vd from=$t0 to=$t1
    meas tran bmin min vd from=$t0 to=$t1
    let bamp = (bmax lt -bmin) ? bmax : -bmin
    meas tran p1 when v(d4p)=v(d4n) rise=1 td=$t0
    meas tran p2 when v(d4p)=v(d4n) rise=2 td=$t0
    meas tran p3 when v(d4p)=v(d4n) rise=3 td=$t0
    meas tran p4 when v(d4p)=v(d4n) rise=4 td=$t0
    meas tran p5 when v(d4p)=v(d4n) rise=5 td=$t0
    let e1 = abs((p2-p1)*$f - 4)
    let e2 = abs((p3-p2)*$f - 4)
    let e3 = abs((p4-p3)*$f - 4)
    let e4 = abs((p5-p4)*$f - 4)
    let derr = (e1 gt e2) ? e1 : e2
    let derr = (derr gt e3) ? derr : e3
    let derr = (derr gt e4) ? derr : e4
    meas tran cr1 when v(div4)=$vh rise=1 td=$t0
    meas tran cr2 when v(div4)=$vh rise=2 td=$t0
    meas tran cf1 when v(div4)=$vh fall=1 td=$t0
    meas tran cf2 when v(div4)=$vh fall=2 td=$t0
    let hi = (cf1 gt cr1) ? (cf1 - cr1) : (cf2 - cr1)
    let duty = 100*hi/(cr2 - cr1)
    meas tran ib avg i(vbuf) from=$t0 to=$t1
    meas tran ip avg i(vpre) from=$t0 to=$t1
    meas tran ic avg i(vc2c) from=$t0 to=$t1
    let iba = abs(ib)*1e3
    let ipa = abs(ip)*1e3
    let ica = abs(ic)*1e3
    echo "buf_amp_{$run}_$&tg = $&bamp"
    echo "div_err_{$run}_$&tg = $&derr"
    echo "c2c_duty_{$run}_$&tg = $&duty"
    echo "i_buf_ma_{$run}_$&tg = $&iba"
    echo "i_pre_ma_{$run}_$&tg = $&ipa"
    echo "i_c2c_ma_{$run}_$&tg = $&ica"
    destroy all
  end
  let nrun = $nrun + 1
  set nrun = "$&nrun"
end
* asleep: every bias current zero, the tank at rest at VDD
alterparam ib=0
alterparam amp=0
alterparam won=1
reset
save vbuf#branch vpre#branch vc2c#branch
tran 10p 40n 0 100p
meas tran sb avg i(vbuf) from=20n to=40n
meas tran sp avg i(vpre) from=20n to=40n
meas tran sc avg i(vc2c) from=20n to=40n
let sleep_ua = (abs(sb) + abs(sp) + abs(sc))*1e6
echo "sleep_ua = $&sleep_ua"
.endc
.end
