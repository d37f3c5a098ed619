Gazrel int2_loop: integrator 2 settled, then its loop gains by Tian's method

.param tper = 15.625n
.param ncyc = 24
.csparam tper = {tper}
.csparam ncyc = {ncyc}
.csparam tstop = {(ncyc+2)*tper+0.5n}
.csparam vhigh = {vdd}
.option num_threads=1

* supplies, with integrator 2 on its own source
vdd_src vdd 0 {vdd}
vdd_int2 vdd_i2 0 {vdd}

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

* bias block, with the OTA1 line terminated
ibias_src vdd ibias {ibias}
xbias ibias ib1 ib2 vcmi bias_cmp vdd 0 bias
rib1 vdd ib1 10k

* clock through 50 ohm with 100 ps edges, reset released at the start of the third phase 1
* The DC values hold phase 2 and no reset for the AC runs.
vclk_src clk_s 0 dc {vdd} pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
rclk clk_s clk 50
vrst_src rst_s 0 dc {vdd} pwl(0 0 {2*tper+1n} 0 {2*tper+1.1n} {vdd})
rrst rst_s rstb 50
xclock clk rstb p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp vdd 0 clkgen

* DAC selection k = 4 (sel0 to sel3), which balances y1 = +50 mV
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3 0 {vdd}
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 p2 p2b selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 vdd 0 dacdrv

* int1 output, 250 ohm a side, +50 mV differential, then a 200 mV step into phase 2 of cycle ncyc
vy1p_src y1p_s 0 pwl(0 {vcm+0.025} {(ncyc+0.5)*tper+1n} {vcm+0.025} {(ncyc+0.5)*tper+1.2n} {vcm+0.125})
vy1n_src y1n_s 0 pwl(0 {vcm-0.025} {(ncyc+0.5)*tper+1n} {vcm-0.025} {(ncyc+0.5)*tper+1.2n} {vcm-0.125})
ry1p y1p_s y1p 250
ry1n y1n_s y1n 250

* device under test, with the OTA outputs and the CMFB line brought out
* int2_core is not a sign-off cell, so its file is included here.
.include $ROOT/spice/int2.sp
xint2 y1p y1n vrefp vrefn vcm vcmi ib2 y2p y2n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rstb oa_p oa_n cm_fb cm_ota vdd_i2 0 int2_core

* Tian probes, a series source and a shunt current on the driving side
vtp y2p oa_p dc 0 ac 0
itp 0 oa_p dc 0 ac 0
vtn y2n oa_n dc 0 ac 0
itn 0 oa_n dc 0 ac 0
vtc cm_ota cm_fb dc 0 ac 0
itc 0 cm_fb dc 0 ac 0

* hold of the capacitor-only nodes
* Each inductor ties its node to a DC servo that reproduces the settled y2, because the
* output moves by the OTA gain times any error in a fixed hold value. The series resistors
* stay at 1 Tohm in the transient, so the inductors carry no current from the first
* operating point, and are set to 1 ohm for the AC runs. The settled values enter as the
* DC levels of the vset sources.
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

.save v(y2p) v(y2n) v(oa_p) v(oa_n) v(y1p) v(y1n) v(xint2.sump) v(xint2.sumn) v(cm_ota) v(cm_fb) v(vcmi) v(vcm) v(p1) v(p2) i(vdd_int2) i(vtp) i(vtc)

.control
set num_threads=1
set failures = 0

* settle with the clock running, then the step
tran 50p $&tstop
let t2 = ncyc*tper
let t1 = (ncyc+0.5)*tper

* settled values at the end of each phase
let y2d = v(y2p)-v(y2n)
let y2c = (v(y2p)+v(y2n))/2
let sumc = (v(xint2.sump)+v(xint2.sumn))/2
let cmerr = abs(y2c - v(vcm))
let hsp2 = -99
meas tran hsp2 find v(xint2.sump) at=$&t2
if hsp2 < -9
  echo "error: settled hsp2 not found"
  set failures = 1
