model_supply: the macro's supply current awake and asleep, by DC (no oscillation)
* A block deck of the model bench (benches/model.py), which prepends the header, the cells
* and the levels above (pilot_wake, vco_core, prescaler). The reference as in
* benches/harness.sp (always on; the macro gates it), code 1000, VTUNE mid-scale. The tank
* does not oscillate at a DC point: the pair carries its tail current IB as a DC current,
* and the CML stages their tail currents, which is what they draw switching too. Prints
* idd_awake_ma and idd_sleep_ua (the macro's VDD current, the reference's own supply apart),
* and vcm_sleep_v, the tail node asleep.
vdd vdd 0 {vdd}
vwake wake 0 {vdd}
vtune vtune 0 {vdd/2}
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vrefs vrefs 0 {vdd}
biref vrefs iref i = 50u*tanh(max(v(vrefs,iref), 0)/0.1)
xdut vdd 0 iref wake vtune code3 code2 code1 code0 lo_p lo_n div4_p div4_n div4 pilot_wake
clop lo_p 0 100f
clon lo_n 0 100f
.control
op
let ia = -i(vdd) * 1000
echo "idd_awake_ma = $&ia"
alter vwake dc = 0
op
let is = -i(vdd) * 1e6
echo "idd_sleep_ua = $&is"
let vcs = v(xdut.xcore.vcm)
echo "vcm_sleep_v = $&vcs"
.endc
.end
