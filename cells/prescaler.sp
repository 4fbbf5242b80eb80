* prescaler: CML divide-by-4, two cascaded /2 master-slave stages of cml_latch
*
* Ports
*   in_p in_n    CML clock from cml_buf (2.15 to 3.0 GHz)
*   out_p out_n  DIV4_P/N: the second stage's slave outputs, to cml2cmos and the later PLL
*   ibias        tail BIAS VOLTAGE from cml_bias (its replica loop holds each latch's swing
*                IT x RL at 0.44 x VDD): the gate of every latch's tail
*   vdd vss
*
* A level above: instances only. Each /2 is a master-slave pair with the slave's output
* fed back inverted to the master's input; the second stage is clocked by the first
* stage's slave output, at that output's own common mode. All four latches are the same
* cell on the same tail bias: the second stage keeps the first's swing, which cml2cmos and
* the second stage's clock pair need. That swing is cml_bias's, held at every corner and
* temperature (its replica at 0.44 x VDD; IT 0.58 mA a latch at tt), not a copy of the reference into rsil loads:
* with a fixed IT the swing fell to 0.37 V at fast passives, 1.08 V and -20 C, where the
* second stage divided by 2 or not at all on some mismatch seeds (design notes, failure 66).
* Start: the latches are symmetric. In silicon their random offsets take the divider off its
* balanced point (the divider bench's mismatch samples); the whole-circuit benches state a
* 6 mV offset on the first master (benches/harness.sp) so that their plain runs do not rest
* on numerical asymmetry to leave it.

.subckt prescaler in_p in_n out_p out_n ibias vdd vss
* first /2, clocked by the buffer
XM1 s1_n s1_p in_p in_n m1_p m1_n ibias vdd vss cml_latch           ; master: tracks the inverted slave output while in_p is high
XS1 m1_p m1_n in_n in_p s1_p s1_n ibias vdd vss cml_latch           ; slave: tracks the master while in_n is high
* second /2, clocked by the first stage's slave
XM2 out_n out_p s1_p s1_n m2_p m2_n ibias vdd vss cml_latch         ; master of the second stage
XS2 m2_p m2_n s1_n s1_p out_p out_n ibias vdd vss cml_latch         ; slave: DIV4 outputs
.ends prescaler