end
set hsp2 = $&hsp2
let hsn2 = -99
meas tran hsn2 find v(xint2.sumn) at=$&t2
if hsn2 < -9
  echo "error: settled hsn2 not found"
  set failures = 1
end
set hsn2 = $&hsn2
let hsc2 = -99
meas tran hsc2 find sumc at=$&t2
if hsc2 < -9
  echo "error: settled hsc2 not found"
  set failures = 1
end
set hsc2 = $&hsc2
let hcm2 = -99
meas tran hcm2 find v(cm_ota) at=$&t2
if hcm2 < -9
  echo "error: settled hcm2 not found"
  set failures = 1
end
set hcm2 = $&hcm2
let hyd2 = -99
meas tran hyd2 find y2d at=$&t2
if hyd2 < -9
  echo "error: settled hyd2 not found"
  set failures = 1
end
set hyd2 = $&hyd2
let hyc2 = -99
meas tran hyc2 find y2c at=$&t2
if hyc2 < -9
  echo "error: settled hyc2 not found"
  set failures = 1
end
set hyc2 = $&hyc2
let hce2 = -99
meas tran hce2 find cmerr at=$&t2
if hce2 < -9
  echo "error: settled hce2 not found"
  set failures = 1
end
set hce2 = $&hce2
let hsp1 = -99
meas tran hsp1 find v(xint2.sump) at=$&t1
if hsp1 < -9
  echo "error: settled hsp1 not found"
  set failures = 1
end
set hsp1 = $&hsp1
let hsn1 = -99
meas tran hsn1 find v(xint2.sumn) at=$&t1
if hsn1 < -9
  echo "error: settled hsn1 not found"
  set failures = 1
end
set hsn1 = $&hsn1
let hsc1 = -99
meas tran hsc1 find sumc at=$&t1
if hsc1 < -9
  echo "error: settled hsc1 not found"
  set failures = 1
end
set hsc1 = $&hsc1
let hcm1 = -99
meas tran hcm1 find v(cm_ota) at=$&t1
if hcm1 < -9
  echo "error: settled hcm1 not found"
  set failures = 1
end
set hcm1 = $&hcm1
let hyd1 = -99
meas tran hyd1 find y2d at=$&t1
if hyd1 < -9
  echo "error: settled hyd1 not found"
  set failures = 1
end
set hyd1 = $&hyd1
let hyc1 = -99
meas tran hyc1 find y2c at=$&t1
if hyc1 < -9
  echo "error: settled hyc1 not found"
  set failures = 1
end
set hyc1 = $&hyc1
let hce1 = -99
meas tran hce1 find cmerr at=$&t1
if hce1 < -9
  echo "error: settled hce1 not found"
  set failures = 1
end
set hce1 = $&hce1

* supply current of integrator 2 over one settled cycle
let idd_int2 = 1
let t0 = t1 - tper
meas tran idd_int2 avg i(vdd_int2) from=$&t0 to=$&t1
let idd_ua = -1e6*idd_int2
set idd_ua = $&idd_ua

* settling of one step, y1 - v = 200 mV, against the ideal c2 = 2
let tstep_a = (ncyc+1)*tper
let tstep_b = (ncyc+2)*tper
let tstep_y1 = tstep_b - 5n
let ya = -99
let yb = -99
let y1a = -99
meas tran ya find y2d at=$&tstep_a
meas tran yb find y2d at=$&tstep_b
let y1d = v(y1p)-v(y1n)
meas tran y1a find y1d at=$&tstep_y1
if ya < -9 or yb < -9 or y1a < -9
  echo "error: the step was not measured"
  set failures = 1
end
let step_ideal = 2*(y1a - 0.05)
let settle_err_pct = 100*abs(yb - ya - step_ideal)/step_ideal
set settle_err_pct = $&settle_err_pct
echo "step: y2 from $&ya to $&yb V, ideal change $&step_ideal V"

