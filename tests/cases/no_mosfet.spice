* capacitors only
.subckt caps a b vss
X0 a b cap_cmim l=7.02u w=7.02u
Cw0 a b 3.9249e-14
Cw1 a vss 1.2e-15
.ends caps
