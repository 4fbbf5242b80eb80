* amp_ctl: amplitude limiter of the tank (design review RV-8), outside the drawn core
*
* Ports: tank_p tank_n ibt wake vdd vss
*   tank_p/n  the tank nodes (DC at VDD); each is AC-coupled to a detector gate here
*   ibt       the tail mirror's input line (vco_pair's A node, fed by the bias block): the
*             limiter sinks current from it, so IB = 12.75 (ibt - sink) falls when the
*             amplitude passes its threshold
*   wake      CMOS, high = awake
*
* Function. A rectifying differential pair compares the tank's swing with a threshold set by
* a ratio of matched rsil resistors times VDD. M1 and M2 (gates AC-coupled from tank_p and
* tank_n, biased at nb1) share the tail Rt with M3 (gate at nb2 = nb1 + dV): with no swing M3
* takes the tail; as the swing grows, the peaks of M1 and M2 take it over. Their current
* (through Pa/Pb) and M3's (folded through Pc/Pd/Nc/Nm) meet at o2 on Ci: o2 integrates
* their difference and drives the sink Ms from ibt, so the loop settles where the two
* currents are equal, whatever the sink needed. A second copy of the two currents meets at
* the diode Mq (o3): only the excess of M1 + M2 over M3 flows there, and Msf sinks 6 times
* it from ibt, a proportional path that acts within ~1 ns while the envelope overshoots.
*
* Sizing chain (the design notes, "The amplitude window in use (issue 11)", have the runs):
*   Threshold. M1 and M2 in weak inversion: the mean current of a device whose gate carries
*   a on a DC level grows as I0(a / n UT); the two currents are equal where
*     2 W12 I0(a / n UT) = W3 exp(dV / n UT), a = dV + n UT ln(sqrt(2 pi a / n UT) W3 / 2 W12)
*   W3 / 2 W12 sets the second term, a PTAT one: 1 left the threshold 7-8% higher hot than
*   cold (block deck: 0.56 V at ff_hot, 0.44 V at ss_cold, 1.32 for the supply's 1.22);
*   0.19, the weak-inversion estimate 1 / sqrt(2 pi x) at x = a / n UT ~ 5, 3.7% lower hot
*   (whole circuit); 1/3 is taken. dV = 0.145 VDD, a resistor ratio: rsil's corner and
*   tempco cancel. The gate sees k_c = Cc / (Cc + Cg) ~ 0.9 of the tank node's swing A/2,
*   so A_th ~ 2 dV / k_c: the loop holds 0.49-0.54 V at 1.32 V and 0.40-0.42 V at 1.08 V
*   (window bench, codes 0 to 15, VTUNE either end).
*   M1, M2 24u/0.13u: Cg ~35 fF against Cc 300 fF, so the MIM corner moves k_c by ~1% (at
*   48u the level spread 1.26 from ss_hot to ff_hot against the supply's 1.22). The tank
*   sees ~30 fF and ~5 kohm a side (Rg through Cc).
*   Tail Rt 9 kohm: ~25 uA (ss_cold) to ~55 uA (ff_hot); in weak inversion the threshold
*   does not depend on it, and a resistor is ready with the divider at WAKE (a mirror from
*   the bias block took ~6 ns, after the envelope at ff_hot).
*   Divider 10 kohm (~130 uA at 1.32 V): its Thevenin ~2.5 kohm charges the gates' Cc + Cg
*   in ~2 ns; Rg 5 kohm is bypassed by a transmission gate for the first ~4 ns after WAKE
*   (Rd-Cd and two inverters). With a 40 kohm divider and 10 kohm Rg the gates reached nb1
*   ~12 ns after WAKE and the detector missed the wake's overshoot.
*   Integrator: Ci 0.4 pF + Cx 0.2 pF on o2; Ms 16u/0.3u with Rss 2 kohm (at most ~0.25 mA
*   at ff_hot). Ci 0.2 pF with an undegenerated sink squegged at ~80 MHz (ff_hot); 0.6 pF
*   with Rss 4 kohm settled first order in ~20 ns.
*   Wake: asleep o2 sits at VDD on Ci and Cx at vss; at WAKE Cx shares o2's charge, so o2
*   starts at ~0.65 VDD: the sink holds IB partly off (at ff_hot, where Ms's threshold is
*   low, much of it; at ss, little) and releases it as o2 integrates down while the swing is
*   small, so the envelope overshoots its final value by <= 7% at ff_hot. o2 from VDD took
*   the start-up at ss_hot to 42 ns; o2 from ~0.6 VDD with a 4 x fast sink left 12% at ff_hot.
* Asleep: the divider's switch open, the tail and every branch off (their gates at vss or
*   their sources at VDD), o2 held at VDD on Ci (Ms's drain is ibt, held at vss by
*   vco_pair's clamp: no current), Cx at vss: no static path.
.subckt amp_ctl tank_p tank_n ibt wake vdd vss
* threshold divider, switched at the top: nb2 = 0.60 VDD, nb1 = 0.452 VDD, dV = 0.145 VDD
xsw dt wakeb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; divider switch: ~80 ohm against 10 kohm
xr1 dt nb2 vss rsil w=0.5u l=35.75u b=7 ; R1 4 kohm, 8 units of 0.5 kohm
xr2 nb2 nb1 vss rsil w=0.5u l=35.4u b=2 ; R2 1.48 kohm: dV = VDD R2 / (R1 + R2 + R3) = 0.149 VDD (0.145 held ss at 0.40 V with no margin)
xr3 nb1 vss vss rsil w=0.5u l=35.75u b=8 ; R3 4.5 kohm, 9 units
* detector: coupling and gate bias
xccp tank_p gp cap_cmim w=14.1u l=14.1u ; Cc 300 fF: k_c ~0.8 against M1's ~70 fF
xccn tank_n gn cap_cmim w=14.1u l=14.1u ; matched to xccp
xrgp nb1 gp vss rsil w=0.5u l=71.5u b=4 ; Rg 5 kohm: ~5 kohm a side on the tank through Cc
xrgn nb1 gn vss rsil w=0.5u l=71.5u b=4 ; matched to xrgp
* rectifying pair against the replica M3
xm1 o1 gp s vss sg13_lv_nmos w=24u l=0.13u ng=6 ; detector: Cg ~35 fF against Cc 300 fF, so the MIM corner moves k_c by ~1%
xm2 o1 gn s vss sg13_lv_nmos w=24u l=0.13u ng=6 ; matched to xm1
xm3 pc nb2 s vss sg13_lv_nmos w=16u l=0.13u ng=4 ; replica: W3 / (W1 + W2) = 1/3 cancels the rectifier's PTAT term (18u left -3.7% hot against cold)
xrt s vss vss rsil w=0.5u l=160u b=3 ; tail Rt 9 kohm: ~25 uA (ss_cold) to ~55 uA (ff_hot), ready with the divider at WAKE
xpa o1 o1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; load diode of M1 + M2
xpb o2 o1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; M1 + M2's current into o2
xpc pc pc vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; load diode of M3, matched to xpa
xpd nc pc vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; M3's current, folded down
xnc nc nc vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; diode of M3's folded current
xnm o2 nc vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; M3's current out of o2: o2 can fall to vss, not only to the pair's common source
* proportional path: the excess of M1 + M2 over M3 only
xpb2 o3 o1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; a second copy of M1 + M2's current
xnm2 o3 nc vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; a second copy of M3's
xmq o3 o3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; takes the excess, none below the threshold
xmsf ibt o3 vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ; fast sink: 6 x the excess of M1 + M2 over M3
* integrating path
xci o2 vss cap_cmim w=16.3u l=16.3u ; Ci 0.4 pF (with Cx 0.6 pF on o2): first-order settling in ~10 ns
xms ibt o2 ss vss sg13_lv_nmos w=16u l=0.3u ng=4 ; sink from ibt, gate on the integrator
xrss ss vss vss rsil w=0.5u l=143u b=0 ; Rss 2 kohm: bounds the sink's gain and its current (~0.25 mA at o2 = VDD, ff_hot)
* wake: Rg bypassed for the first ~4 ns, so the detector's gates reach nb1 with the divider
xrd wake dl vss rsil w=0.5u l=143u b=9 ; Rd 20 kohm, with Cd the bypass's ~4 ns
xcd dl vss cap_cmim w=13u l=13u ; Cd 0.25 pF
xd1p bp dl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; bp high asleep and until dl crosses ~VDD/2
xd1n bp dl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter
xd2p bn bp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; bn, its complement
xd2n bn bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter
xbgp nb1 bp gp vss sg13_lv_nmos w=4u l=0.13u ng=1 ; bypass of xrgp, nMOS half
xbgpp nb1 bn gp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; bypass of xrgp, pMOS half
xbgn nb1 bp gn vss sg13_lv_nmos w=4u l=0.13u ng=1 ; bypass of xrgn, nMOS half
xbgnp nb1 bn gn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; bypass of xrgn, pMOS half
* wake: o2 starts at ~0.65 VDD (Cx shares Ci's charge), the sink releases IB as o2 falls
xclo o2 wake vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; o2 to VDD asleep
xcx ox vss cap_cmim w=11.5u l=11.5u ; Cx 0.2 pF: o2 starts at ~Ci / (Ci + Cx) ~0.65 VDD
xsx o2 wake ox vss sg13_lv_nmos w=1u l=0.13u ng=1 ; joins Cx to o2 awake
xclx ox wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; Cx to vss asleep
xinp wakeb wake vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; wake inverter
xinn wakeb wake vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; wake inverter
.ends amp_ctl