* loop gains in phase 2, then in phase 1
alter rh_sp 1
alter rh_sn 1
alter rh_cm 1

* phase 2: switches at DC gate levels, nodes at their phase 2 values
alter vclk_src dc = $&vhigh
alter vset_sum dc = $hsc2
alter vset_yd dc = $hyd2
alter vset_cm dc = $hcm2
alter vset_ycm dc = $hyc2
op
let cm_err = 1000*max(abs((v(y2p)+v(y2n))/2 - v(vcm)), $hce2)
let sum_err = 1000*max(abs((v(xint2.sump)+v(xint2.sumn))/2 - v(vcmi)), max(abs(v(xint2.sump) - $hsp2), abs(v(xint2.sumn) - $hsn2)))
let y2_err = 1000*abs(v(y2p)-v(y2n) - $hyd2)
set cm_err2 = $&cm_err
set sum_err2 = $&sum_err
set y2_err2 = $&y2_err
echo "phase 2 operating point: p1 = $&v(p1) V, p2 = $&v(p2) V, y2 = $&v(y2p) $&v(y2n) V, summing nodes $&v(xint2.sump) $&v(xint2.sumn) V, vcmi $&v(vcmi) V"

* differential probe, voltage then current
alter vtp ac = 1
alter vtn ac = -1
ac dec 20 10k 20G
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 1
alter itn ac = -1
ac dec 20 10k 20G
alter itp ac = 0
alter itn ac = 0
let tv = -ac1.v(oa_p)/ac1.v(y2p)
let ir = -i(vtp)
let ti = (1 - ir)/ir
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let gain = db((ac1.v(oa_p)-ac1.v(oa_n))/(ac1.v(xint2.sump)-ac1.v(xint2.sumn)))
let ugf = -1
let pdm = -999
meas ac ugf when tdm_db=0 fall=1
meas ac pdm find tdm_ph at=$&ugf
let gdc = gain[0]
let tdc = tdm_db[0]
if ugf < 0 or pdm < -900
  echo "error: phase 2 differential crossing not found"
  set failures = 1
end
set ugf2 = $&ugf
set pdm2 = $&pdm
set gdc2 = $&gdc
set tdc2 = $&tdc

