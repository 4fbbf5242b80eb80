pair_ac: vco_pair alone, the loss its RB-CB network puts on the tank at 2.44 GHz
* Differential AC drive of the tank nodes at VDD; the pair off (vbias at 0 V, so both gates
* sit at 0), the tail on (ibt 200 uA, vcm forced to 0.35 V). Each drain sees its CB into
* the opposite gate, which RB ties to vbias: RB's loss seen at the tank, with the pair's
* and the wiring's capacitance. Prints core_rp_kohm, the differential parallel resistance
* (1 / the real part of the differential admittance), and core_cp_ff, the differential
* capacitance. A resistor drawn short (RB) lowers core_rp_kohm.
vdd vdd 0 {vdd}
vwake wake 0 {vdd}
vtp tank_p 0 dc {vdd} ac 0.5
vtn tank_n 0 dc {vdd} ac 0.5 180
iibt vdd ibt 200u
vvb vbias 0 0
vvcm vcm 0 0.35
xdut tank_p tank_n vbias vcm ibt wake vdd 0 vco_pair
.control
op
ac lin 1 2.44e9 2.44e9
* current into each tank node from its source, differential drive of 1 V
let yd = (-i(vtp) + i(vtn))/2
let core_rp_kohm = 1/real(yd)/1000
let core_cp_ff = imag(yd)/(2*pi*2.44e9)*1e15
echo "core_rp_kohm = $&core_rp_kohm"
echo "core_cp_ff = $&core_cp_ff"
.endc
.end
