* fingers, extracted by Magic
.subckt fingers a b g h vdd vss
X0 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 a h b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 a g b vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X9 a g b vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u pre_layout=0
X7 a b cap_cmim l=7.02u w=7.02u
X8 vdd vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 a b 3.9249e-14
Cw1 a g 5.2317e-16
Cw2 g vss 1.2e-15
.ends fingers
