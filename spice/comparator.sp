* Flash comparator

.subckt comparator inp inn refp refn bias clk q qb vdd vss

* preamplifier
* Each pair compares one side of y2 with its own tap and runs on its own tail, so at the trip point
* both pairs sit balanced in weak inversion with nearly the same gm. A common-mode step on y2 then
* moves both pairs alike, and the latch kick stops at the loads. On the outer comparators the low
* pair's tail has little drain voltage and carries less, so their thresholds still move by about
* a tenth of a y2 common-mode step.
xtail_p src_p bias vss vss sg13_lv_nmos w=8u l=2u ; 8 uA, long against the drain swing of the low pair at ss_cold
xtail_n src_n bias vss vss sg13_lv_nmos w=8u l=2u ; as xtail_p
xpre_inp pre_b inp src_p vss sg13_lv_nmos w=8u l=0.35u ; weak inversion down to 0.45 V gates at ss_cold
xpre_refp pre_a refp src_p vss sg13_lv_nmos w=8u l=0.35u ; matches xpre_inp
xpre_refn pre_b refn src_n vss sg13_lv_nmos w=8u l=0.35u ; matches xpre_inp
xpre_inn pre_a inn src_n vss sg13_lv_nmos w=8u l=0.35u ; matches xpre_inp
xload_a vdd pre_a vss rppd w=0.5u l=88u ; gain of about 3, 0.35 V drop at tt
xload_b vdd pre_b vss rppd w=0.5u l=88u ; as xload_a

* latch input pair
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ; full tail current within 50 ps
xin_a drain_a pre_a tail vss sg13_lv_nmos w=2u l=0.3u ; area for offset
xin_b drain_b pre_b tail vss sg13_lv_nmos w=2u l=0.3u ; area for offset

* regenerative latch
xln_a out_a out_b drain_a vss sg13_lv_nmos w=1u l=0.13u
xln_b out_b out_a drain_b vss sg13_lv_nmos w=1u l=0.13u
xlp_a out_a out_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xlp_b out_b out_a vdd vdd sg13_lv_pmos w=1u l=0.13u

* precharge
* The inner drains are precharged too. Left floating, they kept a charge set by the previous
* y2, and a decision near the trip point after a 0.3 V step moved by up to 10.7 mV.
xpch_a out_a clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpch_b out_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpch_da drain_a clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpch_db drain_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output buffers
* The latch outputs see only these inverters. A set-reset latch hung directly on them loads the
* two sides by its stored state and by the load on q, which gives hysteresis and offset.
xbuf_pa set out_a vdd vdd sg13_lv_pmos w=0.3u l=0.45u ; slow on purpose, holds q for the DWA at ff_cold
xbuf_na set out_a vss vss sg13_lv_nmos w=0.3u l=0.13u
xbuf_pb reset out_b vdd vdd sg13_lv_pmos w=0.3u l=0.45u ; as xbuf_pa
xbuf_nb reset out_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* set-reset latch
xset qb set vss vss sg13_lv_nmos w=1u l=0.13u ; overpowers the keeper PMOS
xreset q reset vss vss sg13_lv_nmos w=1u l=0.13u ; overpowers the keeper PMOS
xkeep_pq q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak keeper
xkeep_nq q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak keeper
xkeep_pqb qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak keeper
xkeep_nqb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak keeper

.ends comparator
