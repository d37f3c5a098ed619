Gazrel model_int2: OTA2's slew rate and loop unity gain, and the switch time constants of integrator 2

.param tper = 15.625n
.param ncyc = 14
.param nstep = 7
.csparam tper = {tper}
.csparam nstep = {nstep}
.csparam tstop = {ncyc*tper}
.csparam vhigh = {vdd}
.option num_threads=1

* supplies, with integrator 2 on its own source
vdd_src vdd 0 {vdd}
vdd_int2 vdd_i2 0 {vdd}

* references through 10 ohm and 1 nH, decoupled as at the top level
* Without the decoupling the bond wires ring after every DAC edge, which doubled the time points.
vrefp_src rp_s 0 {vrefp}
rrefp rp_s rp_l 10
lrefp rp_l vrefp 1n
vrefn_src rn_s 0 {vrefn}
rrefn rn_s rn_l 10
lrefn rn_l vrefn 1n
vcm_src cm_s 0 {vcm}
rcm cm_s cm_l 10
lcm cm_l vcm 1n
xdec_vrefp0 vrefp 0 cap_cmim w=58u l=58u
xdec_vrefp1 vrefp 0 cap_cmim w=58u l=58u
xdec_vrefp2 vrefp 0 cap_cmim w=58u l=58u
xdec_vrefp3 vrefp 0 cap_cmim w=58u l=58u
xdec_vrefn0 vrefn 0 cap_cmim w=58u l=58u
xdec_vrefn1 vrefn 0 cap_cmim w=58u l=58u
xdec_vrefn2 vrefn 0 cap_cmim w=58u l=58u
xdec_vrefn3 vrefn 0 cap_cmim w=58u l=58u
xdec_vcm0 vcm 0 cap_cmim w=58u l=58u
xdec_vcm1 vcm 0 cap_cmim w=58u l=58u
xdec_vcm2 vcm 0 cap_cmim w=58u l=58u
xdec_vcm3 vcm 0 cap_cmim w=58u l=58u

* bias block, with the OTA1 line terminated
ibias_src vdd ibias {ibias}
xbias ibias ib1 ib2 vcmi bias_cmp vdd 0 bias
rib1 vdd ib1 10k

* clock through 50 ohm with 100 ps edges, reset released at the start of the third phase 1
* The DC values hold phase 2 and no reset, as in int2_loop.
vclk_src clk_s 0 dc {vdd} pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
rclk clk_s clk 50
vrst_src rst_s 0 dc {vdd} pwl(0 0 {2*tper+1n} 0 {2*tper+1.1n} {vdd})
rrst rst_s rstb 50
xclock clk rstb p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp vdd 0 clkgen

* test sequence with y1 at +50 mV, one DAC code k per cycle, changed in the middle of phase 1
*   cycles 0 to 6     k = 4     y1 - v = 0, rest at y2 = 0
*   cycle 7           k = 5     y1 - v = -0.1 V, y2 down by 0.2 V
*   cycle 8           k = 2     y1 - v = +0.2 V, y2 up by 0.4 V
*   cycle 9           k = 6     y1 - v = -0.2 V, y2 down by 0.4 V
*   cycle 10          k = 3     y1 - v = +0.1 V, y2 back to 0
*   cycles 11 to 13   k = 4     rest, held in phase 2 at the end
* The output common mode of integrator 2 needs about 12 cycles from reset to come within a few
* millivolts of vcm, so the sequence is not shorter.
vsel01 sel01_s 0 {vdd}
vsel2 sel2_s 0 pwl(0 {vdd} {(nstep+1.25)*tper} {vdd} {(nstep+1.25)*tper+100p} 0 {(nstep+2.25)*tper} 0 {(nstep+2.25)*tper+100p} {vdd})
vsel3 sel3_s 0 pwl(0 {vdd} {(nstep+1.25)*tper} {vdd} {(nstep+1.25)*tper+100p} 0 {(nstep+2.25)*tper} 0 {(nstep+2.25)*tper+100p} {vdd} {(nstep+3.25)*tper} {vdd} {(nstep+3.25)*tper+100p} 0 {(nstep+4.25)*tper} 0 {(nstep+4.25)*tper+100p} {vdd})
vsel4 sel4_s 0 pwl(0 0 {(nstep+0.25)*tper} 0 {(nstep+0.25)*tper+100p} {vdd} {(nstep+1.25)*tper} {vdd} {(nstep+1.25)*tper+100p} 0 {(nstep+2.25)*tper} 0 {(nstep+2.25)*tper+100p} {vdd} {(nstep+3.25)*tper} {vdd} {(nstep+3.25)*tper+100p} 0)
vsel5 sel5_s 0 pwl(0 0 {(nstep+2.25)*tper} 0 {(nstep+2.25)*tper+100p} {vdd} {(nstep+3.25)*tper} {vdd} {(nstep+3.25)*tper+100p} 0)
vsel6 sel6 0 0
rsel0 sel01_s sel0 1k
rsel1 sel01_s sel1 1k
rsel2 sel2_s sel2 1k
rsel3 sel3_s sel3 1k
rsel4 sel4_s sel4 1k
rsel5 sel5_s sel5 1k
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 p2 p2b selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 vdd 0 dacdrv

