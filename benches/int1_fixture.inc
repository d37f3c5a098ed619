* Integrator 1 fixture

* supply and bias
vdd_src vdd 0 {vdd}
ibias_src vdd ibias {ibias}
xbias ibias ib1 ib2 vcmi bias_cmp vdd 0 bias

* references through 10 ohm and 1 nH, decoupled as at the top level
vrefp_src rp_s 0 {vrefp}
rrefp rp_s rp_l 10
lrefp rp_l vrefp 1n
vrefn_src rn_s 0 {vrefn}
rrefn rn_s rn_l 10
lrefn rn_l vrefn 1n
vcm_src cm_s 0 {vcm}
rcm cm_s cm_l 10
lcm cm_l vcm 1n
xdec_vrefp0 vrefp 0 cap_cmim w=58u l=58u
xdec_vrefp1 vrefp 0 cap_cmim w=58u l=58u
xdec_vrefp2 vrefp 0 cap_cmim w=58u l=58u
xdec_vrefp3 vrefp 0 cap_cmim w=58u l=58u
xdec_vrefn0 vrefn 0 cap_cmim w=58u l=58u
xdec_vrefn1 vrefn 0 cap_cmim w=58u l=58u
xdec_vrefn2 vrefn 0 cap_cmim w=58u l=58u
xdec_vrefn3 vrefn 0 cap_cmim w=58u l=58u
xdec_vcm0 vcm 0 cap_cmim w=58u l=58u

* input network, 250 ohm and 5 pF a side from the deck's inp_s and inn_s
rinp inp_s vinp 250
rinn inn_s vinn 250
cinp vinp 0 5p
cinn vinn 0 5p

* clock through 50 ohm with 100 ps edges, reset released after two cycles
* Both DC values start the operating point in phase 1 and in reset, where every switched node
* has a path to a source. A held analysis changes them with alter.
vclk_src clk_s 0 dc 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
rclk clk_s clk 50
vrst_src rst_s 0 dc 0 pwl(0 0 {2*tper} 0 {2*tper+100p} {vdd})
rrst rst_s rstb 50
xclock clk rstb p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp vdd 0 clkgen

* DAC drivers from the deck's sel0 to sel6
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 p2 p2b selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 vdd 0 dacdrv

* device under test, with the OTA outputs (oa_p, oa_n) and the CMFB line (cm_fb, cm_ota) open
* The deck joins oa_p to y1p, oa_n to y1n and cm_fb to cm_ota, directly or through its probes.
xi vinp vinn vrefp vrefn vcm vcmi ib1 y1p y1n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rstb oa_p oa_n cm_fb cm_ota vdd 0 int1

* integrator 2 held in reset, so that a fixed DAC code cannot rail OTA2
* Its sampling capacitors still load y1 in phase 1 as in the modulator.
xi2 y1p y1n vrefp vrefn vcm vcmi ib2 y2p y2n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb 0 vdd 0 int2

* start-up path of OTA2's CMFB line
* The line touches only capacitors and gates, and integrator 2 stays in reset, so a plain
* 1 Mohm to its replica gate gives it a DC value in every operating point.
rst_cm2 xi2.cmfb xi2.xcore.vbcm 1meg
