* Integrator 1

.include spice/ota1.sp
.include spice/cmfb.sp
.include spice/bootstrap.sp

* The top joins oap to y1p, oan to y1n and cmd to cmg. The loop benches open them for the probes.
.subckt int1 vinp vinn vrefp vrefn vcm vcmi ib y1p y1n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rstb oap oan cmd cmg vdd vss

* amplifier and common-mode feedback
xota sumn sump oap oan cmg vbcm ib rst vdd vss ota1
xcmfb y1p y1n vcm vbcm cmd p1 p1b p2 p2b vdd vss cmfb cs=30f cc=15f

* CMFB line dummy
* It takes up the channel charge that both line switches of the CMFB leave on cmd when phase 2
* ends. Without it the output common mode sits 15 mV high in phase 1 at ff_cold. Integrator 2
* needs no such dummy, so it is placed here and not in the CMFB.
xcmfb_dummy cmd p2b cmd vss sg13_lv_nmos w=0.5u l=0.13u

* reset inverter
xrst_n rst rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ; four reset gates
xrst_p rst rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ; four reset gates

* reset switches
xrs_p sump rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ; summing node to vcmi
xrs_n sumn rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ; summing node to vcmi
* The output switches are PMOS, because an NMOS with its source at vcm is off at ss_cold
* (about 2 Mohm for 1 um). The OTA still pushes about 3.5 uA into each output there while the
* CMFB line is held at vbcm, so the switches are wide enough to keep the outputs within about
* 30 mV of vcm.
xro_p y1p rstb vcm vdd sg13_lv_pmos w=4u l=0.13u ; output to vcm
xro_n y1n rstb vcm vdd sg13_lv_pmos w=4u l=0.13u ; output to vcm
xrc cmg rst vbcm vss sg13_lv_nmos w=0.5u l=0.13u ; CMFB line to its replica level, so it has a DC path in reset

* integrating capacitors, P side
xcip0 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip1 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip2 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip3 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip4 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip5 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip6 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip7 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip8 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip9 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip10 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip11 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip12 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcip13 sump y1p cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node

* sampling capacitors, P side
xcsp0 topp botp0 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsp1 topp botp1 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsp2 topp botp2 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsp3 topp botp3 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsp4 topp botp4 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsp5 topp botp5 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsp6 topp botp6 cap_cmim w=7.02u l=7.02u ; 75 fF unit

* top-plate switches, P side
xtc_p topp p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ; opens first, 7 units to vcmi near 0.3 V
xts_p topp p2e sump vss sg13_lv_nmos w=5u l=0.13u ; in series with the drawn top-plate load, no wider because of the gain it adds at ff_cold

* bottom-plate switches, P side
* The stronger input, top and control devices put the gate 0.5 V over the input 0.2 ns after
* p1 rises at ss_cold, so the input switches conduct soon after the DAC gates are off.
xbs_p vinp ginp p1 p1b vdd vss bootstrap cboot=400f win=4u wtop=6u ngtop=3 wctl=2u ; drawn gate and plate wiring add about 40 fF to the 40 fF of gates
xinp0 botp0 ginp vinp vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpp0 botp0 selpb0 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnp0 botp0 seln0 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinp1 botp1 ginp vinp vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpp1 botp1 selpb1 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnp1 botp1 seln1 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinp2 botp2 ginp vinp vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpp2 botp2 selpb2 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnp2 botp2 seln2 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinp3 botp3 ginp vinp vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpp3 botp3 selpb3 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnp3 botp3 seln3 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinp4 botp4 ginp vinp vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpp4 botp4 selpb4 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnp4 botp4 seln4 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinp5 botp5 ginp vinp vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpp5 botp5 selpb5 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnp5 botp5 seln5 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinp6 botp6 ginp vinp vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpp6 botp6 selpb6 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnp6 botp6 seln6 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold

* integrating capacitors, N side
xcin0 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin1 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin2 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin3 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin4 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin5 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin6 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin7 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin8 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin9 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin10 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin11 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin12 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node
xcin13 sumn y1n cap_cmim w=7.02u l=7.02u ; 75 fF unit, top plate on the summing node

* sampling capacitors, N side
xcsn0 topn botn0 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsn1 topn botn1 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsn2 topn botn2 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsn3 topn botn3 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsn4 topn botn4 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsn5 topn botn5 cap_cmim w=7.02u l=7.02u ; 75 fF unit
xcsn6 topn botn6 cap_cmim w=7.02u l=7.02u ; 75 fF unit

* top-plate switches, N side
xtc_n topn p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ; opens first, 7 units to vcmi near 0.3 V
xts_n topn p2e sumn vss sg13_lv_nmos w=5u l=0.13u ; in series with the drawn top-plate load, no wider because of the gain it adds at ff_cold

* bottom-plate switches, N side
xbs_n vinn ginn p1 p1b vdd vss bootstrap cboot=400f win=4u wtop=6u ngtop=3 wctl=2u ; as on the P side
xinn0 botn0 ginn vinn vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpn0 botn0 selnb0 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnn0 botn0 selp0 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinn1 botn1 ginn vinn vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpn1 botn1 selnb1 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnn1 botn1 selp1 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinn2 botn2 ginn vinn vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpn2 botn2 selnb2 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnn2 botn2 selp2 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinn3 botn3 ginn vinn vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpn3 botn3 selnb3 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnn3 botn3 selp3 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinn4 botn4 ginn vinn vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpn4 botn4 selnb4 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnn4 botn4 selp4 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinn5 botn5 ginn vinn vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpn5 botn5 selnb5 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnn5 botn5 selp5 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold
xinn6 botn6 ginn vinn vss sg13_lv_nmos w=2u l=0.13u ; boosted gate, Ron x Cs 0.1 ns at ss_cold
xrpn6 botn6 selnb6 vrefp vdd sg13_lv_pmos w=4u l=0.13u ; vrefp at 0.775 V, bottom plate settles in 1 ns at ss_hot
xrnn6 botn6 selp6 vrefn vss sg13_lv_nmos w=4u l=0.13u ; vrefn at 0.425 V, settles the drawn bottom plate within phase 2 at ss_cold

.ends int1
