* rc.sp: a tiny RC deck whose raw files the meas tests read (tests/test_raw.py).
* tests/test_raw.py runs it (ngspice -b rc.sp) into a temporary folder; the raw files are not committed.
* 1 kohm into 1 pF (tau = 1 ns), a 1 V pulse from source vdd; op, tran and ac,
* each written binary and the tran and ac again ASCII.
vdd in 0 pulse(0 1 1n 0.5n 0.5n 5n 10n) ac 1
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
op
write rc_op.raw
tran 0.5n 10n 0 0.5n
write rc_tran.raw
ac dec 2 1e6 1e10
write rc_ac.raw
set filetype=ascii
setplot tran1
write rc_tran_ascii.raw
setplot ac1
write rc_ac_ascii.raw
.endc
.end
