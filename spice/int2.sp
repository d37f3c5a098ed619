* Integrator 2

.include spice/ota2.sp
.include spice/cmfb.sp
.include spice/bootstrap.sp

.subckt int2 y1p y1n vrefp vrefn vcm vcmi ib y2p y2n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rstb vdd vss
xcore y1p y1n vrefp vrefn vcm vcmi ib y2p y2n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rstb y2p y2n cmfb cmfb vdd vss int2_core
.ends int2

* The OTA outputs (outp, outn) and the CMFB control line (cmfb_cmfb, cmfb_ota) are brought out
* separately so that a loop-gain bench can break both loops. int2 joins them.
.subckt int2_core y1p y1n vrefp vrefn vcm vcmi ib y2p y2n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rstb outp outn cmfb_cmfb cmfb_ota vdd vss

* amplifier and common-mode feedback
xota sumn sump outp outn cmfb_ota vbcm ib rst vdd vss ota2
xcmfb y2p y2n vcm vbcm cmfb_cmfb p1 p1b p2 p2b vdd vss cmfb cs=30f cc=15f

* integrating capacitors, seven 18.75 fF units a side
xcip0 y2p sump cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcip1 y2p sump cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcip2 y2p sump cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcip3 y2p sump cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcip4 y2p sump cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcip5 y2p sump cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcip6 y2p sump cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcin0 y2n sumn cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcin1 y2n sumn cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcin2 y2n sumn cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcin3 y2n sumn cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcin4 y2n sumn cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcin5 y2n sumn cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count
xcin6 y2n sumn cap_cmim w=3.48u l=3.48u ; half unit, Ci2 = Cs2/2 by count

* P-side sampling capacitors, one DAC element of two half units each
xcsp0a bpp0 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp0b bpp0 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp1a bpp1 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp1b bpp1 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp2a bpp2 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp2b bpp2 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp3a bpp3 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp3b bpp3 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp4a bpp4 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp4b bpp4 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp5a bpp5 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp5b bpp5 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp6a bpp6 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsp6b bpp6 topp cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit

* P-side sampling switches
* A plain transmission gate is near threshold at mid-rail at ss_cold, so each switch is one
* NMOS on a bootstrapped gate.
xbs_p y1p gy1p p1 p1b vdd vss bootstrap
xsap0 bpp0 gy1p y1p vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsap1 bpp1 gy1p y1p vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsap2 bpp2 gy1p y1p vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsap3 bpp3 gy1p y1p vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsap4 bpp4 gy1p y1p vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsap5 bpp5 gy1p y1p vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsap6 bpp6 gy1p y1p vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold

* P-side DAC switches
xdpp0 bpp0 selpb0 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnp0 bpp0 seln0 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpp1 bpp1 selpb1 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnp1 bpp1 seln1 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpp2 bpp2 selpb2 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnp2 bpp2 seln2 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpp3 bpp3 selpb3 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnp3 bpp3 seln3 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpp4 bpp4 selpb4 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnp4 bpp4 seln4 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpp5 bpp5 selpb5 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnp5 bpp5 seln5 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpp6 bpp6 selpb6 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnp6 bpp6 seln6 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF

* N-side sampling capacitors, one DAC element of two half units each
xcsn0a bpn0 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn0b bpn0 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn1a bpn1 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn1b bpn1 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn2a bpn2 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn2b bpn2 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn3a bpn3 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn3b bpn3 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn4a bpn4 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn4b bpn4 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn5a bpn5 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn5b bpn5 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn6a bpn6 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit
xcsn6b bpn6 topn cap_cmim w=3.48u l=3.48u ; 18.75 fF half unit

* N-side sampling switches
* A plain transmission gate is near threshold at mid-rail at ss_cold, so each switch is one
* NMOS on a bootstrapped gate, as on the P side.
xbs_n y1n gy1n p1 p1b vdd vss bootstrap
xsan0 bpn0 gy1n y1n vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsan1 bpn1 gy1n y1n vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsan2 bpn2 gy1n y1n vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsan3 bpn3 gy1n y1n vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsan4 bpn4 gy1n y1n vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsan5 bpn5 gy1n y1n vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold
xsan6 bpn6 gy1n y1n vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, about 1 kohm at ss_cold

* N-side DAC switches
xdpn0 bpn0 selnb0 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnn0 bpn0 selp0 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpn1 bpn1 selnb1 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnn1 bpn1 selp1 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpn2 bpn2 selnb2 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnn2 bpn2 selp2 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpn3 bpn3 selnb3 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnn3 bpn3 selp3 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpn4 bpn4 selnb4 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnn4 bpn4 selp4 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpn5 bpn5 selnb5 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnn5 bpn5 selp5 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdpn6 bpn6 selnb6 vrefp vdd sg13_lv_pmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF
xdnn6 bpn6 selp6 vrefn vss sg13_lv_nmos w=1u l=0.13u ; 1.5 kohm, 0.1 ns on 75 fF

* top-plate switches
xtp_c topp p1e vcmi vss sg13_lv_nmos w=1u l=0.13u ; vcmi near 0.3 V, NMOS alone
xtn_c topn p1e vcmi vss sg13_lv_nmos w=1u l=0.13u ; vcmi near 0.3 V, NMOS alone
xtp_s topp p2e sump vss sg13_lv_nmos w=2u l=0.13u ; inside the integration loop, 200 ohm
xtn_s topn p2e sumn vss sg13_lv_nmos w=2u l=0.13u ; inside the integration loop, 200 ohm

* reset
xrs_n rst rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ; local inverter, gates four switches
xrs_p rst rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; local inverter, gates four switches
xrsp sump rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ; summing node to vcmi
xrsn sumn rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ; summing node to vcmi
xrop y2p rstb vcm vdd sg13_lv_pmos w=1u l=0.13u ; output to vcm, must outdrive the OTA
xron y2n rstb vcm vdd sg13_lv_pmos w=1u l=0.13u ; output to vcm, must outdrive the OTA

* estimated wire loads
cw_sump sump vss 5f ; estimated wire load
cw_sumn sumn vss 5f ; estimated wire load
cw_topp topp vss 8f ; estimated wire load
cw_topn topn vss 8f ; estimated wire load
cw_y2p y2p vss 20f ; estimated wire load, run to seven comparators
cw_y2n y2n vss 20f ; estimated wire load, run to seven comparators
cw_y1p y1p vss 10f ; estimated wire load
cw_y1n y1n vss 10f ; estimated wire load
cw_gy1p gy1p vss 5f ; estimated wire load
cw_gy1n gy1n vss 5f ; estimated wire load

.ends int2_core
