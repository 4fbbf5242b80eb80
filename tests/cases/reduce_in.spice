* a made-up extracted leaf for tests/test_reduce.py: two fingers of one device, one of
* them turned, a third finger of another length, a capacitor and a resistor
.subckt leaf d g s b
X0 d g s b sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X3 d s cap_cmim l=10u w=10u
Cw0 d g 1.5e-15
X4 g b b rsil l=10u w=0.5u
.ends leaf
