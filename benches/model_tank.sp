model_tank: the tank with the bank, the varactor, the pair (off), the buffer and the detector, by AC, each code and VTUNE
* A block deck of the model bench (benches/model.py). Everything on the tank nodes but the
* pair's conduction: the coil (tank), cap_bank, varactor, vco_pair held off
* with the tail on and the pair off (vcm 0.4 V, vbias 0.3 V: VGS -0.1 V, no conduction, so no
* gm of its own in the loss: the pair's current is the model's describing function; its off-state
* capacitance and RB's loss through CB), and cml_buf on cml_bias (50 uA into it) with the mixer port's
* 100 fF on each output, and amp_ctl's detector (Cc, Rg and its gates; with no swing its o2
* rests near vss and it sinks nothing from ibt). A 1 A differential AC current into tank_p; the impedance
* v(tank_p) - v(tank_n) from 1.9 to 3.1 GHz for each of the 16 codes at VTUNE 0, 0.25, 0.5,
* 0.75 and 1.0 x VDD (tank_c*_v*.dat: frequency, real and imaginary parts). Resonance and
* its parallel resistance Rp are read by the model bench where the impedance is real.
vdd vdd 0 {vdd}
vwake wake 0 {vdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vvt vtune 0 0
vvcm vcm 0 0.4
vvb vbias 0 0.3
iibt vdd ibt 200u
ipre vdd ipre 50u
xcb ipre wake vcml vdd 0 cml_bias
iac tank_n tank_p dc 0 ac 1
xtank tank_p tank_n vdd tank
xbank tank_p tank_n code3 code2 code1 code0 vdd 0 cap_bank
xvar tank_p tank_n vtune wake vdd 0 varactor
xpair tank_p tank_n vbias vcm ibt wake vdd 0 vco_pair
xbuf tank_p tank_n lo_p lo_n vcml vdd 0 cml_buf
xamp tank_p tank_n ibt wake vdd 0 amp_ctl
clop lo_p 0 100f
clon lo_n 0 100f
.csparam vddc={vdd}
.control
set wr_singlescale
set wr_vecnames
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
  let j = 0
  while j < 5
    let vt = j * 0.25 * $&vddc
    alter vvt dc = $&vt
    ac lin 241 1.9e9 3.1e9
    let zr = real(v(tank_p) - v(tank_n))
    let zi = imag(v(tank_p) - v(tank_n))
    wrdata tank_c{$&c}_v{$&j}.dat zr zi
    setplot const
    destroy all
    let j = j + 1
  end
  let c = c + 1
end
.endc
.end
