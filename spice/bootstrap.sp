* Bootstrapped switch gate

* The gate output swings from vss to about in + 0.85 vdd while clk is high, so every switch on it
* sees nearly the same gate-source voltage at any input level. One copy drives the gates of the
* switches that sample one node. cboot is sized for about 40 fF of gate load. The default sizes of
* the input, top and control devices are integrator 2's. Integrator 1 passes stronger ones, so
* that its gate rises sooner after p1. With those on integrator 2, its output drifted to -0.42 V
* in 14 cycles of the gain_y2 deck at ss_cold with a balanced input.
.subckt bootstrap in gate clk clkb vdd vss cboot=250f win=1u wtop=2u ngtop=1 wctl=0.5u
.param cboot_side={(sqrt(2.56e-20 + 6e-3*cboot) - 1.6e-10)/3e-3}

* boost capacitor
xcb top bot cap_cmim w={cboot_side} l={cboot_side}

* charge to vdd while clk is low
xch_n bot clkb vss vss sg13_lv_nmos w=1u l=0.13u
xch_p top gate vdd top sg13_lv_pmos w=1u l=0.13u ; off once the gate has risen to the top plate

* lift the bottom plate to the input while clk is high
* The plain device holds the bottom plate while the gate starts to rise. Without it the floating
* capacitor pair drops until the bottom plate's junction clamps near -0.5 V. A stronger one lifts
* the top plate ahead of the gate and stresses the top device instead.
xin bot gate in vss sg13_lv_nmos w={win} l=0.13u
xin_start bot clk in vss sg13_lv_nmos w=0.7u l=0.13u

* connect the top plate to the gate
* The control node swings between vdd and the bottom plate, never to vss, so the top device
* sees no more than the boost voltage.
xtop gate ctl top top sg13_lv_pmos w={wtop} l=0.13u ng={ngtop}
xctl_p ctl clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xctl_n ctl clk bot vss sg13_lv_nmos w={wctl} l=0.13u

* discharge the gate while clk is low
* The cascode keeps the discharge device within vdd while the gate sits above the supply. It is
* wider than the discharge device, so its source stays up while the gate falls.
xoff_c gate vdd off vss sg13_lv_nmos w=4u l=0.13u ; gate below 0.2 V within 0.2 ns of p1 falling
xoff_n off clkb vss vss sg13_lv_nmos w=2u l=0.13u ; gate below 0.2 V within 0.2 ns of p1 falling

.ends bootstrap
