model_pair: vco_pair alone, the model's pair and tail parameters (DC and AC)
* A block deck of the model bench (benches/model.py), which prepends the corner's header and
* the cells' netlist. The tank nodes sit at VDD through 0 V sources (their currents are the
* pair's drain currents), wake high, vbias and vcm forced by sources.
*   pair I-V: ibt 0 (the tail off), so every drain current returns through the vcm source;
*     vbias swept 0..VDD at vcm 0.2, 0.4 and 0.6 V: the two devices at VGS = vbias - vcm,
*     VDS = VDD - vcm, VSB = vcm (pair_iv_vcm*.dat: vbias, i(vtp) + i(vtn)), and at vcm
*     0.4 V with the drains 0.3 V under VDD (pair_iv_low.dat)
*   tail: ibt 200 uA, the pair off (vbias at 0), vcm swept 0..1.1 V: the tail current over
*     ibt (tail_ratio.dat: vcm, current into the vcm source)
*   AC (ibt 200 uA, vcm 0.4 V): the pair's differential admittance at 2.4 GHz, off and on
*     (pair_y.txt); at the class-C DC point (vbias 0.65 V) the vbias port's admittance at
*     1 and 100 MHz (the RB-CB branches) and the vcm node's capacitance at 10 MHz (CTAIL
*     and the devices)
vwake wake 0 {vdd}
vdd vdd 0 {vdd}
vtp vdd tank_p dc 0
vtn vdd tank_n dc 0 ac 0
vvb vbias 0 dc 0 ac 0
vvcm vcm 0 dc 0.4 ac 0
iibt vdd ibt dc 0
xdut tank_p tank_n vbias vcm ibt wake vdd 0 vco_pair
.csparam vddc={vdd}
.control
set wr_singlescale
set wr_vecnames
foreach vc 0.2 0.4 0.6
  alter vvcm dc = $vc
  dc vvb 0 $&vddc 0.01
  let ipair = i(vtp) + i(vtn)
  wrdata pair_iv_vcm{$vc}.dat ipair
  destroy all
end
* the same at vcm 0.4 V with the drains 0.3 V lower (DIBL: the conducting device's drain
* is low at its peak)
alter vvcm dc = 0.4
alter vtp dc = 0.3
alter vtn dc = 0.3
dc vvb 0 $&vddc 0.01
let ipair = i(vtp) + i(vtn)
wrdata pair_iv_low.dat ipair
destroy all
alter vtp dc = 0
alter vtn dc = 0
alter iibt dc = 200u
alter vvb dc = 0
dc vvcm 0 1.1 0.01
let itail = -i(vvcm)
wrdata tail_ratio.dat itail
destroy all
* AC, drains driven differentially (+-0.5 V at 2.4 GHz), tail on: the pair's differential
* admittance off (vbias 0.3 V) and on at vbias 0.75 to 1.0 V (pair_y.txt: per device DC
* current id_k and conductance g_k); the model's gate swing is set from the negative
* conductance the pair shows here, which counts the RB-CB divider, Miller on Cgd and the
* devices' own charge at 2.4 GHz
alter vvcm dc = 0.4
alter vtp ac = -0.5
alter vtn ac = 0.5
let kk = 0
foreach vb 0.3 0.75 0.8 0.85 0.9 0.95 1.0
  alter vvb dc = $vb
  op
  let idk = i(vtp)
  echo "id{$&kk} = $&idk" >> pair_y.txt
  echo "vb{$&kk} = $vb" >> pair_y.txt
  ac lin 1 2.4e9 2.4e9
  let gk = real((i(vtp) - i(vtn)) / 2)
  echo "g{$&kk} = $&gk" >> pair_y.txt
  setplot const
  destroy all
  let kk = kk + 1
end
alter vtp ac = 0
alter vtn ac = 0
alter vvb dc = 0.65
alter vvb ac = 1
ac lin 1 1e6 1e6
let yb = -i(vvb)
let yb1r = real(yb)
let yb1i = imag(yb)
echo "yb1r = $&yb1r" > vbias_y.txt
echo "yb1i = $&yb1i" >> vbias_y.txt
destroy all
ac lin 1 100e6 100e6
let yb = -i(vvb)
let yb2r = real(yb)
let yb2i = imag(yb)
echo "yb2r = $&yb2r" >> vbias_y.txt
echo "yb2i = $&yb2i" >> vbias_y.txt
destroy all
alter vvb ac = 0
alter vvcm ac = 1
ac lin 1 10e6 10e6
let ycm = -i(vvcm)
print imag(ycm) > vcm_y.txt
.endc
.end
