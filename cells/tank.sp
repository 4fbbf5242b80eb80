* tank: the lumped 2 nH differential coil, outside the drawn core
* Two uncoupled 1 nH halves from the centre tap ct (to VDD) to each side.
* Q = wL/R = 10 at 2.4 GHz: R = 2*pi*2.4e9*1e-9/10 = 1.508 ohm in series with each half.
* Ideal elements are allowed here only because the coil is not drawn in the core
* (the specification places it outside; the kit has no inductor model).
.subckt tank tank_p tank_n ct
L1 ct n1 1n      ; half coil, 1 nH (architecture: tank)
R1 n1 tank_p 1.508 ; series loss for Q 10 at 2.4 GHz
L2 ct n2 1n      ; half coil, 1 nH
R2 n2 tank_n 1.508 ; series loss for Q 10 at 2.4 GHz
.ends tank
