pilot_wake noise: .noise of vbias at the awake DC point; prints vbias_nv at 1 MHz (an estimate)
* Architecture, Benches: vbias_noise (stretch). The RF path is not modelled: the pair sits
* at its balanced operating point, not oscillating, so the figure is an estimate of the
* start-up stage's own noise on vbias (DR-7). benches/post_noise.py reads noise.raw and
* prints vbias_nv and the three largest contributors. Supply, reference, macro and loads:
* benches/harness.sp (its kicks are zero at the operating point).
.include benches/harness.sp
vwake wake 0 {vdd}
vtune vtune 0 dc {vdd/2} ac 1
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
.control
op
* the last 1 (points per summary) makes ngspice keep each device's contribution
noise v(xdut.xcore.vbias) vtune lin 1 1meg 1meg 1
setplot noise1
write noise.raw all
.endc
.end