* int1 output at +50 mV differential through 250 ohm a side
vy1p_src y1p_s 0 {vcm+0.025}
vy1n_src y1n_s 0 {vcm-0.025}
ry1p y1p_s y1p 250
ry1n y1n_s y1n 250

* device under test, with the OTA outputs and the CMFB line brought out
* int2_core is not a sign-off cell, so its file is included here.
.include spice/int2.sp
xint2 y1p y1n vrefp vrefn vcm vcmi ib2 y2p y2n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rstb oa_p oa_n cm_fb cm_ota vdd_i2 0 int2_core

* Tian probes, a series source and a shunt current on the driving side, as in int2_loop
vtp y2p oa_p dc 0 ac 0
itp 0 oa_p dc 0 ac 0
vtn y2n oa_n dc 0 ac 0
itn 0 oa_n dc 0 ac 0
vtc cm_ota cm_fb dc 0

* holds of the capacitor-only nodes with the DC servos of int2_loop
vset_sum set_sum 0 dc 0.3
vset_yd set_yd 0 dc 0
vset_cm set_cm 0 dc 0.5
vset_ycm set_ycm 0 dc 0.6
bh_sp hsp_s 0 v = v(set_sum) + 0.5*(v(y2p)-v(y2n)-v(set_yd))
bh_sn hsn_s 0 v = v(set_sum) - 0.5*(v(y2p)-v(y2n)-v(set_yd))
bh_cm hcm_s 0 v = v(set_cm) + (v(y2p)+v(y2n))/2 - v(set_ycm)
rh_sp hsp_s hsp_l 1e12
lh_sp hsp_l xint2.sump 1G
rh_sn hsn_s hsn_l 1e12
lh_sn hsn_l xint2.sumn 1G
rh_cm hcm_s hcm_l 1e12
lh_cm hcm_l cm_ota 1G

* flash quantizer stand-in, 20 fF a side per comparator
cq_p y2p 0 140f
cq_n y2n 0 140f

* one half unit on a 1 V/us ramp, for the corner's capacitance
vunit unit_t 0 pwl(0 0.2 1u 1.2)
xunit unit_t 0 cap_cmim w=3.48u l=3.48u

.control
set num_threads=1
let vhalf = vhigh/2
save v(y2p) v(y2n) v(xint2.sump) v(xint2.sumn) v(cm_ota) v(vcmi) v(vcm) v(p1e) v(p2e) i(vunit)
save @n.xint2.xtp_c.nsg13_lv_nmos[gds] @n.xint2.xsap0.nsg13_lv_nmos[gds]
save @n.xint2.xtn_c.nsg13_lv_nmos[gds] @n.xint2.xsan0.nsg13_lv_nmos[gds]
save @n.xint2.xtp_s.nsg13_lv_nmos[gds] @n.xint2.xdpp0.nsg13_lv_pmos[gds] @n.xint2.xdnp6.nsg13_lv_nmos[gds]
save @n.xint2.xtn_s.nsg13_lv_nmos[gds] @n.xint2.xdpn6.nsg13_lv_pmos[gds] @n.xint2.xdnn0.nsg13_lv_nmos[gds]

* run the sequence
tran 50p $&tstop 0 250p
let y2d = v(y2p) - v(y2n)
let y2c = (v(y2p) + v(y2n))/2
let rate = deriv(y2d)
rusage time

* half-unit capacitance from the ramp current
let chalf = -99
let tunit = tstop - 1n
meas tran chalf find i(vunit) at=$&tunit
let chalf = -chalf/1e6
if chalf < 5f or chalf > 100f
  echo "error: half-unit capacitance $&chalf F out of sense"
  quit 1
