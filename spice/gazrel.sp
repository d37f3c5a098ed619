* Gazrel modulator

.subckt gazrel vinp vinn vrefp vrefn vcm ibias clk rst_n dout0 dout1 dout2 vdd vss

* bias and clocks
xbias ibias ib1 ib2 vcmi bias_cmp vdd vss bias
xclock clk rst_n p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp vdd vss clkgen

* loop filter
xint1 vinp vinn vrefp vrefn vcm vcmi ib1 y1p y1n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rst_n y1p y1n cmfb1 cmfb1 vdd vss int1
xint2 y1p y1n vrefp vrefn vcm vcmi ib2 y2p y2n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rst_n vdd vss int2

* flash quantizer
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vdd vss ladder
xcomp1 y2p y2n t1 t7 bias_cmp clk_cmp q1 qb1 vdd vss comparator
xcomp2 y2p y2n t2 t6 bias_cmp clk_cmp q2 qb2 vdd vss comparator
xcomp3 y2p y2n t3 t5 bias_cmp clk_cmp q3 qb3 vdd vss comparator
xcomp4 y2p y2n t4 t4 bias_cmp clk_cmp q4 qb4 vdd vss comparator
xcomp5 y2p y2n t5 t3 bias_cmp clk_cmp q5 qb5 vdd vss comparator
xcomp6 y2p y2n t6 t2 bias_cmp clk_cmp q6 qb6 vdd vss comparator
xcomp7 y2p y2n t7 t1 bias_cmp clk_cmp q7 qb7 vdd vss comparator

* element selection and DAC drive
xdwa clk_cmp rst_n q1 q2 q3 q4 q5 q6 q7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 dout0 dout1 dout2 vdd vss dwa_cosim
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 p2 p2b selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 vdd vss dacdrv

* reference and common-mode decoupling
* Sized to damp the 1 nH bond wire of each line (20 pF gives about 7 ohm against 10 ohm)
* and to hold the droop from one DAC transfer near 10 mV before the source recharges it.
* With 5 pF, vcm rang by 1 mV after every phase edge.
xdec_vrefp0 vrefp vss cap_cmim w=58u l=58u ; 5 pF of 20 pF
xdec_vrefp1 vrefp vss cap_cmim w=58u l=58u ; 5 pF of 20 pF
xdec_vrefp2 vrefp vss cap_cmim w=58u l=58u ; 5 pF of 20 pF
xdec_vrefp3 vrefp vss cap_cmim w=58u l=58u ; 5 pF of 20 pF
xdec_vrefn0 vrefn vss cap_cmim w=58u l=58u ; 5 pF of 20 pF
xdec_vrefn1 vrefn vss cap_cmim w=58u l=58u ; 5 pF of 20 pF
xdec_vrefn2 vrefn vss cap_cmim w=58u l=58u ; 5 pF of 20 pF
xdec_vrefn3 vrefn vss cap_cmim w=58u l=58u ; 5 pF of 20 pF
xdec_vcm0 vcm vss cap_cmim w=58u l=58u ; 5 pF of 20 pF
xdec_vcm1 vcm vss cap_cmim w=58u l=58u ; 5 pF of 20 pF
xdec_vcm2 vcm vss cap_cmim w=58u l=58u ; 5 pF of 20 pF
xdec_vcm3 vcm vss cap_cmim w=58u l=58u ; 5 pF of 20 pF

.ends gazrel
