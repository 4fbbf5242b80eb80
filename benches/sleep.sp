pilot_wake sleep: WAKE low, the reference left on, code as asleep (1000), 300 ns; prints idd_ua
* A row's `at` may set vtune_frac (VTUNE = vtune_frac x VDD; mid-scale by default): the
* varactor's bias line leaks most with its gates at VTUNE 0 (design review RV-14).
* Architecture, Benches: sleep row. The macro's supply current is i(vdd). The system's
* reference stays on from a supply of its own (benches/harness.sp), which is not counted
* (the specification's "bench reference excluded"); the macro's power-down switch keeps its
* current out, and iref_sleep_ua prints what still leaks in. A transient, not an operating
* point: a failed operating point would silently become a transient one and could leave
* latches metastable (tool facts), so the current is the mean of the last 100 ns of a
* settled run.
.include benches/harness.sp
* no WAKE rise in this run: the kicks fall after its end
.param twake=1 twake2=2
vwake wake 0 0
.param vtune_frac=0.5
vtune vtune 0 {vtune_frac*vdd}
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
.control
save i(vdd) i(vrefs) i(vtune) v(iref) v(xdut.tank_p) v(xdut.tank_n)
tran 1n 300n 0 1n
* a failed meas leaves idd_avg undefined: the next line then errors and voids the run
meas tran idd_avg avg i(vdd) from=200n to=300n
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
* what the reference delivers asleep (its own supply; not part of the row): the gate's leakage
meas tran iref_avg avg i(vrefs) from=200n to=300n
let iref_sleep_ua = -iref_avg*1e6
echo "iref_sleep_ua = $&iref_sleep_ua"
* what flows into the VTUNE pin asleep (the PLL's charge pump sees it; no row judges it)
meas tran ivt_avg avg i(vtune) from=200n to=300n
let vtune_sleep_ua = -ivt_avg*1e6
echo "vtune_sleep_ua = $&vtune_sleep_ua"
.endc
.end
