Gazrel model_int1: OTA1's slew rate and loop unity gain, and the switch time constants of integrator 1

.param tper = 15.625n
.param nstep = 5
.param ncyc = 17
.csparam tper = {tper}
.csparam nstep = {nstep}
.csparam tstop = {(ncyc+0.5)*tper+2n}
.csparam vhigh = {vdd}

* Run at int1_loop's tolerances. At reltol 1e-3 the settled output common mode sits about 0.8 mV
* higher at ff_cold, where it lies within half a millivolt of the 10 mV check.
.option num_threads=1 reltol=1e-4 chgtol=1e-14

* test sequence, one DAC code k and input u per cycle
* Codes change in the middle of phase 1 and inputs in the middle of the phase 2 before, as in
* int1_step. At ss_cold the steps leave the output common mode about 35 mV low, and its error
* shrinks by about a quarter each cycle, while at ff_cold it rises towards 10 mV above vcm. After
* 6 cycles of rest the held phase 1 point at ss_cold was still 10.4 mV low, so the rest is 10
* cycles. The run stops after phase 1 of cycle 17, whose settled values go to the noise run.
*   cycles 0 to 4     k = 4, u = +50 mV     reset for 2, rest at y1 = 0
*   cycle 5           k = 0, u = +0.3 V     u - v = +0.65 V, y1 up by 0.325 V
*   cycle 6           k = 7, u = -0.3 V     u - v = -0.65 V, y1 back to 0
*   cycles 7 to 16    k = 4, u = +50 mV     rest, settled values of phase 2 from cycle 16
vsel03 sel03_s 0 pwl(0 {vdd} {(nstep+0.25)*tper} {vdd} {(nstep+0.25)*tper+100p} 0 {(nstep+1.25)*tper} 0 {(nstep+1.25)*tper+100p} {vdd})
vsel46 sel46_s 0 pwl(0 0 {(nstep+1.25)*tper} 0 {(nstep+1.25)*tper+100p} {vdd} {(nstep+2.25)*tper} {vdd} {(nstep+2.25)*tper+100p} 0)
rsel0 sel03_s sel0 1k
rsel1 sel03_s sel1 1k
rsel2 sel03_s sel2 1k
rsel3 sel03_s sel3 1k
rsel4 sel46_s sel4 1k
rsel5 sel46_s sel5 1k
rsel6 sel46_s sel6 1k
vinp_src inp_s 0 pwl(0 {vcm+0.025} {(nstep-0.45)*tper} {vcm+0.025} {(nstep-0.45)*tper+100p} {vcm+0.15} {(nstep+0.55)*tper} {vcm+0.15} {(nstep+0.55)*tper+100p} {vcm-0.15} {(nstep+1.55)*tper} {vcm-0.15} {(nstep+1.55)*tper+100p} {vcm+0.025})
vinn_src inn_s 0 pwl(0 {vcm-0.025} {(nstep-0.45)*tper} {vcm-0.025} {(nstep-0.45)*tper+100p} {vcm-0.15} {(nstep+0.55)*tper} {vcm-0.15} {(nstep+0.55)*tper+100p} {vcm+0.15} {(nstep+1.55)*tper} {vcm+0.15} {(nstep+1.55)*tper+100p} {vcm-0.025})

* supply, references, clock, DAC drivers, integrator 1 and integrator 2 in reset
.include benches/int1_fixture.inc

* Tian probes, a series source and a shunt current on the load side
vtp oa_p y1p dc 0 ac 0
itp 0 y1p dc 0 ac 0
vtn oa_n y1n dc 0 ac 0
itn 0 y1n dc 0 ac 0
vtc cm_fb cm_ota dc 0

* start-up path of OTA1's CMFB line, as in int1_loop
vst st 0 dc 1
bst_cm cm_ota xi.vbcm i = {(v(cm_ota) - v(xi.vbcm))*v(st)*1u*exp(-time/1p)}

* holds of the capacitor-only nodes, with the DC servos of int1_loop
vh_sp hsp_r 0 dc 0.3
esp hsp_s hsp_r y1p y1n 0.5
rh_sp hsp_s hsp_l 1e12
lh_sp hsp_l xi.sump 1n
vh_sn hsn_r 0 dc 0.3
esn hsn_s hsn_r y1p y1n -0.5
rh_sn hsn_s hsn_l 1e12
lh_sn hsn_l xi.sumn 1n
vh_cm hcm_r 0 dc 0.5
ecm_p hcm_m hcm_r y1p 0 5
ecm_n hcm_s hcm_m y1n 0 5
rh_cm hcm_s hcm_l 1e12
lh_cm hcm_l cm_ota 1n

* one sampling unit on a 1 V/us ramp, for the corner's capacitance
vunit unit_t 0 pwl(0 0.2 1u 1.2)
xunit unit_t 0 cap_cmim w=7.02u l=7.02u

