pilot_wake sleep: WAKE low, IREF off, code as asleep (1000), 300 ns; prints idd_ua
* Architecture, Benches: sleep row. The macro's supply current is i(vdd); the bench's
* reference has its own source (and is off). A transient, not an operating point: a failed
* operating point would silently become a transient one and could leave latches
* metastable (tool facts), so the current is the mean of the last 100 ns of a settled run.
.include cells/pilot_wake.sp
.include cells/vco_core.sp
.include cells/prescaler.sp
vdd vdd 0 {vdd}
vwake wake 0 0
viref vref 0 {vdd}
biref vref iref i = 50u*max(0, min(1, v(wake)/{vdd}))
vtune vtune 0 {vdd/2}
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
xdut vdd 0 iref wake vtune code3 code2 code1 code0 lo_p lo_n div4_p div4_n div4 pilot_wake
clop lo_p 0 100f
clon lo_n 0 100f
cdiv div4 0 3f
.control
save i(vdd) v(xdut.tank_p) v(xdut.tank_n)
tran 1n 300n 0 1n
* a failed meas leaves idd_avg undefined: the next line then errors and voids the run
meas tran idd_avg avg i(vdd) from=200n to=300n
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
