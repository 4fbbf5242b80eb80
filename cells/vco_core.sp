* vco_core: the drawn core, blocks 1 and 2 (architecture: the class-C pair with its
* RB-CB coupling, tail mirror, CTAIL and wake gate, and the self-biasing start-up stage)
*
* Ports: tank_p tank_n ibt wake vdd vss
*   tank_p/n  the pair's drains, on the lumped tank outside the core
*   ibt       the bias block's tail line into the tail diode, 155 uA + 8 uA x code (0 asleep)
*   wake      CMOS, high = awake
* A level above: instances only. vbias and vcm are the core's inner nets (the bias loop).
.subckt vco_core tank_p tank_n ibt wake vdd vss
xpair tank_p tank_n vbias vcm ibt wake vdd vss vco_pair ; block 1
xsu vbias vcm wake vdd vss startup ; block 2: holds vbias high at wake, then the class-C point
.ends vco_core
