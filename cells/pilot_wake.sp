* pilot_wake: the analog macro, tank and blocks 1 to 5 (architecture: block diagram)
*
* Ports: vdd vss iref wake vtune code3 code2 code1 code0 lo_p lo_n div4_p div4_n div4
*   iref     50 uA from the bench's reference (gated off asleep by the bench)
*   wake     CMOS, high = awake
*   vtune    varactor control, 0..VDD (mid-scale VDD/2)
*   code3..0 coarse band from band_cal, code 0 = highest frequency
*   lo_p/n   CML LO to the mixer port (100 fF each, on the bench)
*   div4_p/n CML /4 for the chirp PLL (20 fF each, on the bench); div4 the CMOS /4, the
*            counter's clock
* A level above: instances only. The tank's centre tap is on vdd.
.subckt pilot_wake vdd vss iref wake vtune code3 code2 code1 code0 lo_p lo_n div4_p div4_n div4
xtank tank_p tank_n vdd tank ; 2 x 1 nH, Q 10, outside the drawn core
xcore tank_p tank_n ibt wake vdd vss vco_core ; blocks 1 and 2: the drawn core
xbank tank_p tank_n code3 code2 code1 code0 vdd vss cap_bank ; block 3: 4-bit coarse bank
xvar tank_p tank_n vtune wake vdd vss varactor ; block 3: varactor, its bias line on WAKE
xbias iref wake ibt ipre ic2c code3 code2 code1 code0 vdd vss bias ; block 4: cascoded mirror with power-down, the tail line keyed by the code
xamp tank_p tank_n ibt wake vdd vss amp_ctl ; the amplitude limiter (RV-8): sinks from ibt above the threshold
xcb ipre wake vcml vdd vss cml_bias ; block 5: the CML chain's tail bias, swing held at 0.44 x VDD
xbuf tank_p tank_n lo_p lo_n vcml vdd vss cml_buf ; block 5: CML buffer to LO and the prescaler
xpre lo_p lo_n div4_p div4_n vcml vdd vss prescaler ; block 5: CML /4
xc2c div4_p div4_n div4 ic2c vdd vss cml2cmos ; block 5: the counter's CMOS clock
.ends pilot_wake
