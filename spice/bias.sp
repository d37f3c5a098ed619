* Bias generator

.subckt bias ibias ib1 ib2 vcmi bias_cmp vdd vss

* bench current
xin ibias ibias vss vss sg13_lv_nmos w=2u l=1u ; 10 uA reference diode, long channel for mirror accuracy

* OTA reference lines
xib1 ib1 ibias vss vss sg13_lv_nmos w=2u l=1u ; sinks 10 uA from the OTA1 diode
xib2 ib2 ibias vss vss sg13_lv_nmos w=2u l=1u ; sinks 10 uA from the OTA2 diode

* input common mode
* A 10 uA copy sets 0.28 V across 28 kohm of rppd, so the level
* follows the resistor spread (about 10%) and not the supply. A source follower copies it to
* vcmi, and its replica diode stacked on the resistor cancels most of its gate-source voltage.
* The follower runs at a higher drain voltage, which puts vcmi about 20 mV above the resistor
* (0.30 V at tt).
xcm_n cm_pg ibias vss vss sg13_lv_nmos w=2u l=1u ; 10 uA into the PMOS diode
xcm_pd cm_pg cm_pg vdd vdd sg13_lv_pmos w=1u l=0.5u ; PMOS diode for the source
xcm_ps cm_g cm_pg vdd vdd sg13_lv_pmos w=1u l=0.5u ; 10 uA into the replica and the resistor
xcm_rd cm_g cm_g cm_r vss sg13_lv_nmos w=10u l=1u ng=2 ; replica of the follower
xcm_r cm_r vss vss rppd w=0.5u l=53.5u ; 28 kohm
xcm_f vdd cm_g vcmi vss sg13_lv_nmos w=10u l=1u ng=2 ; follower, about 4 kohm out
xcm_s vcmi ibias vss vss sg13_lv_nmos w=2u l=1u ; 10 uA follower load
xcm_c vcmi vss cap_cmim w=26u l=26u ; 1 pF, takes the top-plate charge of both integrators

* comparator tail line
* A copy from the PMOS diode of the common-mode branch, so the flash stays off ibias and the
* OTA lines and its clock cannot reach them.
xcmp_s bias_cmp cm_pg vdd vdd sg13_lv_pmos w=1u l=0.5u ; 10 uA, as xcm_ps
xcmp_d bias_cmp bias_cmp vss vss sg13_lv_nmos w=10u l=2u ; each 8 um tail then takes 8 uA
xcmp_c bias_cmp vss cap_cmim w=26u l=26u ; 1 pF against the gate kick of 14 tails

.ends bias
