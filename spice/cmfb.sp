* Switched-capacitor common-mode feedback

.subckt cmfb outp outn vcm vbcm cmfb p1 p1b p2 p2b vdd vss cs=75f cc=40f
.param cs_side={(sqrt(2.56e-20 + 6e-3*cs) - 1.6e-10)/3e-3}
.param cc_side={(sqrt(2.56e-20 + 6e-3*cc) - 1.6e-10)/3e-3}

* sense capacitors
xcs_p outp cmfb cap_cmim w={cs_side} l={cs_side}
xcs_n outn cmfb cap_cmim w={cs_side} l={cs_side}

* switched capacitors
xcc_p cc_pt cc_pb cap_cmim w={cc_side} l={cc_side}
xcc_n cc_nt cc_nb cap_cmim w={cc_side} l={cc_side}

* precharge to vcm and vbcm in phase 1
xs1_pn cc_pt p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ; transmission gate, vcm sits mid-rail
xs1_pp cc_pt p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ; transmission gate, vcm sits mid-rail
xs1_nn cc_nt p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ; transmission gate, vcm sits mid-rail
xs1_np cc_nt p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ; transmission gate, vcm sits mid-rail
xs2_p cc_pb p1 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ; vbcm near 0.5 V passes on NMOS
xs2_n cc_nb p1 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ; vbcm near 0.5 V passes on NMOS
* Dummies take up part of the channel charge of xs2 when phase 1 ends. With the 15 fF
* capacitors of integrator 1 that charge moves its output common mode up by 5 mV to 17 mV
* over the corners, and half-size dummies overshoot by as much at ss_cold. The smallest width
* leaves every corner of integrator 1 within 10 mV.
xd2_p cc_pb p1b cc_pb vss sg13_lv_nmos w=0.15u l=0.13u
xd2_n cc_nb p1b cc_nb vss sg13_lv_nmos w=0.15u l=0.13u

* share with the sense capacitors in phase 2
xs3_pn cc_pt p2 outp vss sg13_lv_nmos w=0.5u l=0.13u ; transmission gate, full output swing
xs3_pp cc_pt p2b outp vdd sg13_lv_pmos w=1u l=0.13u ; transmission gate, full output swing
xs3_nn cc_nt p2 outn vss sg13_lv_nmos w=0.5u l=0.13u ; transmission gate, full output swing
xs3_np cc_nt p2b outn vdd sg13_lv_pmos w=1u l=0.13u ; transmission gate, full output swing
xs4_p cc_pb p2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ; cmfb near 0.5 V passes on NMOS
xs4_n cc_nb p2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ; cmfb near 0.5 V passes on NMOS

.ends cmfb
