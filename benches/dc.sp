pilot_wake dc: the awake operating point of the bias loop (DR-1 DC table)
* Prints vcm_v, vbias_v, ix_ma (start-up stage current), ib_ma (pair tail current), with the
* stage pMOS's VSG, the pair's VGS, ibt, and the tail mirror's input and VDS. The pair is
* not oscillating at this point: it is the point the stage holds at wake, before the
* amplitude grows. Supply, reference, macro and
* loads: benches/harness.sp.
.include benches/harness.sp
vwake wake 0 {vdd}
vtune vtune 0 {vdd/2}
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
* sense copies of RX, Rref and the tail mirror's Rc (same geometry, same corner) give
* their values at this corner: cells/startup.sp xrx1-4, xrref1-12 (in segments, as drawn);
* cells/vco_pair.sp xrc
isx 0 rxs 100u
xrxs1 rxs rxs1 0 rsil w=1u l=29.75u
xrxs2 rxs1 rxs2 0 rsil w=1u l=29.75u
xrxs3 rxs2 rxs3 0 rsil w=1u l=29.75u
xrxs4 rxs3 0 0 rsil w=1u l=29.75u
isr 0 rrs 100u
xrrs1 rrs rrs1 0 rsil w=1u l=31u
xrrs2 rrs1 rrs2 0 rsil w=1u l=31u
xrrs3 rrs2 rrs3 0 rsil w=1u l=31u
xrrs4 rrs3 rrs4 0 rsil w=1u l=31u
xrrs5 rrs4 rrs5 0 rsil w=1u l=31u
xrrs6 rrs5 rrs6 0 rsil w=1u l=31u
xrrs7 rrs6 rrs7 0 rsil w=1u l=31u
xrrs8 rrs7 rrs8 0 rsil w=1u l=31u
xrrs9 rrs8 rrs9 0 rsil w=1u l=31u
xrrs10 rrs9 rrs10 0 rsil w=1u l=31u
xrrs11 rrs10 rrs11 0 rsil w=1u l=31u
xrrs12 rrs11 0 0 rsil w=1u l=31u
isc 0 rcs 100u
xrcs rcs 0 0 rsil w=0.5u l=46u
.control
op
let rx = v(rxs)/100u
let rref = v(rrs)/100u
let rc = v(rcs)/100u
let ix = (v(xdut.xcore.xsu.sx0) - v(xdut.xcore.xsu.sx))/rx
let ixr = (v(xdut.xcore.xsu.sr0) - v(xdut.xcore.xsu.sr))/rref
let ib = i(l.xdut.xtank.l1) + i(l.xdut.xtank.l2)
let vsgp = v(xdut.xcore.xsu.sx) - v(xdut.xcore.vcm)
let vsgr = v(xdut.xcore.xsu.sr)
let vgsn = v(xdut.xcore.vbias) - v(xdut.xcore.vcm)
let vin = v(xdut.ibt)
let ibt = (v(xdut.ibt) - v(xdut.xcore.xpair.tb))/rc*1e6
let vdsd = v(xdut.xcore.xpair.dd) - v(xdut.xcore.xpair.sd)
let vdst = v(xdut.xcore.xpair.td) - v(xdut.xcore.xpair.st)
echo "vcm_v = $&v(xdut.xcore.vcm)"
echo "vbias_v = $&v(xdut.xcore.vbias)"
let ixm = ix*1000
echo "ix_ma = $&ixm"
let ixrm = ixr*1000
echo "ix_replica_ma = $&ixrm"
let ibm = ib*1000
echo "ib_ma = $&ibm"
echo "vsg_stage_v = $&vsgp"
echo "vsg_replica_v = $&vsgr"
echo "vgs_pair_v = $&vgsn"
echo "ibt_ua = $&ibt"
echo "mirror_input_v = $&vin"
echo "diode_vds_v = $&vdsd"
echo "tail_vds_v = $&vdst"
.endc
.end
