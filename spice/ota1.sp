* OTA1, gain-boosted folded cascode

.subckt ota1 inp inn outp outn cmfb vbcm ib rst vdd vss

* reference diode
* The diode is 2% wider than its mirrors' 16 um a 10 uA, because the bias cell's sink gives about
* 2% more current at the diode's lower gate voltage. The OTA then draws no more than it did at
* 1.25 uA a square.
xbd ib ib vdd vdd sg13_lv_pmos w=16.3u l=1u ng=4 ; terminates the 10 uA line, 0.6 uA a square for every mirror

* PMOS cascode bias
* The diode leaves the sources 0.14 V (ss_cold) to 0.19 V (ss_hot) of drain voltage, which
* shares the 0.31 V left at 0.77 V out and 1.08 V supply between source and cascode. At ss_hot
* both sit at the edge of saturation there.
xbp_n vbpc vbcm vss vss sg13_lv_nmos w=1.84u l=0.5u ng=1 ; 5.3 uA, half a finger of the sinks
xbp_d vbpc vbpc vdd vdd sg13_lv_pmos w=0.85u l=0.3u ; sets vbpc near 0.62 V, 0.46 V at ss_cold
* The diode and the replica below hold each other off from a supply ramp: with vbcm low the
* diode carries no current, vbpc sits near vdd and the replica cascode is off. At ss_cold vbcm
* stayed 0.14 V low for 13 cycles after reset. A weak pull-down in reset starts the loop.
xbp_r vbpc rst vss vss sg13_lv_nmos w=0.3u l=1u ; start-up in reset

* replica of a sink slice
* One finger of the sinks at its own drain voltage, so vbcm tracks the gate that the sinks
* need at 0.6 V out at every corner, and the CMFB can be referred to it. A copy
* of the booster holds the replica drain at the fold node voltage. With the sinks at 0.5 um a
* fixed diode there left the replica 15 mV off at ss_cold and ss_hot.
xbn_p vbnc ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 5 uA, a booster load
xbn_d vbnc rp_m vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ; a booster, holds the replica drain at the fold node voltage
xrp_p rp_s ib vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; 10 uA, a ninth of a source
xrp_pc vbcm vbpc rp_s vdd sg13_lv_pmos w=32u l=0.5u ng=3 ; a ninth of the top cascode
xrp_c vbcm vbnc rp_m vss sg13_lv_nmos w=2.67u l=0.3u ; passes the replica current
xrp_s rp_m vbcm vss vss sg13_lv_nmos w=3.70u l=0.5u ng=1 ; 1/19 of the sinks, 0.7% wide to lift the output common mode by 1.5 mV

* input pair
xtail tail ib vdd vdd sg13_lv_pmos w=320u l=1u ng=64 ; 200 uA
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
xbl_p gncp ib vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; 2.5 uA booster load
xbl_n gncn ib vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; 2.5 uA booster load

* PMOS loads
* Both run at low current density for the top of the output range. The cascodes' drain
* capacitance lowers the phase-2 crossing of int1_loop from 472 MHz to 374 MHz at ss_cold.
xpc_p outp vbpc src_p vdd sg13_lv_pmos w=288u l=0.5u ng=27 ; 0.15 uA a square, out of triode at 0.77 V out at ss_cold
xpc_n outn vbpc src_n vdd sg13_lv_pmos w=288u l=0.5u ng=27 ; 0.15 uA a square, out of triode at 0.77 V out at ss_cold
xps_p src_p ib vdd vdd sg13_lv_pmos w=144u l=1u ng=36 ; 90 uA
xps_n src_n ib vdd vdd sg13_lv_pmos w=144u l=1u ng=36 ; 90 uA

.ends ota1
