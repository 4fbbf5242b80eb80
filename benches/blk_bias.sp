blk_bias: bias mirror with its blocks' input devices: DC currents, supply, settling after WAKE, asleep
* The reference stays on (as in benches/harness.sp: its own supply, ~0.2 V compliance,
* 0.2 pF of line) and the block's power-down switch gates it; WAKE rises at 5 ns (50 ps
* edge); the DC point for the transient is the asleep one. Each output runs through an
* ammeter (viout_*) into its block's
* diode (drain through vidio_*) and the mirror devices whose gates hang on the line (drains
* at their awake tail-node level through vimir_*): ibt the vco_pair cascoded tail mirror
* (Rc 0.65 kohm, diode 16u/0.2u and its cascode 16u/0.3u, tail 204u/0.2u and its cascode
* 204u/0.3u at VCM 0.35 V; footers and the wake precharge left out); ipre cml_bias's diode
* 2u/0.2u and its amplifier's tail 2u/0.2u; ic2c cml2cmos 1u/0.2u and 3u/0.2u.
* Prints: dc_* (uA; block tails in mA), supply_ua, settle_*_ns (last instant after WAKE
* outside +-10% of the final value: the output current, the diode current and the block's
* mirrored current of each line), settle_worst_ns, sleep_ua (bias block, ff_hot budget 0.5).
.param tw=5n won=1
vdd vdd 0 {vdd}
vbia vdd vdd_bias 0
vwake wake 0 pwl(0 {won*vdd} {tw} {won*vdd} {tw+50p} {vdd})
vrefs vrefs 0 {vdd}
biref vrefs iref i = 50u*tanh(max(v(vrefs,iref), 0)/0.1)
cref iref 0 0.2p
* the code held as asleep, 1000 (ibt 219 uA)
vbc3 bc3 0 {vdd}
vbc2 bc2 0 0
vbc1 bc1 0 0
vbc0 bc0 0 0
xb iref wake ibt ipre ic2c bc3 bc2 bc1 bc0 vdd_bias 0 bias
viout_bt ibt lt 0
viout_pre ipre lp 0
viout_c2c ic2c lc 0
xrc lt ltb 0 rsil w=0.5u l=46u
xmdc ltb lt ltd 0 sg13_lv_nmos w=16u l=0.3u ng=4
vidio_bt ltd ltd2 0
xmd ltd2 ltb 0 0 sg13_lv_nmos w=16u l=0.2u ng=4
vimir_bt vtn 0 0.35
xmtc vtn lt vtd 0 sg13_lv_nmos w=204u l=0.3u ng=51
xmtl vtd ltb 0 0 sg13_lv_nmos w=204u l=0.2u ng=51
vidio_pre lp lpd 0
xpmd lpd lp 0 0 sg13_lv_nmos w=2u l=0.2u ng=1
vimir_pre vpn 0 0.3
xpto vpn lp 0 0 sg13_lv_nmos w=2u l=0.2u ng=1
vidio_c2c lc lcd 0
xcmd lcd lc 0 0 sg13_lv_nmos w=1u l=0.2u ng=1
vimir_c2c vcn 0 0.5
xcmt vcn lc 0 0 sg13_lv_nmos w=3u l=0.2u ng=3

.control
* DC, awake
op
let dc_ibt_ua = i(viout_bt)*1e6
let dc_ipre_ua = i(viout_pre)*1e6
let dc_ic2c_ua = i(viout_c2c)*1e6
let supply_ua = abs(i(vbia))*1e6
let dc_vco_tail_ma = abs(i(vimir_bt))*1e3
let dc_pre_tail_ua = abs(i(vimir_pre))*1e6
let dc_c2c_tail_ua = abs(i(vimir_c2c))*1e6
echo "dc_ibt_ua = $&dc_ibt_ua"
echo "dc_ipre_ua = $&dc_ipre_ua"
echo "dc_ic2c_ua = $&dc_ic2c_ua"
echo "supply_ua = $&supply_ua"
echo "dc_vco_tail_ma = $&dc_vco_tail_ma"
echo "dc_pre_tail_ua = $&dc_pre_tail_ua"
echo "dc_c2c_tail_ua = $&dc_c2c_tail_ua"
destroy all
* WAKE transient from the asleep DC point
alterparam won=0
reset
save viout_bt#branch viout_pre#branch viout_c2c#branch vidio_bt#branch vidio_pre#branch vidio_c2c#branch vimir_bt#branch vimir_pre#branch vimir_c2c#branch
tran 5p 30n 0 5p
let worst = 0
foreach src viout_bt viout_pre viout_c2c vidio_bt vidio_pre vidio_c2c vimir_bt vimir_pre vimir_c2c
  let y = abs({$src}#branch)
  meas tran fin avg y from=25n to=30n
  let out = abs(y - fin) gt 0.1*fin
  let ts = (vecmax(out*time) - 5n)*1e9
  echo "settle_{$src}_ns = $&ts"
  let worst = (ts gt worst) ? ts : worst
end
echo "settle_worst_ns = $&worst"
destroy all
* asleep: WAKE low, the reference on (its own supply, not counted)
alterparam tw=100n
reset
save vbia#branch
tran 100p 40n 0 100p
meas tran sl avg i(vbia) from=20n to=40n
let sleep_ua = abs(sl)*1e6
echo "sleep_ua = $&sleep_ua"
.endc
.end
