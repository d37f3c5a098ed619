* OTA2, gain-boosted folded cascode

.subckt ota2 inp inn outp outn cmfb vbcm ib rst vdd vss

* reference diode
xbd ib ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; terminates the 10 uA line, 1.25 uA a square for every mirror

* PMOS cascode bias
* The wide diode puts src_p and src_n near 0.9 V, so the top pair keeps 0.12 V of margin at 0.77 V out.
xbp_n vbpc vbcm vss vss sg13_lv_nmos w=7.35u l=1u ng=2 ; 10.6 uA, two fingers of the sinks
xbp_d vbpc vbpc vdd vdd sg13_lv_pmos w=0.45u l=0.3u ; sets vbpc near 0.4 V
* The diode and the replica below hold each other off from a supply ramp, as in OTA1, so a
* weak pull-down in reset starts the loop.
xbp_r vbpc rst vss vss sg13_lv_nmos w=0.3u l=1u ; start-up in reset

* replica of a sink slice
* Two fingers of the sinks at their own drain voltage, so vbcm lands near the gate that the
* sinks need at 0.6 V out at every corner, and the CMFB can be referred to it. A copy of the
* booster holds the replica drain at the fold node voltage. A fixed diode there did not follow
* the fold nodes over the corners.
xbn_p vbnc ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 10 uA, a booster load
xbn_d vbnc rp_m vss vss sg13_lv_nmos w=20u l=0.5u ng=2 ; a booster, holds the replica drain at the fold node voltage
xrp_p rp_s ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 10 uA
xrp_pc vbcm vbpc rp_s vdd sg13_lv_pmos w=8u l=0.5u ; one finger of the top cascode
xrp_c vbcm vbnc rp_m vss sg13_lv_nmos w=2.67u l=0.3u ; passes the replica current
xrp_s rp_m vbcm vss vss sg13_lv_nmos w=7.46u l=1u ng=2 ; 1/14 of the sinks, 1.5% wide to lift the output common mode by about 3 mV

* input pair
xtail tail ib vdd vdd sg13_lv_pmos w=120u l=1u ng=24 ; 150 uA
xinp foldn inp tail tail sg13_lv_pmos w=48u l=0.35u ng=6 ; 1.1 mS in moderate inversion
xinn foldp inn tail tail sg13_lv_pmos w=48u l=0.35u ng=6 ; 1.1 mS in moderate inversion

* folding sinks
* Only a third of each sink is under CMFB control, so the gate load on the cmfb line stays
* small against the sense capacitors.
xsf_p foldp vbcm vss vss sg13_lv_nmos w=66.15u l=1u ng=18 ; 98 uA share, low overdrive for 0.23 V
xsf_n foldn vbcm vss vss sg13_lv_nmos w=66.15u l=1u ng=18 ; 98 uA share, low overdrive for 0.23 V
xsk_p foldp cmfb vss vss sg13_lv_nmos w=36.75u l=1u ng=10 ; 52 uA share, set by the CMFB
xsk_n foldn cmfb vss vss sg13_lv_nmos w=36.75u l=1u ng=10 ; 52 uA share, set by the CMFB

* boosted NMOS cascodes
* Each booster is one NMOS in weak inversion, so the fold node sits at its gate-source voltage
* (about 0.23 V) and the output keeps its swing down to 0.4 V.
xnc_p outp gncp foldp vss sg13_lv_nmos w=18u l=0.3u ng=6 ; short, small gate load for the booster
xnc_n outn gncn foldn vss sg13_lv_nmos w=18u l=0.3u ng=6 ; short, small gate load for the booster
xbb_p gncp foldp vss vss sg13_lv_nmos w=20u l=0.5u ng=2 ; booster, gain about 30
xbb_n gncn foldn vss vss sg13_lv_nmos w=20u l=0.5u ng=2 ; booster, gain about 30
xbl_p gncp ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 10 uA booster load
xbl_n gncn ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 10 uA booster load

* PMOS loads
xpc_p outp vbpc src_p vdd sg13_lv_pmos w=72u l=0.5u ng=9 ; low overdrive for 0.8 V out
xpc_n outn vbpc src_n vdd sg13_lv_pmos w=72u l=0.5u ng=9 ; low overdrive for 0.8 V out
xps_p src_p ib vdd vdd sg13_lv_pmos w=51.8u l=1u ng=14 ; 66 uA, sets the branch so that vbcm matches the cmfb line
xps_n src_n ib vdd vdd sg13_lv_pmos w=51.8u l=1u ng=14 ; 66 uA, sets the branch so that vbcm matches the cmfb line

.ends ota2
