stage_dc: startup alone at DC, awake, vcm swept 0 to 0.8 V
* Prints vcm_t_v, the vcm at which vbias falls through VDD/2 (the stage's transition, eq. (5)),
* and ix_ma, the stage's current IX at vcm = 0 (the drop across RX over a sense copy's value).
* vbias is unloaded: at DC the pair's gates draw nothing through RB. A transition that is
* not found (meas vt) voids the run, since vcm_t_v rests on it.
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vwake wake 0 {vdd}
vvcm vcm 0 0
xdut vbias vcm wake vdd 0 startup
* sense copy of RX (cells/startup.sp xrx1-4: 4 segments, as drawn; same corner)
isx 0 rxs 100u
xrxs1 rxs rxs1 0 rsil w=1u l=29.75u
xrxs2 rxs1 rxs2 0 rsil w=1u l=29.75u
xrxs3 rxs2 rxs3 0 rsil w=1u l=29.75u
xrxs4 rxs3 0 0 rsil w=1u l=29.75u
.control
dc vvcm 0 0.8 0.005
meas dc vt when v(vbias)=v(half) fall=1
echo "vcm_t_v = $&vt"
let ix = (v(xdut.sx0) - v(xdut.sx)) / (v(rxs) / 100u) * 1000
let ix0 = ix[0]
echo "ix_ma = $&ix0"
.endc
.end
