pilot_wake tune: one code; VTUNE held at mid-scale with a supply step, then swept; prints through benches/post_tune.py
* Review RV-6, the chirp plan. The code is .param code (0 to 15; a row's `at` sets it), its
* bits drive code3..code0. Through benches/post_tune.py, which reads tune.raw: the frequency
* at VTUNE 0.1, 0.5 and 0.9 VDD, the tuning gain's max and min over 0.1-0.9 VDD, the supply
* pushing at mid-scale, and whether this code's mid-scale frequency lies in the window the
* search can end on (2.39-2.475 GHz), with the reach's shortfall against the chirp plan.
* Timeline (post_tune.py holds the same instants):
*   0-10 ns    asleep, VTUNE at VDD/2 (the gates sit at VTUNE asleep, no current in rg)
*   10 ns      WAKE with the tank's 1 mV kick (benches/harness.sp)
*   40-50 ns   hold 1: mid-scale, nominal VDD (the wake's kick on the gates, ~10 ns, settled)
*   50 ns      VDD steps down by 30 mV (harness: dvdd, tvdd, tvdd2); VTUNE stays at its
*              mid-scale voltage
*   70-80 ns   hold 2: the same at VDD - 30 mV; VDD back at 80 ns
*   80 ns      VTUNE to 0: the gates fall through 0.1 VDD (rg (CC + Cv) ~ 10 ns at tt,
*              ~14 ns at ss_hot)
*   112-142 ns VTUNE rises linearly to VDD, then holds: the gates rise through 0.1 to 0.9 VDD;
*              the post script reads the frequency against the varactor's own VSG
*   165 ns     end
* Steps of at most 10 ps, reltol 1e-4 (the project's [spice] options), trtol 1.5 (below): the
* startup bench's step control.
.include benches/harness.sp
.param code=8
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param dvdd=-30m tvdd=50n tvdd2=80n
vwake wake 0 pwl 0 0 {twake} 0 {twake+50p} {vdd}
vtune vtune 0 pwl(0 {0.5*vdd} 80n {0.5*vdd} 80.1n 0 112n 0 142n {vdd})
vc3 code3 0 {b3*vdd}
vc2 code2 0 {b2*vdd}
vc1 code1 0 {b1*vdd}
vc0 code0 0 {b0*vdd}
* trtol 1.5, not the architecture's 1 (design notes, "The sign-off's cost (issue 14)"): under the
* trapezoidal rule it reads the tank's frequency within 1.2 MHz of trtol 1 at the band's top
* (2.955 GHz) and 0.7 MHz at 2.36 GHz, every device voltage within 0.1 mV, in ~88% of the time
* points (trtol 2 read 2.2 MHz low at the top); the cal bench, under 2.6 GHz, sets 3
.option trtol=1.5
.control
save v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(vdd) v(xdut.xvar.gp) v(xdut.xvar.gn) v(xdut.xvar.vb) v(code3) v(code2) v(code1) v(code0)
tran 5p 165n 0 10p
write tune.raw
.endc
.end
