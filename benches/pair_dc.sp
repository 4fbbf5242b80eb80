pair_dc: vco_pair alone at DC, the tail mirror's ratio with vcm forced low and high
* Tank nodes at VDD through 0 V sources (their currents are the pair's), wake high, ibt
* 200 uA from an ideal source into the cascoded mirror, vbias 0.75 V from a source, vcm
* forced by a source to 0.30 V and then 0.45 V (the cascoded tail's range while oscillating:
* VCM 0.30 to 0.53 V). The tail current is what leaves vcm: the pair's drain currents plus
* the current the vcm source delivers. Prints ib_ratio_lo and ib_ratio_hi = tail current / ibt.
vdd vdd 0 {vdd}
vwake wake 0 {vdd}
vtp vdd tank_p 0
vtn vdd tank_n 0
iibt vdd ibt 200u
vvb vbias 0 0.75
vvcm vcm 0 0.30
xdut tank_p tank_n vbias vcm ibt wake vdd 0 vco_pair
.control
op
let ratio_lo = (i(vtp) + i(vtn) - i(vvcm)) / 200u
echo "ib_ratio_lo = $&ratio_lo"
alter vvcm dc = 0.45
op
let ratio_hi = (i(vtp) + i(vtn) - i(vvcm)) / 200u
echo "ib_ratio_hi = $&ratio_hi"
.endc
.end
