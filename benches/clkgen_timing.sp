Gazrel clkgen_timing: phase generator on its estimated loads

.param tper = 15.625n
.param duty = 0.5
.csparam tper = {tper}
.csparam duty = {duty}
.csparam vhigh = {vdd}

* supply
vdd_src vdd 0 {vdd}

* clock through 50 ohm with 100 ps edges, high for the duty share of the period
vclk_src clk_s 0 pulse(0 {vdd} {tper/2} 100p 100p {duty*tper-100p} {tper})
rclk clk_s clk 50

* reset released after one cycle
vrst_src rst_s 0 pwl(0 0 {tper} 0 {tper+100p} {vdd})
rrst rst_s rstb 50

* device under test and the DAC drivers that it feeds
xdut clk rstb p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp vdd 0 clkgen
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 p2 p2b selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 vdd 0 dacdrv

* DAC selection held at fixed levels
vsel0 sel0 0 {1*vdd}
vsel1 sel1 0 0
vsel2 sel2 0 {1*vdd}
vsel3 sel3 0 {1*vdd}
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 {1*vdd}

* estimated gate and wire loads of both integrators and the flash
* p1: 28 bottom-plate sampling NMOS, 4 CMFB switches and wire
cl_p1 p1 0 250f
cl_p1b p1b 0 250f
* p2: CMFB and hold switches and wire, beside the DAC drivers above
cl_p2 p2 0 150f
cl_p2b p2b 0 150f
* early phases: 8 top-plate switches of a few um and wire
cl_p1e p1e 0 120f
cl_p1eb p1eb 0 120f
cl_p2e p2e 0 120f
cl_p2eb p2eb 0 120f
* seven comparator clock inputs and wire
cl_cmp clk_cmp 0 100f
* two DAC switch gates (one per integrator) and wire on each driver output
cl_selp0 selp0 0 30f
cl_selp1 selp1 0 30f
cl_selp2 selp2 0 30f
cl_selp3 selp3 0 30f
cl_selp4 selp4 0 30f
cl_selp5 selp5 0 30f
cl_selp6 selp6 0 30f
cl_selpb0 selpb0 0 30f
cl_selpb1 selpb1 0 30f
cl_selpb2 selpb2 0 30f
cl_selpb3 selpb3 0 30f
cl_selpb4 selpb4 0 30f
cl_selpb5 selpb5 0 30f
cl_selpb6 selpb6 0 30f
cl_seln0 seln0 0 30f
cl_seln1 seln1 0 30f
cl_seln2 seln2 0 30f
cl_seln3 seln3 0 30f
cl_seln4 seln4 0 30f
cl_seln5 seln5 0 30f
cl_seln6 seln6 0 30f
cl_selnb0 selnb0 0 30f
cl_selnb1 selnb1 0 30f
cl_selnb2 selnb2 0 30f
cl_selnb3 selnb3 0 30f
cl_selnb4 selnb4 0 30f
cl_selnb5 selnb5 0 30f
cl_selnb6 selnb6 0 30f

.save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(clk_cmp) v(selp0) v(selpb0) v(seln1) v(selnb1)
.tran 20p {3*tper}

.control
run
let half = vhigh/2
let low = 0.1*vhigh
let high = 0.9*vhigh

* clk rises at t2 (p1 ends, p2 starts) and falls at t1 (p2 ends, p1 starts)
* The first cycle after reset is measured, because the generator holds no state beyond one cycle.
let t2 = 1.5*tper - 1n
let t1 = (1.5 + duty)*tper - 1n