end

* slew rate, the steepest slope of each large step after the output turns
* The charge that the bottom plates move first kicks the output against the step through Ci, so
* the slope is taken from the turn of that kick on.
let slew_rise = -1
let slew_fall = -1
let first = nstep + 1
let last = nstep + 2
foreach cyc $&first $&last
  let tp_a = ($cyc - 0.25)*tper
  let tp_b = ($cyc + 0.75)*tper
  let tp_r = ($cyc + 0.25)*tper
  let tf_a = -1
  let tf_b = -1
  let tr = -1
  meas tran tf_a when v(p2e)=$&vhalf fall=1 td=$&tp_a
  meas tran tf_b when v(p2e)=$&vhalf fall=1 td=$&tp_b
  meas tran tr when v(p2e)=$&vhalf rise=1 td=$&tp_r
  let ya = -99
  let yb = -99
  meas tran ya find y2d at=$&tf_a
  meas tran yb find y2d at=$&tf_b
  if tf_a < 0 or tf_b < 0 or tr < 0 or ya < -9 or yb < -9
    echo "error: step of cycle $cyc not found"
    quit 1
  end
  let tlimit = tr + 1n
  let tturn = -1
  if yb > ya
    meas tran tturn min_at y2d from=$&tr to=$&tlimit
  else
    meas tran tturn max_at y2d from=$&tr to=$&tlimit
  end
  if tturn < 0
    echo "error: turn of the step of cycle $cyc not found"
    quit 1
  end
  let slope = -1
  if yb > ya
    meas tran slope max rate from=$&tturn to=$&tf_b
  else
    meas tran slope min rate from=$&tturn to=$&tf_b
  end
  let slew = abs(slope)/1e6
  if yb > ya
    let slew_rise = slew
  else
    let slew_fall = slew
  end
  echo "step of cycle $cyc: y2 from $&ya to $&yb V, turns at $&tturn s, $&slew V/us"
end
if slew_rise < 0 or slew_fall < 0
  echo "error: the steps did not rise and fall"
  quit 1
end

* switch conductances 200 ps before the last p1e and p2e fall, at rest
let tf2 = -1
let tf1 = -1
meas tran tf2 when v(p2e)=$&vhalf fall=last
meas tran tf1 when v(p1e)=$&vhalf fall=last
if tf2 < 0 or tf1 < 0
  echo "error: the last phases were not found"
  quit 1
end
let ts1 = tf1 - 200p
let ts2 = tf2 - 200p
let g_tc_p = -1
let g_in_p = -1
let g_tc_n = -1
let g_in_n = -1
let g_ts_p = -1
let g_rp_p = -1
let g_rn_p = -1
let g_ts_n = -1
let g_rp_n = -1
let g_rn_n = -1
meas tran g_tc_p find @n.xint2.xtp_c.nsg13_lv_nmos[gds] at=$&ts1
meas tran g_in_p find @n.xint2.xsap0.nsg13_lv_nmos[gds] at=$&ts1
meas tran g_tc_n find @n.xint2.xtn_c.nsg13_lv_nmos[gds] at=$&ts1
meas tran g_in_n find @n.xint2.xsan0.nsg13_lv_nmos[gds] at=$&ts1
meas tran g_ts_p find @n.xint2.xtp_s.nsg13_lv_nmos[gds] at=$&ts2
meas tran g_rp_p find @n.xint2.xdpp0.nsg13_lv_pmos[gds] at=$&ts2
meas tran g_rn_p find @n.xint2.xdnp6.nsg13_lv_nmos[gds] at=$&ts2
meas tran g_ts_n find @n.xint2.xtn_s.nsg13_lv_nmos[gds] at=$&ts2
meas tran g_rp_n find @n.xint2.xdpn6.nsg13_lv_pmos[gds] at=$&ts2
meas tran g_rn_n find @n.xint2.xdnn0.nsg13_lv_nmos[gds] at=$&ts2
if g_tc_p <= 0 or g_in_p <= 0 or g_tc_n <= 0 or g_in_n <= 0 or g_ts_p <= 0 or g_rp_p <= 0 or g_rn_p <= 0 or g_ts_n <= 0 or g_rp_n <= 0 or g_rn_n <= 0
  echo "error: a switch conductance was not found"
  quit 1
end