.control
set num_threads=1
let vhalf = vhigh/2
save v(y1p) v(y1n) v(xi.sump) v(xi.sumn) v(cm_ota) v(vcmi) v(vcm) v(p1e) v(p2e) i(vunit)
save v(xi.ginp) v(xi.ginn)
save @n.xi.xtc_p.nsg13_lv_nmos[gds] @n.xi.xinp0.nsg13_lv_nmos[gds]
save @n.xi.xts_p.nsg13_lv_nmos[gds] @n.xi.xrpp0.nsg13_lv_pmos[gds] @n.xi.xrnp6.nsg13_lv_nmos[gds]
save @n.xi.xtc_n.nsg13_lv_nmos[gds] @n.xi.xinn0.nsg13_lv_nmos[gds]
save @n.xi.xts_n.nsg13_lv_nmos[gds] @n.xi.xrpn6.nsg13_lv_pmos[gds] @n.xi.xrnn0.nsg13_lv_nmos[gds]

* run the sequence
tran 100p $&tstop 0 250p
let y1d = v(y1p) - v(y1n)
let y1c = (v(y1p) + v(y1n))/2
let rate = deriv(y1d)
rusage time

* unit capacitance from the ramp current
let cunit = -99
let tunit = tstop - 1n
meas tran cunit find i(vunit) at=$&tunit
let cunit = -cunit/1e6
if cunit < 10f or cunit > 200f
  echo "error: unit capacitance $&cunit F out of sense"
  quit 1
end

* slew rate, the steepest slope of each large step after the output turns
* The charge that the bottom plates move first kicks the output against the step through Ci
* (by about 0.28 V in integrator 1 at tt), so the slope is taken from the turn of that kick on.
let nstep1 = nstep + 1
let slew_rise = -1
let slew_fall = -1
foreach cyc $&nstep $&nstep1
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
  meas tran ya find y1d at=$&tf_a
  meas tran yb find y1d at=$&tf_b
  if tf_a < 0 or tf_b < 0 or tr < 0 or ya < -9 or yb < -9
    echo "error: step of cycle $cyc not found"
    quit 1
  end
  let tlimit = tr + 1n
  let tturn = -1
  if yb > ya
    meas tran tturn min_at y1d from=$&tr to=$&tlimit
  else
    meas tran tturn max_at y1d from=$&tr to=$&tlimit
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
  echo "step of cycle $cyc: y1 from $&ya to $&yb V, turns at $&tturn s, $&slew V/us"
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
meas tran g_tc_p find @n.xi.xtc_p.nsg13_lv_nmos[gds] at=$&ts1
meas tran g_in_p find @n.xi.xinp0.nsg13_lv_nmos[gds] at=$&ts1
meas tran g_tc_n find @n.xi.xtc_n.nsg13_lv_nmos[gds] at=$&ts1
meas tran g_in_n find @n.xi.xinn0.nsg13_lv_nmos[gds] at=$&ts1
meas tran g_ts_p find @n.xi.xts_p.nsg13_lv_nmos[gds] at=$&ts2
meas tran g_rp_p find @n.xi.xrpp0.nsg13_lv_pmos[gds] at=$&ts2
meas tran g_rn_p find @n.xi.xrnp6.nsg13_lv_nmos[gds] at=$&ts2
meas tran g_ts_n find @n.xi.xts_n.nsg13_lv_nmos[gds] at=$&ts2
meas tran g_rp_n find @n.xi.xrpn6.nsg13_lv_pmos[gds] at=$&ts2
meas tran g_rn_n find @n.xi.xrnn0.nsg13_lv_nmos[gds] at=$&ts2
if g_tc_p <= 0 or g_in_p <= 0 or g_tc_n <= 0 or g_in_n <= 0 or g_ts_p <= 0 or g_rp_p <= 0 or g_rn_p <= 0 or g_ts_n <= 0 or g_rp_n <= 0 or g_rn_n <= 0
  echo "error: a switch conductance was not found"
  quit 1
end

* Each unit has its own bottom-plate switch, and the seven units share the top-plate switch.
* The worse side and the worse reference switch are taken.
let csamp = 7*cunit
let tau_s_p = csamp/g_tc_p + cunit/g_in_p
let tau_s_n = csamp/g_tc_n + cunit/g_in_n
let tau_i_p = csamp/g_ts_p + cunit/min(g_rp_p, g_rn_p)
let tau_i_n = csamp/g_ts_n + cunit/min(g_rp_n, g_rn_n)
let sample_tau_ns = 1e9*max(tau_s_p, tau_s_n)
let ron_cs_ns = 1e9*max(tau_i_p, tau_i_n)
let ron_top_ohm = 1/min(g_ts_p, g_ts_n)
let ron_in_ohm = 1/min(g_in_p, g_in_n)
echo "unit capacitance $&cunit F, phase 2 top-plate switch $&ron_top_ohm ohm, boosted input switch $&ron_in_ohm ohm"