* phase edges at half the supply
meas tran p1_off when v(p1)=$&half fall=1 td=$&t2
meas tran p1b_off when v(p1b)=$&half rise=1 td=$&t2
meas tran p1e_off when v(p1e)=$&half fall=1 td=$&t2
meas tran p1eb_off when v(p1eb)=$&half rise=1 td=$&t2
meas tran p2_on when v(p2)=$&half rise=1 td=$&t2
meas tran p2b_on when v(p2b)=$&half fall=1 td=$&t2
meas tran p2e_on when v(p2e)=$&half rise=1 td=$&t2
meas tran p2eb_on when v(p2eb)=$&half fall=1 td=$&t2
meas tran selp_on when v(selp0)=$&half rise=1 td=$&t2
meas tran selpb_on when v(selpb0)=$&half fall=1 td=$&t2
meas tran seln_on when v(seln1)=$&half rise=1 td=$&t2
meas tran selnb_on when v(selnb1)=$&half fall=1 td=$&t2
meas tran p2_off when v(p2)=$&half fall=1 td=$&t1
meas tran p2b_off when v(p2b)=$&half rise=1 td=$&t1
meas tran p2e_off when v(p2e)=$&half fall=1 td=$&t1
meas tran p2eb_off when v(p2eb)=$&half rise=1 td=$&t1
meas tran p1_on when v(p1)=$&half rise=1 td=$&t1
meas tran p1b_on when v(p1b)=$&half fall=1 td=$&t1
meas tran p1e_on when v(p1e)=$&half rise=1 td=$&t1
meas tran p1eb_on when v(p1eb)=$&half fall=1 td=$&t1
meas tran selp_off when v(selp0)=$&half fall=1 td=$&t1
meas tran selpb_off when v(selpb0)=$&half rise=1 td=$&t1
meas tran seln_off when v(seln1)=$&half fall=1 td=$&t1
meas tran selnb_off when v(selnb1)=$&half rise=1 td=$&t1
meas tran cmp_on when v(clk_cmp)=$&half rise=1 td=$&t1
meas tran cmp_off when v(clk_cmp)=$&half fall=1 td=$&t2

* non-overlap, from the last switch of one phase off to the first of the other on
let gap12 = min(min(p2_on, p2b_on), min(p2e_on, p2eb_on)) - max(max(p1_off, p1b_off), max(p1e_off, p1eb_off))
let gap21 = min(min(p1_on, p1b_on), min(p1e_on, p1eb_on)) - max(max(p2_off, p2b_off), max(p2e_off, p2eb_off))
let dac_off = max(max(selp_off, selpb_off), max(seln_off, selnb_off))
let dac_on = min(min(selp_on, selpb_on), min(seln_on, selnb_on))
let gap_dac = min(min(p1_on, p1b_on), min(p1e_on, p1eb_on)) - dac_off
let gap_min_ps = 1e12*min(min(gap12, gap21), gap_dac)
let gap_max_ps = 1e12*max(gap12, gap21)

* early phases open first and close no earlier than the late ones
let lead_ps = 1e12*min(min(p1_off - p1e_off, p1b_off - p1eb_off), min(p2_off - p2e_off, p2b_off - p2eb_off))
let early_rise_ps = 1e12*min(min(p1e_on - p1_on, p1eb_on - p1b_on), min(p2e_on - p2_on, p2eb_on - p2b_on))

* integration window
let p2_width_ns = 1e9*(p2_off - p2_on)
let window_ns = 1e9*(min(min(p2e_off, p2eb_off), dac_off) - max(max(p2e_on, p2eb_on), dac_on))

* sampling window of phase 1, from the later of p1 and p1e on to the earlier of p1e off
meas tran p1e_next_off when v(p1e)=$&half fall=1 td=$&t1
meas tran p1eb_next_off when v(p1eb)=$&half rise=1 td=$&t1
let sample_window_ns = 1e9*(min(p1e_next_off, p1eb_next_off) - max(max(p1_on, p1b_on), max(p1e_on, p1eb_on)))

* comparator clock order
let cmp_after_dac_ps = 1e12*(cmp_on - dac_off)
let cmp_before_p2_ps = 1e12*(min(min(p2_on, p2b_on), dac_on) - cmp_off)
let cmp_cover_ps = 1e12*min(min(p1_on, p1b_on) - cmp_on, cmp_off - max(p1_off, p1b_off))

