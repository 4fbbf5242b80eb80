* cal bench: whole circuit, band_cal co-simulated (d_cosim, Icarus); WAKE async, 30 ns sleep in the first gate
*
* Architecture, "Benches" (cal) and "Wake and calibration timeline"; DR-2, DR-3, DR-6, DR-8.
* REFCLK 25 MHz (rising edges at 10, 50, 90 ... ns: its phase is the bench's to choose, and
* this one puts the first edge just after WAKE). band_cal's power-on reset is released at
* 2 ns and WAKE rises at 3.3 ns, asynchronous to REFCLK; band_cal's ref synchroniser releases
* its reset at the 50 ns edge and the first gate opens at the 90 ns edge (open until 250 ns).
* WAKE then drops for 30 ns inside that gate, as early as the logic allows: 95.3 to 125.3 ns,
* 5.3 ns after the 90 ns edge (the gate is open in both domains by then: the div domain takes
* it through two flops, <= 3.5 ns at 2.3 GHz, and its counter starts on the next div edge)
* and 4.7 ns before the 130 ns edge. The asynchronous reset of both domains restarts the
* search (DR-3). A last WAKE rise anywhere in 90-130 ns is synchronised at the 130 and 170 ns
* edges, so the restarted search's gate opens at 210 ns, the soonest a 30 ns sleep inside the
* first gate allows (a rise after 130 ns would open it at 250). The bits are read at 410,
* 610, 810 and 1010 ns, and done rises with the final code at 1010 ns; the frequency is
* measured from done + 20 ns to the end, the architecture's least window of 100 ns (the run
* ends at 1131 ns: done's edge comes ~35 ps after the ref edge through the bridges, and 1 ns
* more keeps the window whole), and the code-1000 frequency from 100 ns after the last WAKE
* rise to the first code change (225.3 to 409 ns: the restarted search's first gate; review
* RV-7, against the startup bench's at code 1000). The same timeline as before issue 14's
* second cut, 30 ns earlier: REFCLK's first edge after WAKE (13.3 ns) then came at 40 ns.
* At each WAKE rise a differential charge of C_diff x 1 mV (2.127 fC at 2.44 GHz) is injected
* between the tank nodes by a 40 ps triangular current pulse (DR-2: no .ic on the tank).
* post_cal.py reads cal.raw: wake_to_cal_ns, freq_error_mhz, cal_code.
* Needs build/logic/band_cal_cosim.vvp: `make -C logic` first.

.include benches/harness.sp

.param tw1=3.3n tslp=95.3n twlen=30n tedge=20p tref=10n
.param tw2={tslp+twlen}
* the harness's kicks (C_diff x 1 mV, 40 ps) at both WAKE rises
.param twake={tw1} twake2={tw2}

* bench inputs; supply, reference (always on; the macro gates it), macro, loads, the
* kicks and the divider's stated offset are the harness's (benches/harness.sp)
vref refclk 0 pulse(0 {vdd} {tref} {tedge} {tedge} {20n-tedge} 40n)
vwake wake 0 pwl(0 0 {tw1} 0 {tw1+tedge} {vdd} {tslp} {vdd} {tslp+tedge} 0 {tw2} 0 {tw2+tedge} {vdd})
vtune vtune 0 {vdd/2}
* band_cal's power-on reset (RV-9): low at power-up, released at 2 ns, before WAKE rises
vrstn rst_n 0 pwl(0 0 2n 0 {2n+tedge} {vdd})

* band_cal in d_cosim: din = {clk_div, clk_ref, wake, rst_n}, dout = {done, code[3:0]}, MSB first
abin [div4 refclk wake rst_n] [d_div d_ref d_wake d_rstn] calin
.model calin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
adut [d_div d_ref d_wake d_rstn] [d_done d_c3 d_c2 d_c1 d_c0] bandcal
.model bandcal d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/band_cal_cosim.vvp"] delay=10p
about [d_done d_c3 d_c2 d_c1 d_c0] [done code3 code2 code1 code0] calout
.model calout dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* The step control (architecture, Benches; review RV-7): steps of at most 10 ps, the project's
* reltol 1e-4, and trtol 3, not the architecture's 1 (design notes, "The sign-off's cost
* (issue 14)"). ngspice holds trtol at 1 with XSPICE devices unless xtrtol says otherwise.
* Against trtol 1 it reads the first gate's frequency 1.7 MHz and the calibrated frequency
* 1.7 to 1.8 MHz low (tt, ff_hot), the worst tank device within 0.2 mV, in 75% of the time
* points; trtol 2 read them 1.1 to 1.2 MHz low in 82%. At 20 ps and reltol 1e-3 this bench
* ran the tank 25 MHz slow (design notes, failure 37). Its time is bought back too by a run
* that ends 1.131 us after power-up (the sleep as early in the first gate as the logic allows,
* the frequency window the architecture's least) and by saving only the nodes the post script
* reads.
.option trtol=3
.control
set xtrtol=3
save v(xdut.tank_p) v(xdut.tank_n) v(wake) v(done) v(code3) v(code2) v(code1) v(code0) v(vtune)
* every device terminal on the tank (benches/tank_devices.py), for vdev_tank_max_v
save v(xdut.xcore.xpair.gp) v(xdut.xcore.xpair.gn) v(xdut.xcore.vcm)
save v(xdut.xbank.m0p) v(xdut.xbank.m0n) v(xdut.xbank.m1p) v(xdut.xbank.m1n)
save v(xdut.xbank.m2p) v(xdut.xbank.m2n) v(xdut.xbank.m3p) v(xdut.xbank.m3n)
save v(xdut.xbank.g0) v(xdut.xbank.g1) v(xdut.xbank.g2) v(xdut.xbank.g3)
save v(xdut.xbank.pd0) v(xdut.xbank.pd1) v(xdut.xbank.pd2) v(xdut.xbank.pd3)
save v(xdut.xvar.gp) v(xdut.xvar.gn) v(xdut.xvar.vb)
save v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.s) v(xdut.xamp.o1) v(xdut.xamp.bp) v(xdut.xamp.bn) v(xdut.xamp.nb1)
tran 5p 1.131u 0 10p
write cal.raw
.endc

.end