* settled values 200 ps before the last p1e falls, for the noise run
let s1_sp = -99
let s1_sn = -99
let s1_cm = -99
let s1_gp = -99
let s1_gn = -99
let s1_yp = -99
let s1_yn = -99
meas tran s1_sp find v(xi.sump) at=$&ts1
meas tran s1_sn find v(xi.sumn) at=$&ts1
meas tran s1_cm find v(cm_ota) at=$&ts1
meas tran s1_gp find v(xi.ginp) at=$&ts1
meas tran s1_gn find v(xi.ginn) at=$&ts1
meas tran s1_yp find v(y1p) at=$&ts1
meas tran s1_yn find v(y1n) at=$&ts1
if s1_sp < -9 or s1_sn < -9 or s1_cm < -9 or s1_gp < -9 or s1_gn < -9 or s1_yp < -9 or s1_yn < -9
  echo "error: a settled value of phase 1 was not found"
  quit 1
end

* settled values 200 ps before the last p2e falls
let sp = -99
let sn = -99
let cm = -99
let yd = -99
let yc = -99
let vi = -99
let vc = -99
meas tran sp find v(xi.sump) at=$&ts2
meas tran sn find v(xi.sumn) at=$&ts2
meas tran cm find v(cm_ota) at=$&ts2
meas tran yd find y1d at=$&ts2
meas tran yc find y1c at=$&ts2
meas tran vi find v(vcmi) at=$&ts2
if sp < -9 or sn < -9 or cm < -9 or yd < -9 or yc < -9 or vi < -9
  echo "error: a settled value of phase 2 was not found"
  quit 1
end
let settled_sum_err = 1000*max(abs(sp - vi), abs(sn - vi))
echo "settled in phase 2: summing nodes $&sp and $&sn V against vcmi $&vi V, CMFB line $&cm V, y1 $&yd V about $&yc V"

* figures of the transient
if slew_rise < 0 or slew_fall < 0
  echo "error: the steps did not rise and fall"
  quit 1
end
let slew_v_per_us = min(slew_rise, slew_fall)
let unit_ff = 1e15*cunit
echo "ota1_slew_rise_v_per_us = $&slew_rise"
echo "ota1_slew_fall_v_per_us = $&slew_fall"
echo "ota1_slew_v_per_us = $&slew_v_per_us"
echo "int1_ron_cs_ns = $&ron_cs_ns"
echo "int1_sample_tau_ns = $&sample_tau_ns"
echo "int1_unit_ff = $&unit_ff"
echo "settled2_sump = $&sp"
echo "settled2_sumn = $&sn"
echo "settled2_cmfb = $&cm"
echo "settled2_y1d = $&yd"
echo "settled2_y1c = $&yc"
echo "settled1_sump = $&s1_sp"
echo "settled1_sumn = $&s1_sn"
echo "settled1_cmfb = $&s1_cm"
echo "settled1_ginp = $&s1_gp"
echo "settled1_ginn = $&s1_gn"
echo "settled1_y1p = $&s1_yp"
echo "settled1_y1n = $&s1_yn"

* keep what the held analyses need, since each analysis makes a new current plot
set sp = "$&sp"
set sn = "$&sn"
set cm = "$&cm"
set yd = "$&yd"
set yc = "$&yc"
set settled_sum_err = "$&settled_sum_err"
save all

* hold phase 2: switches at its DC gate levels, nodes at their settled values
alter vst dc = 0
alter rh_sp = 1
alter rh_sn = 1
alter rh_cm = 1
alter lh_sp = 1e9
alter lh_sn = 1e9
alter lh_cm = 1e9
alter vrst_src dc = $&vhigh
alter vclk_src dc = $&vhigh
let hold_sp = $sp - 0.5*$yd
let hold_sn = $sn + 0.5*$yd
let hold_cm = $cm - 10*$yc
alter vh_sp dc = $&hold_sp
alter vh_sn dc = $&hold_sn
alter vh_cm dc = $&hold_cm
op
let cm_err_mv = 1000*abs((v(y1p) + v(y1n))/2 - v(vcm))
let y1_err_mv = 1000*abs(v(y1p) - v(y1n) - $yd)
let sum_err_mv = max($settled_sum_err, 1000*max(abs(v(xi.sump) - $sp), abs(v(xi.sumn) - $sn)))
let held_cm = v(cm_ota)
echo "held in phase 2: output common mode $&cm_err_mv mV from vcm, y1 $&y1_err_mv mV and summing nodes $&sum_err_mv mV off"
set cm_err_mv = "$&cm_err_mv"
set sum_err_mv = "$&sum_err_mv"
if cm_err_mv > 10 or sum_err_mv > 10 or y1_err_mv > 10
  echo "error: held phase 2 point more than 10 mV off"
  quit 1
end

* differential Tian probe, voltage then current
alter vtp acmag = 1
alter vtn acmag = 1
alter vtn acphase = 180
ac dec 20 10k 10g
let tv = -(v(oa_p) - v(oa_n))/(v(y1p) - v(y1n))
set tv_plot = $curplot
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
alter itn acphase = 180
ac dec 20 10k 10g
let ir = (i(vtp) - i(vtn))/2
let ti = -ir/(1 + ir)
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
rusage time

let ugf_mhz = ugf/1e6
echo "ota1_ugf_mhz = $&ugf_mhz"
echo "int1_cm_err_mv = $cm_err_mv"
echo "int1_sum_err_mv = $sum_err_mv"
rusage all
.endc

.end
