* DAC switch drivers

.subckt dacdrv sel0 sel1 sel2 sel3 sel4 sel5 sel6 p2 p2b selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 vdd vss

* element 0
xpb0_na selpb0 p2 pb0_m vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, p2 nearest the output
xpb0_nb pb0_m sel0 vss vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, 2 PMOS switch gates in 60 ps
xpb0_pa selpb0 sel0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; parallel pull-up
xpb0_pb selpb0 p2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; parallel pull-up, selpb up within 0.2 ns of p2 falling at ss
xp0_n selp0 selpb0 vss vss sg13_lv_nmos w=1.2u l=0.13u ; 2 NMOS switch gates, off within 0.2 ns of selpb at ss
xp0_p selp0 selpb0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; 2 NMOS switch gates
xn0_na seln0 sel0 vss vss sg13_lv_nmos w=0.6u l=0.13u ; parallel pull-down
xn0_nb seln0 p2b vss vss sg13_lv_nmos w=1.2u l=0.13u ; parallel pull-down, seln down within 0.2 ns of p2b rising at ss
xn0_pa n0_m sel0 vdd vdd sg13_lv_pmos w=2u l=0.13u ; series pair, 2 NMOS switch gates in 60 ps
xn0_pb seln0 p2b n0_m vdd sg13_lv_pmos w=2u l=0.13u ; series pair, p2b nearest the output
xnb0_n selnb0 seln0 vss vss sg13_lv_nmos w=0.6u l=0.13u ; 2 PMOS switch gates
xnb0_p selnb0 seln0 vdd vdd sg13_lv_pmos w=2u l=0.13u ; 2 PMOS switch gates, off within 0.2 ns of seln at ss

* element 1
xpb1_na selpb1 p2 pb1_m vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, p2 nearest the output
xpb1_nb pb1_m sel1 vss vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, 2 PMOS switch gates in 60 ps
xpb1_pa selpb1 sel1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; parallel pull-up
xpb1_pb selpb1 p2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; parallel pull-up, selpb up within 0.2 ns of p2 falling at ss
xp1_n selp1 selpb1 vss vss sg13_lv_nmos w=1.2u l=0.13u ; 2 NMOS switch gates, off within 0.2 ns of selpb at ss
xp1_p selp1 selpb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; 2 NMOS switch gates
xn1_na seln1 sel1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; parallel pull-down
xn1_nb seln1 p2b vss vss sg13_lv_nmos w=1.2u l=0.13u ; parallel pull-down, seln down within 0.2 ns of p2b rising at ss
xn1_pa n1_m sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; series pair, 2 NMOS switch gates in 60 ps
xn1_pb seln1 p2b n1_m vdd sg13_lv_pmos w=2u l=0.13u ; series pair, p2b nearest the output
xnb1_n selnb1 seln1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; 2 PMOS switch gates
xnb1_p selnb1 seln1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; 2 PMOS switch gates, off within 0.2 ns of seln at ss

* element 2
xpb2_na selpb2 p2 pb2_m vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, p2 nearest the output
xpb2_nb pb2_m sel2 vss vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, 2 PMOS switch gates in 60 ps
xpb2_pa selpb2 sel2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; parallel pull-up
xpb2_pb selpb2 p2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; parallel pull-up, selpb up within 0.2 ns of p2 falling at ss
xp2_n selp2 selpb2 vss vss sg13_lv_nmos w=1.2u l=0.13u ; 2 NMOS switch gates, off within 0.2 ns of selpb at ss
xp2_p selp2 selpb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; 2 NMOS switch gates
xn2_na seln2 sel2 vss vss sg13_lv_nmos w=0.6u l=0.13u ; parallel pull-down
xn2_nb seln2 p2b vss vss sg13_lv_nmos w=1.2u l=0.13u ; parallel pull-down, seln down within 0.2 ns of p2b rising at ss
xn2_pa n2_m sel2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; series pair, 2 NMOS switch gates in 60 ps
xn2_pb seln2 p2b n2_m vdd sg13_lv_pmos w=2u l=0.13u ; series pair, p2b nearest the output
xnb2_n selnb2 seln2 vss vss sg13_lv_nmos w=0.6u l=0.13u ; 2 PMOS switch gates
xnb2_p selnb2 seln2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; 2 PMOS switch gates, off within 0.2 ns of seln at ss

* element 3
xpb3_na selpb3 p2 pb3_m vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, p2 nearest the output
xpb3_nb pb3_m sel3 vss vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, 2 PMOS switch gates in 60 ps
xpb3_pa selpb3 sel3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; parallel pull-up
xpb3_pb selpb3 p2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; parallel pull-up, selpb up within 0.2 ns of p2 falling at ss
xp3_n selp3 selpb3 vss vss sg13_lv_nmos w=1.2u l=0.13u ; 2 NMOS switch gates, off within 0.2 ns of selpb at ss
xp3_p selp3 selpb3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; 2 NMOS switch gates
xn3_na seln3 sel3 vss vss sg13_lv_nmos w=0.6u l=0.13u ; parallel pull-down
xn3_nb seln3 p2b vss vss sg13_lv_nmos w=1.2u l=0.13u ; parallel pull-down, seln down within 0.2 ns of p2b rising at ss
xn3_pa n3_m sel3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; series pair, 2 NMOS switch gates in 60 ps
xn3_pb seln3 p2b n3_m vdd sg13_lv_pmos w=2u l=0.13u ; series pair, p2b nearest the output
xnb3_n selnb3 seln3 vss vss sg13_lv_nmos w=0.6u l=0.13u ; 2 PMOS switch gates
xnb3_p selnb3 seln3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; 2 PMOS switch gates, off within 0.2 ns of seln at ss

