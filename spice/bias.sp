* Bias generator

.subckt bias ibias ib1 ib2 vcmi vdd vss

* bench current
xin ibias ibias vss vss sg13_lv_nmos w=2u l=1u ; 10 uA reference diode, long channel for mirror accuracy

* OTA reference lines
xib1 ib1 ibias vss vss sg13_lv_nmos w=2u l=1u ; sinks 10 uA from the OTA1 diode
xib2 ib2 ibias vss vss sg13_lv_nmos w=2u l=1u ; sinks 10 uA from the OTA2 diode

* input common mode
* A 10 uA copy from OTA1's reference diode sets 0.28 V across 26 kohm of rppd, so the level
* follows the resistor spread (about 10%) and not the supply. A source follower copies it to
* vcmi, and its replica diode stacked on the resistor cancels most of its gate-source voltage.
* The follower runs at a higher drain voltage, which puts vcmi about 20 mV above the resistor
* (0.30 V at tt).
xcm_ps cm_g ib1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 10 uA, the same device as OTA1's diode
xcm_rd cm_g cm_g cm_r vss sg13_lv_nmos w=10u l=1u ng=2 ; replica of the follower
xcm_r cm_r vss vss rppd w=0.5u l=50u ; 26 kohm
xcm_f vdd cm_g vcmi vss sg13_lv_nmos w=10u l=1u ng=2 ; follower, about 3 kohm out
xcm_s vcmi ibias vss vss sg13_lv_nmos w=2u l=1u ; 10 uA follower load
xcm_c vcmi vss cap_cmim w=26u l=26u ; 1 pF, takes the top-plate charge of both integrators

.ends bias