* Each element of two half units has its own switches, and the seven elements share the top-plate
* switch. The worse side and the worse reference switch are taken.
let celement = 2*chalf
let csamp = 7*celement
let tau_s_p = csamp/g_tc_p + celement/g_in_p
let tau_s_n = csamp/g_tc_n + celement/g_in_n
let tau_i_p = csamp/g_ts_p + celement/min(g_rp_p, g_rn_p)
let tau_i_n = csamp/g_ts_n + celement/min(g_rp_n, g_rn_n)
let sample_tau_ns = 1e9*max(tau_s_p, tau_s_n)
let ron_cs_ns = 1e9*max(tau_i_p, tau_i_n)

* settled values 200 ps before the last p2e falls
let sp = -99
let sn = -99
let cm = -99
let yd = -99
let yc = -99
let vi = -99
meas tran sp find v(xint2.sump) at=$&ts2
meas tran sn find v(xint2.sumn) at=$&ts2
meas tran cm find v(cm_ota) at=$&ts2
meas tran yd find y2d at=$&ts2
meas tran yc find y2c at=$&ts2
meas tran vi find v(vcmi) at=$&ts2
if sp < -9 or sn < -9 or cm < -9 or yd < -9 or yc < -9 or vi < -9
  echo "error: a settled value of phase 2 was not found"
  quit 1
end
let settled_sum_err = 1000*max(abs(sp - vi), abs(sn - vi))
echo "settled in phase 2: summing nodes $&sp and $&sn V against vcmi $&vi V, CMFB line $&cm V, y2 $&yd V about $&yc V"

* figures of the transient
let slew_v_per_us = min(slew_rise, slew_fall)
let half_ff = 1e15*chalf
echo "ota2_slew_rise_v_per_us = $&slew_rise"
echo "ota2_slew_fall_v_per_us = $&slew_fall"
echo "ota2_slew_v_per_us = $&slew_v_per_us"
echo "int2_ron_cs_ns = $&ron_cs_ns"
echo "int2_sample_tau_ns = $&sample_tau_ns"
echo "int2_half_unit_ff = $&half_ff"

* keep what the held analysis needs, since each analysis makes a new current plot
set sp = "$&sp"
set sn = "$&sn"
set yd = "$&yd"
set settled_sum_err = "$&settled_sum_err"
let sum_mid = (sp + sn)/2
save all

* hold phase 2: switches at its DC gate levels, nodes at their settled values
alter rh_sp = 1
alter rh_sn = 1
alter rh_cm = 1
alter vclk_src dc = $&vhigh
alter vset_sum dc = $&sum_mid
alter vset_yd dc = $&yd
alter vset_cm dc = $&cm
alter vset_ycm dc = $&yc
op
let cm_err_mv = 1000*abs((v(y2p) + v(y2n))/2 - v(vcm))
let y2_err_mv = 1000*abs(v(y2p) - v(y2n) - $yd)
let sum_err_mv = max($settled_sum_err, 1000*max(abs(v(xint2.sump) - $sp), abs(v(xint2.sumn) - $sn)))
echo "held in phase 2: output common mode $&cm_err_mv mV from vcm, y2 $&y2_err_mv mV and summing nodes $&sum_err_mv mV off"
set cm_err_mv = "$&cm_err_mv"
set sum_err_mv = "$&sum_err_mv"
if cm_err_mv > 10 or sum_err_mv > 10 or y2_err_mv > 10
  echo "error: held phase 2 point more than 10 mV off"
  quit 1
end

* differential Tian probe, voltage then current, as in int2_loop
alter vtp acmag = 1
alter vtn acmag = 1
alter vtn acphase = 180
ac dec 20 10k 20g
set tv_plot = $curplot
let tv = -v(oa_p)/v(y2p)
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
alter itn acphase = 180
ac dec 20 10k 20g
let ir = -i(vtp)
let ti = (1 - ir)/ir
let tv = {$tv_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
let ugf = -1
if t_db[0] > 0 and vecmin(t_db) < 0 and abs(t_ph[0]) < 45
  meas ac ugf when t_db=0 fall=1
end
if ugf < 0
  echo "error: no unity-gain crossing of the phase 2 loop, or not negative feedback at 10 kHz"
  quit 1
end

let ugf_mhz = ugf/1e6
echo "ota2_ugf_mhz = $&ugf_mhz"
echo "int2_cm_err_mv = $cm_err_mv"
echo "int2_sum_err_mv = $sum_err_mv"
rusage all
.endc

.end
