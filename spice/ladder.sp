* Threshold ladder

.subckt ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vdd vss

* string from vrefn up, 25 mV and 2.08 kohm a unit
* Two units between taps are one body each. It is 0.27 um longer than two units, because it has
* one pair of contact heads instead of two. Every tap then sits within 0.1 mV of its level at
* tt, ss_cold and ff_cold.
xr1 vrefn t1 vss rppd w=1u l=7.8u ; one unit, 12 uA across 0.35 V
xr2 t1 t2 vss rppd w=1u l=15.87u ; two units
xr3 t2 t3 vss rppd w=1u l=15.87u ; two units
xr4 t3 t4 vss rppd w=1u l=15.87u ; two units
xr5 t4 t5 vss rppd w=1u l=15.87u ; two units
xr6 t5 t6 vss rppd w=1u l=15.87u ; two units
xr7 t6 t7 vss rppd w=1u l=15.87u ; two units
xr8 t7 vrefp vss rppd w=1u l=7.8u ; one unit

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