* 10 to 90 % edges of every phase line
meas tran tr_p1_rise trig v(p1) val=$&low rise=1 td=$&t2 targ v(p1) val=$&high rise=1 td=$&t2
meas tran tr_p1_fall trig v(p1) val=$&high fall=1 td=$&t2 targ v(p1) val=$&low fall=1 td=$&t2
meas tran tr_p1b_rise trig v(p1b) val=$&low rise=1 td=$&t2 targ v(p1b) val=$&high rise=1 td=$&t2
meas tran tr_p1b_fall trig v(p1b) val=$&high fall=1 td=$&t2 targ v(p1b) val=$&low fall=1 td=$&t2
meas tran tr_p1e_rise trig v(p1e) val=$&low rise=1 td=$&t2 targ v(p1e) val=$&high rise=1 td=$&t2
meas tran tr_p1e_fall trig v(p1e) val=$&high fall=1 td=$&t2 targ v(p1e) val=$&low fall=1 td=$&t2
meas tran tr_p1eb_rise trig v(p1eb) val=$&low rise=1 td=$&t2 targ v(p1eb) val=$&high rise=1 td=$&t2
meas tran tr_p1eb_fall trig v(p1eb) val=$&high fall=1 td=$&t2 targ v(p1eb) val=$&low fall=1 td=$&t2
meas tran tr_p2_rise trig v(p2) val=$&low rise=1 td=$&t2 targ v(p2) val=$&high rise=1 td=$&t2
meas tran tr_p2_fall trig v(p2) val=$&high fall=1 td=$&t2 targ v(p2) val=$&low fall=1 td=$&t2
meas tran tr_p2b_rise trig v(p2b) val=$&low rise=1 td=$&t2 targ v(p2b) val=$&high rise=1 td=$&t2
meas tran tr_p2b_fall trig v(p2b) val=$&high fall=1 td=$&t2 targ v(p2b) val=$&low fall=1 td=$&t2
meas tran tr_p2e_rise trig v(p2e) val=$&low rise=1 td=$&t2 targ v(p2e) val=$&high rise=1 td=$&t2
meas tran tr_p2e_fall trig v(p2e) val=$&high fall=1 td=$&t2 targ v(p2e) val=$&low fall=1 td=$&t2
meas tran tr_p2eb_rise trig v(p2eb) val=$&low rise=1 td=$&t2 targ v(p2eb) val=$&high rise=1 td=$&t2
meas tran tr_p2eb_fall trig v(p2eb) val=$&high fall=1 td=$&t2 targ v(p2eb) val=$&low fall=1 td=$&t2
meas tran tr_clk_cmp_rise trig v(clk_cmp) val=$&low rise=1 td=$&t2 targ v(clk_cmp) val=$&high rise=1 td=$&t2
meas tran tr_clk_cmp_fall trig v(clk_cmp) val=$&high fall=1 td=$&t2 targ v(clk_cmp) val=$&low fall=1 td=$&t2
let edge_max = 0
let edge_max = max(edge_max, max(tr_p1_rise, tr_p1_fall))
let edge_max = max(edge_max, max(tr_p1b_rise, tr_p1b_fall))
let edge_max = max(edge_max, max(tr_p1e_rise, tr_p1e_fall))
let edge_max = max(edge_max, max(tr_p1eb_rise, tr_p1eb_fall))
let edge_max = max(edge_max, max(tr_p2_rise, tr_p2_fall))
let edge_max = max(edge_max, max(tr_p2b_rise, tr_p2b_fall))
let edge_max = max(edge_max, max(tr_p2e_rise, tr_p2e_fall))
let edge_max = max(edge_max, max(tr_p2eb_rise, tr_p2eb_fall))
let edge_max = max(edge_max, max(tr_clk_cmp_rise, tr_clk_cmp_fall))
let edge_max_ps = 1e12*edge_max

* comparator clock held low in reset
meas tran cmp_reset max v(clk_cmp) from=1n to=$&tper
let cmp_reset_mv = 1000*cmp_reset

echo "gap_min_ps = $&gap_min_ps"
echo "gap_max_ps = $&gap_max_ps"
echo "lead_ps = $&lead_ps"
echo "early_rise_ps = $&early_rise_ps"
echo "edge_max_ps = $&edge_max_ps"
echo "p2_width_ns = $&p2_width_ns"
echo "window_ns = $&window_ns"
echo "sample_window_ns = $&sample_window_ns"
echo "cmp_after_dac_ps = $&cmp_after_dac_ps"
echo "cmp_before_p2_ps = $&cmp_before_p2_ps"
echo "cmp_cover_ps = $&cmp_cover_ps"
echo "cmp_reset_mv = $&cmp_reset_mv"
.endc
.end
