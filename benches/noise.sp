pilot_wake noise: .noise of vbias at the awake DC point; prints vbias_nv at 1 MHz (an estimate)
* Architecture, Benches: vbias_noise (stretch). The RF path is not modelled: the pair sits
* at its balanced operating point, not oscillating, so the figure is an estimate of the
* start-up stage's own noise on vbias (DR-7). benches/post_noise.py reads noise.raw and
* prints vbias_nv and the three largest contributors.
.include cells/pilot_wake.sp
.include cells/vco_core.sp
.include cells/prescaler.sp
vdd vdd 0 {vdd}
vwake wake 0 {vdd}
viref vref 0 {vdd}
iref vref iref 50u
vtune vtune 0 dc {vdd/2} ac 1
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
xdut vdd 0 iref wake vtune code3 code2 code1 code0 lo_p lo_n div4_p div4_n div4 pilot_wake
clop lo_p 0 100f
clon lo_n 0 100f
.control
op
* the last 1 (points per summary) makes ngspice keep each device's contribution
noise v(xdut.xcore.vbias) vtune lin 1 1meg 1meg 1
setplot noise1
write noise.raw all
.endc
.end
