* prescaler: CML divide-by-4, two cascaded /2 master-slave stages of cml_latch
*
* Ports
*   in_p in_n    CML clock from cml_buf (2.15 to 3.0 GHz)
*   out_p out_n  DIV4_P/N: the second stage's slave outputs, to cml2cmos and the later PLL
*   ibias        CURRENT input: 50 uA from the bias block into the diode of cml_bias, whose
*                gate voltage is every latch's tail bias
*   vdd vss
*
* A level above: instances only. Each /2 is a master-slave pair with the slave's output
* fed back inverted to the master's input; the second stage is clocked by the first
* stage's slave output. All four latches are the same cell at the same tail current
* (0.5 mA each: 2.07 mA tt, 2.24 mA ff_hot in all against the 2.3 mA budget): the second
* stage then keeps the first's ~0.5 V swing, which cml2cmos and the second stage's clock
* pair need (that clock sits at the second stage's own data common mode); a smaller
* current in the same cell would only shrink its swing.
* Start: the latches are symmetric. In silicon their random offsets take the divider off its
* balanced point (the divider bench's mismatch samples: within 3 ns at tt); the whole-circuit
* benches state a 6 mV offset on the first master (benches/harness.sp) so that no run rests
* on numerical asymmetry to leave it.

.subckt prescaler in_p in_n out_p out_n ibias vdd vss
XB  ibias vss cml_bias                                             ; 50 uA diode: tail bias of the four latches (10x each)
* first /2, clocked by the buffer
XM1 s1_n s1_p in_p in_n m1_p m1_n ibias vdd vss cml_latch           ; master: tracks the inverted slave output while in_p is high
XS1 m1_p m1_n in_n in_p s1_p s1_n ibias vdd vss cml_latch           ; slave: tracks the master while in_n is high
* second /2, clocked by the first stage's slave
XM2 out_n out_p s1_p s1_n m2_p m2_n ibias vdd vss cml_latch         ; master of the second stage
XS2 m2_p m2_n s1_n s1_p out_p out_n ibias vdd vss cml_latch         ; slave: DIV4 outputs
.ends prescaler
