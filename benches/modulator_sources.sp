* Gazrel bench sources

* timing
* Codes are strobed half a period after the clock falls, while dout is stable.
.param tper = 15.625n
.param trel = {tpower + 3*tper}
.param tstrobe = {tper/2}

* solver step limits
* The largest step is set here because ngspice otherwise caps it at the .tran print step.
* Every deck also sets xtrtol=7 before its run. ngspice lowers trtol from 7 to 1 for the whole
* circuit as soon as an XSPICE device is present, which nearly doubles the Newton iterations.
.param tmax = 1n

* references through 10 ohm and 1 nH
vrefp_src rp_s 0 {vrefp}
rrefp rp_s rp_l 10
lrefp rp_l vrefp 1n
vrefn_src rn_s 0 {vrefn}
rrefn rn_s rn_l 10
lrefn rn_l vrefn 1n
vcm_src cm_s 0 {vcm}
rcm cm_s cm_l 10
lcm cm_l vcm 1n

* bias current
ibias_src vdd ibias {ibias}

* clock through 50 ohm with 100 ps edges
vclk_src clk_s 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
rclk clk_s clk 50

* reset released three cycles after the supply is up
vrst_src rst_s 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
rrst rst_s rst_n 50

* device under test
xdut vinp vinn vrefp vrefn vcm ibias clk rst_n dout0 dout1 dout2 vdd 0 gazrel
