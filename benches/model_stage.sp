model_stage: startup alone, the model's stage parameters (DC and AC)
* A block deck of the model bench (benches/model.py). Wake high, vbias and vcm forced by
* sources; the current the stage delivers into vbias is i(vvb).
*   DC: vcm swept 0..1.1 V at vbias 0.2 V up to VDD - 0.02 V (stage_iv_vb*.dat: vcm,
*     current into vbias): the pMOS through RX against the IX sink, and the top switch
*   AC at vcm 0.4 V, vbias 0.8 V: the vbias node's own capacitance at 10 MHz (CX and the
*     stage's devices; the pair's RB-CB branches are in model_pair)
vwake wake 0 {vdd}
vdd vdd 0 {vdd}
vvb vbias 0 dc 0.8 ac 0
vvcm vcm 0 dc 0.4
xdut vbias vcm wake vdd 0 startup
.csparam vddc={vdd}
.control
set wr_singlescale
set wr_vecnames
let vbs = vector(8)
let vbs[0] = 0.2
let vbs[1] = 0.4
let vbs[2] = 0.6
let vbs[3] = 0.8
let vbs[4] = $&vddc - 0.3
let vbs[5] = $&vddc - 0.15
let vbs[6] = $&vddc - 0.06
let vbs[7] = $&vddc - 0.02
let n = 0
while n < 8
  let vb = vbs[n]
  alter vvb dc = $&vb
  dc vvcm 0 1.1 0.01
  let ist = i(vvb)
  wrdata stage_iv_vb{$&n}.dat ist
  echo "vb{$&n} = $&vb" >> stage_vb.txt
  setplot const
  destroy all
  let n = n + 1
end
alter vvb dc = 0.8
alter vvb ac = 1
ac lin 1 10e6 10e6
let yb = -i(vvb)
print imag(yb) > stage_y.txt
.endc
.end
