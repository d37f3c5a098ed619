* Threshold ladder

.subckt ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vdd vss

* string from vrefn up, 25 mV and 2.08 kohm a unit
xr1 vrefn t1 vss rppd w=1u l=7.8u ; 12 uA across 0.35 V, 1 um wide
xr2 t1 n2 vss rppd w=1u l=7.8u ; equal unit
xr3 n2 t2 vss rppd w=1u l=7.8u ; equal unit
xr4 t2 n4 vss rppd w=1u l=7.8u ; equal unit
xr5 n4 t3 vss rppd w=1u l=7.8u ; equal unit
xr6 t3 n6 vss rppd w=1u l=7.8u ; equal unit
xr7 n6 t4 vss rppd w=1u l=7.8u ; equal unit
xr8 t4 n8 vss rppd w=1u l=7.8u ; equal unit
xr9 n8 t5 vss rppd w=1u l=7.8u ; equal unit
xr10 t5 n10 vss rppd w=1u l=7.8u ; equal unit
xr11 n10 t6 vss rppd w=1u l=7.8u ; equal unit
xr12 t6 n12 vss rppd w=1u l=7.8u ; equal unit
xr13 n12 t7 vss rppd w=1u l=7.8u ; equal unit
xr14 t7 vrefp vss rppd w=1u l=7.8u ; equal unit

* tap decoupling
* The preamplifiers keep the latch kick off the taps, so each tap is simply held still. 1 pF
* against at most 7.3 kohm of string settles within the three reset cycles.
xc1 t1 vss cap_cmim w=26u l=26u ; 1 pF
xc2 t2 vss cap_cmim w=26u l=26u ; 1 pF
xc3 t3 vss cap_cmim w=26u l=26u ; 1 pF
xc4 t4 vss cap_cmim w=26u l=26u ; 1 pF
xc5 t5 vss cap_cmim w=26u l=26u ; 1 pF
xc6 t6 vss cap_cmim w=26u l=26u ; 1 pF
xc7 t7 vss cap_cmim w=26u l=26u ; 1 pF

.ends ladder