* element 4
xpb4_na selpb4 p2 pb4_m vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, p2 nearest the output
xpb4_nb pb4_m sel4 vss vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, 2 PMOS switch gates in 60 ps
xpb4_pa selpb4 sel4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; parallel pull-up
xpb4_pb selpb4 p2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; parallel pull-up, selpb up within 0.2 ns of p2 falling at ss
xp4_n selp4 selpb4 vss vss sg13_lv_nmos w=1.2u l=0.13u ; 2 NMOS switch gates, off within 0.2 ns of selpb at ss
xp4_p selp4 selpb4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; 2 NMOS switch gates
xn4_na seln4 sel4 vss vss sg13_lv_nmos w=0.6u l=0.13u ; parallel pull-down
xn4_nb seln4 p2b vss vss sg13_lv_nmos w=1.2u l=0.13u ; parallel pull-down, seln down within 0.2 ns of p2b rising at ss
xn4_pa n4_m sel4 vdd vdd sg13_lv_pmos w=2u l=0.13u ; series pair, 2 NMOS switch gates in 60 ps
xn4_pb seln4 p2b n4_m vdd sg13_lv_pmos w=2u l=0.13u ; series pair, p2b nearest the output
xnb4_n selnb4 seln4 vss vss sg13_lv_nmos w=0.6u l=0.13u ; 2 PMOS switch gates
xnb4_p selnb4 seln4 vdd vdd sg13_lv_pmos w=2u l=0.13u ; 2 PMOS switch gates, off within 0.2 ns of seln at ss

* element 5
xpb5_na selpb5 p2 pb5_m vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, p2 nearest the output
xpb5_nb pb5_m sel5 vss vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, 2 PMOS switch gates in 60 ps
xpb5_pa selpb5 sel5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; parallel pull-up
xpb5_pb selpb5 p2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; parallel pull-up, selpb up within 0.2 ns of p2 falling at ss
xp5_n selp5 selpb5 vss vss sg13_lv_nmos w=1.2u l=0.13u ; 2 NMOS switch gates, off within 0.2 ns of selpb at ss
xp5_p selp5 selpb5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; 2 NMOS switch gates
xn5_na seln5 sel5 vss vss sg13_lv_nmos w=0.6u l=0.13u ; parallel pull-down
xn5_nb seln5 p2b vss vss sg13_lv_nmos w=1.2u l=0.13u ; parallel pull-down, seln down within 0.2 ns of p2b rising at ss
xn5_pa n5_m sel5 vdd vdd sg13_lv_pmos w=2u l=0.13u ; series pair, 2 NMOS switch gates in 60 ps
xn5_pb seln5 p2b n5_m vdd sg13_lv_pmos w=2u l=0.13u ; series pair, p2b nearest the output
xnb5_n selnb5 seln5 vss vss sg13_lv_nmos w=0.6u l=0.13u ; 2 PMOS switch gates
xnb5_p selnb5 seln5 vdd vdd sg13_lv_pmos w=2u l=0.13u ; 2 PMOS switch gates, off within 0.2 ns of seln at ss

* element 6
xpb6_na selpb6 p2 pb6_m vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, p2 nearest the output
xpb6_nb pb6_m sel6 vss vss sg13_lv_nmos w=1.2u l=0.13u ; series pair, 2 PMOS switch gates in 60 ps
xpb6_pa selpb6 sel6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; parallel pull-up
xpb6_pb selpb6 p2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; parallel pull-up, selpb up within 0.2 ns of p2 falling at ss
xp6_n selp6 selpb6 vss vss sg13_lv_nmos w=1.2u l=0.13u ; 2 NMOS switch gates, off within 0.2 ns of selpb at ss
xp6_p selp6 selpb6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; 2 NMOS switch gates
xn6_na seln6 sel6 vss vss sg13_lv_nmos w=0.6u l=0.13u ; parallel pull-down
xn6_nb seln6 p2b vss vss sg13_lv_nmos w=1.2u l=0.13u ; parallel pull-down, seln down within 0.2 ns of p2b rising at ss
xn6_pa n6_m sel6 vdd vdd sg13_lv_pmos w=2u l=0.13u ; series pair, 2 NMOS switch gates in 60 ps
xn6_pb seln6 p2b n6_m vdd sg13_lv_pmos w=2u l=0.13u ; series pair, p2b nearest the output
xnb6_n selnb6 seln6 vss vss sg13_lv_nmos w=0.6u l=0.13u ; 2 PMOS switch gates
xnb6_p selnb6 seln6 vdd vdd sg13_lv_pmos w=2u l=0.13u ; 2 PMOS switch gates, off within 0.2 ns of seln at ss

.ends dacdrv
