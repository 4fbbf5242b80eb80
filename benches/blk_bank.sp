blk_bank: the coarse bank on a stand-in tank, the make-before-break timing (design review RV-12)
* The bank alone (cells/cap_bank.sp) between two tank nodes, each 1 nH (1.5 ohm) to VDD with
* 2.5 pF to ground (the rest of the tank's common mode, ~2.7 GHz), driven by a 2.44 GHz
* differential current of 1.5 mA (~0.25-0.28 V of swing, the bank's off nodes riding it). The
* code goes 0111 -> 1000 at 20 ns and back at 60 ns with 20 ps edges. The post script
* (benches/post_blk_bank.py) prints, from each code edge: when the pull-down line of the bit
* turning on crosses VDD/2, when its switch nodes' cycle mean falls under VDD/2 and 0.1 VDD,
* when its switch gate rises, when the switch gates of the bits turning off fall, the margin
* between the last two (make-before-break), and the tank's common-mode excursion.
.param tc1=20n tc2=60n
vdd vdd 0 {vdd}
l1 vdd t1 1n
r1 t1 tank_p 1.5
l2 vdd t2 1n
r2 t2 tank_n 1.5
cp tank_p 0 2.5p
cn tank_n 0 2.5p
id tank_p tank_n sin(0 1.5m 2.44g)
vc3 code3 0 pwl 0 0 {tc1} 0 {tc1+20p} {vdd} {tc2} {vdd} {tc2+20p} 0
vc2 code2 0 pwl 0 {vdd} {tc1} {vdd} {tc1+20p} 0 {tc2} 0 {tc2+20p} {vdd}
vc1 code1 0 pwl 0 {vdd} {tc1} {vdd} {tc1+20p} 0 {tc2} 0 {tc2+20p} {vdd}
vc0 code0 0 pwl 0 {vdd} {tc1} {vdd} {tc1+20p} 0 {tc2} 0 {tc2+20p} {vdd}
xb tank_p tank_n code3 code2 code1 code0 vdd 0 cap_bank
.control
save v(tank_p) v(tank_n) v(code3) v(xb.m3p) v(xb.m0p) v(xb.m2p)
save v(xb.g0) v(xb.g1) v(xb.g2) v(xb.g3) v(xb.pd0) v(xb.pd3)
tran 5p 100n 0 10p
write blk_bank.raw
.endc
.end