* common-mode probe, voltage then current
alter vtc ac = 1
ac dec 20 10k 20G
alter vtc ac = 0
alter itc ac = 1
ac dec 20 10k 20G
alter itc ac = 0
let tv = -ac3.v(cm_fb)/ac3.v(cm_ota)
let ir = -i(vtc)
let ti = (1 - ir)/ir
let tcm = (tv*ti - 1)/(tv + ti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let ucm = -1
let pcm = -999
meas ac ucm when tcm_db=0 fall=1
meas ac pcm find tcm_ph at=$&ucm
let tcdc = tcm_db[0]
if ucm < 0 or pcm < -900
  echo "error: phase 2 common-mode crossing not found"
  set failures = 1
end
set ucm2 = $&ucm
set pcm2 = $&pcm
set tcdc2 = $&tcdc

* phase 1: switches at DC gate levels, nodes at their phase 1 values
alter vclk_src dc = 0
alter vset_sum dc = $hsc1
alter vset_yd dc = $hyd1
alter vset_cm dc = $hcm1
alter vset_ycm dc = $hyc1
op
let cm_err = 1000*max(abs((v(y2p)+v(y2n))/2 - v(vcm)), $hce1)
let sum_err = 1000*max(abs((v(xint2.sump)+v(xint2.sumn))/2 - v(vcmi)), max(abs(v(xint2.sump) - $hsp1), abs(v(xint2.sumn) - $hsn1)))
let y2_err = 1000*abs(v(y2p)-v(y2n) - $hyd1)
set cm_err1 = $&cm_err
set sum_err1 = $&sum_err
set y2_err1 = $&y2_err
echo "phase 1 operating point: p1 = $&v(p1) V, p2 = $&v(p2) V, y2 = $&v(y2p) $&v(y2n) V, summing nodes $&v(xint2.sump) $&v(xint2.sumn) V, vcmi $&v(vcmi) V"

* differential probe, voltage then current
alter vtp ac = 1
alter vtn ac = -1
ac dec 20 10k 20G
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 1
alter itn ac = -1
ac dec 20 10k 20G
alter itp ac = 0
alter itn ac = 0
let tv = -ac5.v(oa_p)/ac5.v(y2p)
let ir = -i(vtp)
let ti = (1 - ir)/ir
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let gain = db((ac5.v(oa_p)-ac5.v(oa_n))/(ac5.v(xint2.sump)-ac5.v(xint2.sumn)))
let ugf = -1
let pdm = -999
meas ac ugf when tdm_db=0 fall=1
meas ac pdm find tdm_ph at=$&ugf
let gdc = gain[0]
let tdc = tdm_db[0]
if ugf < 0 or pdm < -900
  echo "error: phase 1 differential crossing not found"
  set failures = 1
end
set ugf1 = $&ugf
set pdm1 = $&pdm
set gdc1 = $&gdc
set tdc1 = $&tdc

* common-mode probe, voltage then current
alter vtc ac = 1
ac dec 20 10k 20G
alter vtc ac = 0
alter itc ac = 1
ac dec 20 10k 20G
alter itc ac = 0
let tv = -ac7.v(cm_fb)/ac7.v(cm_ota)
let ir = -i(vtc)
let ti = (1 - ir)/ir
let tcm = (tv*ti - 1)/(tv + ti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let ucm = -1
let pcm = -999
meas ac ucm when tcm_db=0 fall=1
meas ac pcm find tcm_ph at=$&ucm
let tcdc = tcm_db[0]
if ucm < 0 or pcm < -900
  echo "error: phase 1 common-mode crossing not found"
  set failures = 1
end
set ucm1 = $&ucm
set pcm1 = $&pcm
set tcdc1 = $&tcdc

* figures
let pm_deg = 180 + $pdm2
let hold_pm_deg = 180 + $pdm1
let cm_pm_deg = 180 + $pcm2
let cm_hold_pm_deg = 180 + $pcm1
let ugf_mhz = $ugf2/1e6
let hold_ugf_mhz = $ugf1/1e6
let cm_ugf_mhz = $ucm2/1e6
let cm_hold_ugf_mhz = $ucm1/1e6
let cm_err_mv = max($cm_err2, $cm_err1)
let sum_err_mv = max($sum_err2, $sum_err1)
let y2_err_mv = max($y2_err2, $y2_err1)
echo "loop gain at 10 kHz: $tdc2 dB in phase 2, $tdc1 dB in phase 1, common mode $tcdc2 and $tcdc1 dB"
if cm_err_mv > 10 or sum_err_mv > 10 or y2_err_mv > 10
  echo "error: the held operating point is more than 10 mV from where it should be"
  set failures = 1
end
echo "cm_err_mv = $&cm_err_mv"
echo "sum_err_mv = $&sum_err_mv"
echo "y2_err_mv = $&y2_err_mv"
echo "idd_ua = $idd_ua"
echo "settle_err_pct = $settle_err_pct"
if $failures > 0
  quit 1
end
echo "pm_deg = $&pm_deg"
echo "hold_pm_deg = $&hold_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_hold_pm_deg = $&cm_hold_pm_deg"
echo "gain_db = $gdc2"
echo "hold_gain_db = $gdc1"
echo "ugf_mhz = $&ugf_mhz"
echo "hold_ugf_mhz = $&hold_ugf_mhz"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_hold_ugf_mhz = $&cm_hold_ugf_mhz"
.endc
.end
