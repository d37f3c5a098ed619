* Flash comparator

.subckt comparator inp inn refp refn clk q qb vdd vss

* input quad on one tail
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ; full tail current within 50 ps
xin_a drain_a inp tail vss sg13_lv_nmos w=4u l=0.4u ng=2 ; area for offset
xref_a drain_a refn tail vss sg13_lv_nmos w=4u l=0.4u ng=2 ; matches xin_a
xin_b drain_b inn tail vss sg13_lv_nmos w=4u l=0.4u ng=2 ; area for offset
xref_b drain_b refp tail vss sg13_lv_nmos w=4u l=0.4u ng=2 ; matches xin_b

* regenerative latch
xln_a out_a out_b drain_a vss sg13_lv_nmos w=1u l=0.13u ; fast regeneration
xln_b out_b out_a drain_b vss sg13_lv_nmos w=1u l=0.13u ; fast regeneration
xlp_a out_a out_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; fast regeneration
xlp_b out_b out_a vdd vdd sg13_lv_pmos w=1u l=0.13u ; fast regeneration

* precharge
xpre_a out_a clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; resets out_a within the low phase
xpre_b out_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; resets out_b within the low phase

* output buffers
* The latch outputs see only these inverters. A NAND latch hung directly on them loads the two
* sides by its stored state and gives hysteresis.
xbuf_pa set out_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; equal load on both sides
xbuf_na set out_a vss vss sg13_lv_nmos w=0.3u l=0.13u ; equal load on both sides
xbuf_pb reset out_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; equal load on both sides
xbuf_nb reset out_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; equal load on both sides

* set-reset latch
xset qb set vss vss sg13_lv_nmos w=1u l=0.13u ; overpowers the keeper PMOS
xreset q reset vss vss sg13_lv_nmos w=1u l=0.13u ; overpowers the keeper PMOS
xkeep_pq q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak keeper
xkeep_nq q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak keeper
xkeep_pqb qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak keeper
xkeep_nqb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak keeper

.ends comparator
