* Two-phase clock generator

.subckt clkgen clk rstb p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp vdd vss

* clock input
xck_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ; fast fall, phase 2 starts with clk
xck_p clkb clk vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; slow rise, phase 2 ends 0.8 to 0.9 ns after clk falls at ss

* phase 2, while clk is high
xa2_na a2 clkb vss vss sg13_lv_nmos w=1u l=0.13u ; NOR pull-down
xa2_nb a2 p1 vss vss sg13_lv_nmos w=1u l=0.13u ; NOR pull-down
xa2_pa a2_m clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ; series pair, starts the phase
xa2_pb a2 p1 a2_m vdd sg13_lv_pmos w=4u l=0.13u ; series pair, p1 arrives last
xb2_n b2 a2 vss vss sg13_lv_nmos w=1u l=0.13u ; fast fall, phase 2 starts soon after p1 ends
xb2_p b2 a2 vdd vdd sg13_lv_pmos w=1u l=0.18u ; slow rise, sets the early lead
xc2_n c2 b2 vss vss sg13_lv_nmos w=2u l=0.13u ; drives both late drivers
xc2_p c2 b2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; drives both late drivers
xp2b_n p2b c2 vss vss sg13_lv_nmos w=5u l=0.13u ; phase line and the p2 driver
xp2b_p p2b c2 vdd vdd sg13_lv_pmos w=10u l=0.13u ; phase line and the p2 driver
xp2_n p2 p2b vss vss sg13_lv_nmos w=5u l=0.13u ; phase line in 100 ps at ss
xp2_p p2 p2b vdd vdd sg13_lv_pmos w=10u l=0.13u ; phase line in 100 ps at ss
xe2b_na p2eb c2 e2_m vss sg13_lv_nmos w=4u l=0.13u ; series pair, late input nearest the output
xe2b_nb e2_m a2 vss vss sg13_lv_nmos w=4u l=0.13u ; series pair
xe2b_pa p2eb a2 vdd vdd sg13_lv_pmos w=6u l=0.13u ; early fall of p2e
xe2b_pb p2eb c2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; parallel pull-up
xe2_n p2e p2eb vss vss sg13_lv_nmos w=4u l=0.13u ; top-plate switches
xe2_p p2e p2eb vdd vdd sg13_lv_pmos w=8u l=0.13u ; top-plate switches

* replica of the DAC gate delay
* Phase 1 starts only after the DAC drivers have followed p2 down, because a sampling switch
* and a reference switch on the same bottom plate would otherwise overlap.
xr_n p2r p2d vss vss sg13_lv_nmos w=0.4u l=0.13u ; short channel, gap to the DAC gates 184 ps at ff_cold
xr_p p2r p2d vdd vdd sg13_lv_pmos w=0.6u l=0.5u ; long channel, the rising edge of p2r is not timed

* phase 1, while clk is low
xa1_na a1 clk vss vss sg13_lv_nmos w=1u l=0.13u ; NOR pull-down
xa1_nb a1 p2r vss vss sg13_lv_nmos w=1u l=0.13u ; NOR pull-down
xa1_pa a1_m clk vdd vdd sg13_lv_pmos w=4u l=0.13u ; series pair, starts the phase
xa1_pb a1 p2r a1_m vdd sg13_lv_pmos w=4u l=0.13u ; series pair, p2r arrives last
xb1_n b1 a1 vss vss sg13_lv_nmos w=1u l=0.13u ; fast fall, phase 1 starts soon after the DAC gates close
xb1_p b1 a1 vdd vdd sg13_lv_pmos w=1u l=0.18u ; slow rise, sets the early lead
xc1_n c1 b1 vss vss sg13_lv_nmos w=2u l=0.13u ; drives both late drivers
xc1_p c1 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; drives both late drivers
xp1b_n p1b c1 vss vss sg13_lv_nmos w=5u l=0.13u ; phase line and the p1 driver
xp1b_p p1b c1 vdd vdd sg13_lv_pmos w=10u l=0.13u ; phase line and the p1 driver
xp1_n p1 p1b vss vss sg13_lv_nmos w=7u l=0.13u ; fast fall, y1 common mode within 9 mV of vcm at ff_cold
xp1_p p1 p1b vdd vdd sg13_lv_pmos w=14u l=0.13u ; early rise, the bootstraps start from it
xe1b_na p1eb c1 e1_m vss sg13_lv_nmos w=4u l=0.13u ; series pair, late input nearest the output
xe1b_nb e1_m a1 vss vss sg13_lv_nmos w=4u l=0.13u ; series pair
xe1b_pa p1eb a1 vdd vdd sg13_lv_pmos w=6u l=0.13u ; early fall of p1e
xe1b_pb p1eb c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; parallel pull-up
xe1_n p1e p1eb vss vss sg13_lv_nmos w=4u l=0.13u ; top-plate switches
xe1_p p1e p1eb vdd vdd sg13_lv_pmos w=8u l=0.13u ; top-plate switches

* comparator clock
* High from just after p2 has fallen until the start of the next p2 chain, and low in reset.
xq_n p2d p2 vss vss sg13_lv_nmos w=0.3u l=0.5u ; long channel, the falling edge of p2d is not timed
xq_p p2d p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; follows p2 down with the DAC drivers
xk_na kb rstb k_m1 vss sg13_lv_nmos w=1.5u l=0.13u ; series of three
xk_nb k_m1 b2 k_m2 vss sg13_lv_nmos w=1.5u l=0.13u ; series of three
xk_nc k_m2 p2d vss vss sg13_lv_nmos w=1.5u l=0.13u ; series of three
xk_pa kb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ; parallel pull-up
xk_pb kb b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; parallel pull-up
xk_pc kb p2d vdd vdd sg13_lv_pmos w=1u l=0.13u ; parallel pull-up
xk_n clk_cmp kb vss vss sg13_lv_nmos w=2u l=0.13u ; seven comparator clock inputs
xk_p clk_cmp kb vdd vdd sg13_lv_pmos w=4u l=0.13u ; seven comparator clock inputs

.ends clkgen
