* fingers, with a MOSFET of three nets
.subckt fingers a b g vss
X0 a g vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 a b 3.9249e-14
.ends fingers
