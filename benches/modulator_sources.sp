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

* step control at the flash decisions
* The PSP models have no voltage limiting, so a time step that spans the regeneration of the
* latches can send Newton to kilovolts and then NaN. ngspice restarts every shorter step from
* that NaN solution, and the run stops with "timestep too small". Each edge of the comparator
* clock therefore posts two breakpoints 100 ps apart, after each of which ngspice cuts the step
* to a tenth.
astep_sense [%vd(xdut.clk_cmp 0)] [step_clk] step_sense
.model step_sense adc_bridge in_low={vdd/4} in_high={vdd/4} rise_delay=10p fall_delay=10p
astep_mark [step_clk] [%vd(step_mark 0)] step_mark
.model step_mark dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=100p t_fall=100p
rstep_mark step_mark 0 1meg
