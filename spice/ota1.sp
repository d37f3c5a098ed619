* OTA1, gain-boosted folded cascode

.subckt ota1 inp inn outp outn cmfb vbcm ib rst vdd vss

* reference diode
xbd ib ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; terminates the 10 uA line, 1.25 uA a square for every mirror

* PMOS cascode bias
* The diode leaves the sources about 0.2 V of drain voltage at every corner, so the cascodes keep
* their margin at 0.77 V out at ss_hot.
xbp_n vbpc vbcm vss vss sg13_lv_nmos w=3.675u l=0.5u ng=1 ; 10.6 uA, one finger of the sinks
xbp_d vbpc vbpc vdd vdd sg13_lv_pmos w=0.9u l=0.3u ; sets vbpc near 0.5 V, 0.38 V at ss_hot
* The diode and the replica below hold each other off from a supply ramp: with vbcm low the
* diode carries no current, vbpc sits near vdd and the replica cascode is off. At ss_cold vbcm
* stayed 0.14 V low for 13 cycles after reset. A weak pull-down in reset starts the loop.
xbp_r vbpc rst vss vss sg13_lv_nmos w=0.3u l=1u ; start-up in reset

* replica of a sink slice
* One finger of the sinks at its own drain voltage, so vbcm lands within 4 mV of the gate
* that the sinks need at 0.6 V out at every corner, and the CMFB can be referred to it. A copy
* of the booster holds the replica drain at the fold node voltage. With the sinks at 0.5 um a
* fixed diode there left the replica 15 mV off at ss_cold and ss_hot.
xbn_p vbnc ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 5 uA, a booster load
xbn_d vbnc rp_m vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ; a booster, holds the replica drain at the fold node voltage
xrp_p rp_s ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 10 uA
xrp_pc vbcm vbpc rp_s vdd sg13_lv_pmos w=10.67u l=0.5u ; one finger of the top cascode
xrp_c vbcm vbnc rp_m vss sg13_lv_nmos w=2.67u l=0.3u ; passes the replica current
xrp_s rp_m vbcm vss vss sg13_lv_nmos w=3.675u l=0.5u ng=1 ; 1/19 of the sinks

* input pair
xtail tail ib vdd vdd sg13_lv_pmos w=160u l=1u ng=32 ; 200 uA
xinp foldn inp tail tail sg13_lv_pmos w=80u l=0.13u ng=8 ; 1.6 mS at ss_hot, small gate load on the summing node
xinn foldp inn tail tail sg13_lv_pmos w=80u l=0.13u ng=8 ; 1.6 mS at ss_hot, small gate load on the summing node

* folding sinks
* Only a third of each sink is under CMFB control, so the gate load on the cmfb line stays
* small against the sense capacitors.
xsf_p foldp vbcm vss vss sg13_lv_nmos w=44.1u l=0.5u ng=12 ; 130 uA share, low overdrive for 0.23 V
xsf_n foldn vbcm vss vss sg13_lv_nmos w=44.1u l=0.5u ng=12 ; 130 uA share, low overdrive for 0.23 V
xsk_p foldp cmfb vss vss sg13_lv_nmos w=25.9u l=0.5u ng=7 ; 72 uA share, set by the CMFB
xsk_n foldn cmfb vss vss sg13_lv_nmos w=25.9u l=0.5u ng=7 ; 72 uA share, set by the CMFB

* boosted NMOS cascodes
* Each booster is one NMOS in weak inversion, so the fold node sits at its gate-source voltage
* (about 0.23 V) and the output keeps its swing down to 0.4 V. The boosters run at 2.5 uA on
* purpose. At 10 uA their loop crosses near OTA1's own crossing in phase 1 and the hold margin
* falls to 43 degrees at tt (54 degrees at ss_cold with 5 uA, 52.7 with 3.75 uA).
xnc_p outp gncp foldp vss sg13_lv_nmos w=24u l=0.2u ng=6 ; short, small gate load for the booster
xnc_n outn gncn foldn vss sg13_lv_nmos w=24u l=0.2u ng=6 ; short, small gate load for the booster
xbb_p gncp foldp vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ; booster, gain about 30
xbb_n gncn foldn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ; booster, gain about 30
xbl_p gncp ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 2.5 uA booster load
xbl_n gncn ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 2.5 uA booster load

* PMOS loads
xpc_p outp vbpc src_p vdd sg13_lv_pmos w=96u l=0.5u ng=9 ; low overdrive for 0.8 V out
xpc_n outn vbpc src_n vdd sg13_lv_pmos w=96u l=0.5u ng=9 ; low overdrive for 0.8 V out
xps_p src_p ib vdd vdd sg13_lv_pmos w=72u l=1u ng=18 ; 90 uA
xps_n src_n ib vdd vdd sg13_lv_pmos w=72u l=1u ng=18 ; 90 uA

.ends ota1
