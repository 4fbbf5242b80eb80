* rc_batch.sp: the RC deck in batch mode, three plots in one raw file (tests/test_raw.py).
* tests/test_raw.py runs it into a temporary folder (the raw file is not committed):
*   ngspice -b -r rc_batch.raw rc_batch.sp
* Plots in file order: Transient Analysis, Noise Spectral Density Curves, Integrated Noise.
vdd in 0 pulse(0 1 1n 0.5n 0.5n 5n 10n) ac 1
r1 in out 1k
c1 out 0 1p
.tran 0.5n 10n 0 0.5n
.noise v(out) vdd dec 2 1e6 1e9
.end
