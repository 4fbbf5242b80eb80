model_wake: the bias block into the pair's tail, and the start-up stage, from WAKE (transient)
* A block deck of the model bench (benches/model.py): how fast each block's current comes up
* after WAKE, with no tank. The reference as in benches/harness.sp (always on, ~0.2 V of
* compliance, 0.2 pF of line); WAKE rises at 5 ns (50 ps edge) from the asleep state.
*   bias + vco_pair: tank nodes at VDD, vbias = vcm = 0.45 V (the pair off), so the tail
*     current is the current the vcm source delivers: itail(t)
*   startup: vbias held at 0.8 V, vcm at 1.0 V (the stage pMOS off): the current it sinks
*     from vbias is IX(t)
.param tw=5n
vdd vdd 0 {vdd}
vwake wake 0 pwl(0 0 {tw} 0 {tw+50p} {vdd})
vrefs vrefs 0 {vdd}
biref vrefs iref i = 50u*tanh(max(v(vrefs,iref), 0)/0.1)
cref iref 0 0.2p
* the code held as asleep, 1000 (ibt 205 uA)
vbc3 bc3 0 {vdd}
vbc2 bc2 0 0
vbc1 bc1 0 0
vbc0 bc0 0 0
xb iref wake ibt ipre ic2c bc3 bc2 bc1 bc0 vdd 0 bias
* the other lines into their blocks' input diodes, copies of cml_bias's XMB and
* cml2cmos's (as loads only: the bias block sees its real compliance)
xpmd ipre ipre 0 0 sg13_lv_nmos w=2u l=0.2u ng=1
xcmd ic2c ic2c 0 0 sg13_lv_nmos w=1u l=0.2u ng=1
vtp vdd tank_p 0
vtn vdd tank_n 0
vvcm vcm 0 0.45
vvbp vbp 0 0.45
xpair tank_p tank_n vbp vcm ibt wake vdd 0 vco_pair
vvb vbias 0 0.8
vvcs vcms 0 1.0
xsu vbias vcms wake vdd 0 startup
.control
set wr_singlescale
set wr_vecnames
tran 10p 60n
let itail = -i(vvcm)
let ix = -i(vvb)
wrdata wake.dat itail ix
.endc
.end
