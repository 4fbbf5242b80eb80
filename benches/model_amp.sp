model_amp: the amplitude control and the bias block into the real tail, the model's amp_ctl parameters
* A block deck of the model bench (benches/model.py), which prepends the corner's header and
* the cells' netlist. bias (the reference as in benches/harness.sp, its other lines into
* diodes as in model_wake.sp) feeds the ibt line; amp_ctl sinks from it; vco_pair's tail
* mirror takes the rest. The pair is held off (vbias 0 V) and vcm sits on a source at 0.45 V,
* so the tail current IB is the current that source delivers. Ammeters: vib (the bias
* block's ibt out), vsk (amp_ctl's sink from the line); the tail input takes i(vib) - i(vsk).
* The tank nodes are driven by VDD +- (A/2) sin(2 pi 2.44 GHz t) from WAKE (5 ns): A is the
* differential zero-peak amplitude, the model's envelope. o2 (the integrator) is held by
* vo2 through ro2 (1 ohm; 1e12 frees it), and i(vo2) is the current the circuit drives into o2.
*   amp_a.txt    per A (0 to 0.8 V), o2 held at 0.45 V, 40 ns: the means over 30 to 40 ns of
*                IB, the sink, the line and the integrator's input current (IB against A:
*                the proportional path; i_int against A: the detector)
*   amp_o2.dat   DC, no swing, o2 swept 0..VDD: IB, the sink and i_int against o2's level
*                (the integrating path's sink, and where o2's drive runs out)
*   amp_code.txt DC, no swing, o2 at 0 (the sink off), codes 0, 1, 2, 4, 8, 15: the line and
*                the tail input's current, and IB (the code's weights; the tail's ratio)
*   amp_c.txt    AC at 1 MHz on o2 at 0.45 V, awake and asleep: o2's capacitance with ox
*                joined (awake) and without (asleep: Ci and the devices on o2)
*   amp_wake.dat no swing, o2 free, from asleep through WAKE at 5 ns to 45 ns: o2, ox, IB, sink
.param tw=5n amp=0 vo2h=0.45
vdd vdd 0 {vdd}
vwake wake 0 dc {vdd} pwl(0 0 {tw} 0 {tw+50p} {vdd})
vrefs vrefs 0 {vdd}
biref vrefs iref i = 50u*tanh(max(v(vrefs,iref), 0)/0.1)
cref iref 0 0.2p
* the code as in the startup bench, 1000 (changed by the DC runs below)
vbc3 bc3 0 {vdd}
vbc2 bc2 0 0
vbc1 bc1 0 0
vbc0 bc0 0 0
xb iref wake ibl ipre ic2c bc3 bc2 bc1 bc0 vdd 0 bias
xpmd ipre ipre 0 0 sg13_lv_nmos w=2u l=0.2u ng=1
xcmd ic2c ic2c 0 0 sg13_lv_nmos w=1u l=0.2u ng=1
vib ibl ibt 0
vsk ibt iska 0
vtp tank_p 0 dc {vdd} sin({vdd} {amp/2} 2.44e9 {tw})
vtn tank_n 0 dc {vdd} sin({vdd} {-amp/2} 2.44e9 {tw})
vvcm vcm 0 0.45
vvbp vbp 0 0
xpair tank_p tank_n vbp vcm ibt wake vdd 0 vco_pair
xamp tank_p tank_n iska wake vdd 0 amp_ctl
vo2 o2h 0 dc {vo2h} ac 0
ro2 o2h xamp.o2 1
.option trtol=1
.csparam vddc={vdd}
.control
set wr_singlescale
set wr_vecnames
* IB against A, o2 held
let k = 0
foreach a 0 0.1 0.2 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.7 0.8
  alterparam amp = $a
  reset
  tran 10p 40n 0 10p
  meas tran ibk avg i(vvcm) from=30n to=40n
  meas tran isk avg i(vsk) from=30n to=40n
  meas tran ilk avg i(vib) from=30n to=40n
  meas tran iik avg i(vo2) from=30n to=40n
  echo "a{$&k} = $a" >> amp_a.txt
  echo "ib{$&k} = $&ibk" >> amp_a.txt
  echo "isk{$&k} = $&isk" >> amp_a.txt
  echo "il{$&k} = $&ilk" >> amp_a.txt
  echo "ii{$&k} = $&iik" >> amp_a.txt
  destroy all
  let k = k + 1
end
alterparam amp = 0
reset
* IB and i_int against o2's level, no swing (DC, awake)
dc vo2 0 $&vddc 0.01
let ib = -i(vvcm)
let isink = i(vsk)
let iint = i(vo2)
let iline = i(vib)
wrdata amp_o2.dat ib isink iint iline
destroy all
* the code's weights, the sink off
alter vo2 dc = 0
let kc = 0
foreach c 0 1 2 4 8 15
  let b3 = floor($c / 8)
  let b2 = floor(($c - 8 * b3) / 4)
  let b1 = floor(($c - 8 * b3 - 4 * b2) / 2)
  let b0 = $c - 8 * b3 - 4 * b2 - 2 * b1
  let v3 = b3 * $&vddc
  let v2 = b2 * $&vddc
  let v1 = b1 * $&vddc
  let v0 = b0 * $&vddc
  alter vbc3 dc = $&v3
  alter vbc2 dc = $&v2
  alter vbc1 dc = $&v1
  alter vbc0 dc = $&v0
  op
  let il = i(vib)
  let it = i(vib) - i(vsk)
  let ibc = -i(vvcm)
  echo "code{$&kc} = $c" >> amp_code.txt
  echo "iline{$&kc} = $&il" >> amp_code.txt
  echo "itail_in{$&kc} = $&it" >> amp_code.txt
  echo "ib{$&kc} = $&ibc" >> amp_code.txt
  setplot const
  destroy all
  let kc = kc + 1
end
alter vbc3 dc = $&vddc
alter vbc2 dc = 0
alter vbc1 dc = 0
alter vbc0 dc = 0
* o2's capacitance at 1 MHz, awake (ox joined) and asleep
alter vo2 dc = 0.45
alter vo2 ac = 1
ac lin 1 1e6 1e6
let y = -i(vo2)
let ca = imag(y) / (2 * pi * 1e6)
echo "c_awake = $&ca" > amp_c.txt
destroy all
alter vwake dc = 0
ac lin 1 1e6 1e6
let y = -i(vo2)
let cs = imag(y) / (2 * pi * 1e6)
echo "c_asleep = $&cs" >> amp_c.txt
destroy all
alter vwake dc = $&vddc
alter vo2 ac = 0
* from asleep through WAKE, no swing, o2 free
alter ro2 = 1e12
tran 10p 45n 0 10p
let ib = -i(vvcm)
let isink = i(vsk)
wrdata amp_wake.dat v(xamp.o2) v(xamp.ox) ib isink
.endc
.end
