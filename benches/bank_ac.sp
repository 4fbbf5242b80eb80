pilot_wake bank_ac: the coarse bank alone by AC at 2.4 GHz, each of the 16 codes; prints through benches/post_bank_ac.py
* The binary search keeps or drops one bit a step against a count (architecture, frequency plan
* and calibration): it ends on the right code only if the bank's capacitance rises with the code
* in near-equal steps. This deck runs cap_bank alone, its code pins driven and its inverters on
* vdd, its tank nodes held at VDD for DC as the coil's centre tap holds them, and reads the
* differential capacitance at each code. benches/post_bank_ac.py reads the files and prints
* each code's step over the one before in LSB (the mean step), bank_dnl_lsb (the largest
* |step / mean step - 1|) and bank_min_step_lsb (the smallest step).
*   per code K: an operating point (bank_op_cK.raw: the code pins and the switch nodes, so the
*               post script checks the code reached the bank and each bit's switch bias), then
*               AC at 2.4 GHz (bank_ac_cK.raw: v(tank_p), v(tank_n)); C = Im(1 / Z) / w
*   1 A differential AC current into tank_p, out of tank_n: Z = v(tank_p) - v(tank_n)
* One run takes a few seconds; the bank's planted fault (the MSB short of units) fails here.
vdd vdd 0 {vdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
* the coil's centre tap for DC: each tank node to VDD through 1 mH (-0.002 fF diff at 2.4 GHz)
lcp tank_p vdd 1m
lcn tank_n vdd 1m
iac tank_n tank_p dc 0 ac 1
xbank tank_p tank_n code3 code2 code1 code0 vdd 0 cap_bank
.csparam vddc={vdd}
.control
let c = 0
while c < 16
  let b3 = floor(c / 8)
  let b2 = floor((c - 8 * b3) / 4)
  let b1 = floor((c - 8 * b3 - 4 * b2) / 2)
  let b0 = c - 8 * b3 - 4 * b2 - 2 * b1
  let v3 = b3 * $&vddc
  let v2 = b2 * $&vddc
  let v1 = b1 * $&vddc
  let v0 = b0 * $&vddc
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  op
  write bank_op_c{$&c}.raw v(code3) v(code2) v(code1) v(code0) v(xbank.m3p) v(xbank.m3n) v(xbank.m2p) v(xbank.m2n) v(xbank.m1p) v(xbank.m1n) v(xbank.m0p) v(xbank.m0n) v(tank_p) v(tank_n)
  ac lin 1 2.4e9 2.4e9
  write bank_ac_c{$&c}.raw v(tank_p) v(tank_n)
  setplot const
  destroy all
  let c = c + 1
end
.endc
.end
