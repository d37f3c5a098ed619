Gazrel int1_loop: integrator 1 settled, then its loop gains by Tian's method

.param tper = 15.625n
.param ncyc = 24
.csparam tper = {tper}
.csparam tstop = {ncyc*tper}
.csparam vhigh = {vdd}

* Keep the solver settings that were checked against reltol 1e-5, whatever the configuration sets.
* At reltol 1e-3 the settled output common mode moves by 5 mV at tt, half of the 10 mV check.
* The sparse solver stopped finding the first operating point and the held phase 1 point at
* ss_cold after the clock generator change, while KLU finds every point at the four corners.
.option num_threads=1 reltol=1e-4 chgtol=1e-14 klu

* input at +50 mV differential
vinp_src inp_s 0 {vcm+0.025}
vinn_src inn_s 0 {vcm-0.025}

* DAC at k = 4 (v = +50 mV), which balances the input
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3 0 {vdd}
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0

* supply, references, clock, DAC drivers, integrator 1 and integrator 2 in reset
.include benches/int1_fixture.inc

* Tian probes, a series source and a shunt current on the load side
vtp oa_p y1p dc 0 ac 0
itp 0 y1p dc 0 ac 0
vtn oa_n y1n dc 0 ac 0
itn 0 y1n dc 0 ac 0
vtc cm_fb cm_ota dc 0 ac 0
itc 0 cm_ota dc 0 ac 0

* start-up path of OTA1's CMFB line
* The line touches only capacitors and gates, so the operating point ties it to OTA1's replica
* gate through 1 Mohm. The conductance decays within 1 ps of the transient (1 aF in all) and is
* switched off by vst for the held analyses.
vst st 0 dc 1
bst_cm cm_ota xi.vbcm i = {(v(cm_ota) - v(xi.vbcm))*v(st)*1u*exp(-time/1p)}

* holds of the capacitor-only nodes
* A fixed hold leaves the held loops open at DC, where OTA1's gain turns a fraction of a millivolt
* in the held value into a railed output. Each hold therefore carries a DC servo that puts y1 back
* at its settled value, and the 1 GH inductor keeps the servo out of every AC run.
* The holds sit behind 1 Tohm and 1 nH in the transient. They become 1 ohm and 1 GH for the held
* analyses, because a 1 GH branch stalls the first time step at some corners.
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

.control
set num_threads=1
let vhalf = vhigh/2
save v(y1p) v(y1n) v(xi.sump) v(xi.sumn) v(cm_ota) v(vcmi) v(p1e) v(p2e)

* settle with the clock running
tran 100p $&tstop 0 250p
let y1d = v(y1p) - v(y1n)
let y1c = (v(y1p) + v(y1n))/2
save all

* settled values 200 ps before the last p2e and p1e fall
let tf2 = -1
let tf1 = -1
meas tran tf2 when v(p2e)=$&vhalf fall=last
meas tran tf1 when v(p1e)=$&vhalf fall=last
if tf2 < 0 or tf1 < 0
  echo "error: the last phases were not found"
  quit 1
end
foreach ph 2 1
  let ts = tf$ph - 200p
  let sp = -99
  let sn = -99
  let cm = -99
  let yd = -99
  let yc = -99
  let vi = -99
  meas tran sp find v(xi.sump) at=$&ts
  meas tran sn find v(xi.sumn) at=$&ts
  meas tran cm find v(cm_ota) at=$&ts
  meas tran yd find y1d at=$&ts
  meas tran yc find y1c at=$&ts
  meas tran vi find v(vcmi) at=$&ts
  if sp < -9 or sn < -9 or cm < -9 or yd < -9 or yc < -9 or vi < -9
    echo "error: a settled value of phase $ph was not found"
    quit 1
  end
  set sp$ph = "$&sp"
  set sn$ph = "$&sn"
  set cm$ph = "$&cm"
  set yd$ph = "$&yd"
  set yc$ph = "$&yc"
  set vi$ph = "$&vi"
  let sum_err = 1000*max(abs(sp - vi), abs(sn - vi))
  set sum_err$ph = "$&sum_err"
  echo "settled in phase $ph: summing nodes $&sp and $&sn V against vcmi $&vi V, CMFB line $&cm V, y1 $&yd V about $&yc V"
end

* swap the start-up path for the holds, release reset
alter vst dc = 0
alter rh_sp = 1
alter rh_sn = 1
alter rh_cm = 1
alter lh_sp = 1e9
alter lh_sn = 1e9
alter lh_cm = 1e9
alter vrst_src dc = $&vhigh

foreach ph 2 1
  * switches at the DC gate levels of the phase, nodes at their settled values
  if $ph eq 2
    alter vclk_src dc = $&vhigh
    set sp = $sp2
    set sn = $sn2
    set cm = $cm2
    set yd = $yd2
    set yc = $yc2
    set vi = $vi2
  else
    alter vclk_src dc = 0
    set sp = $sp1
    set sn = $sn1
    set cm = $cm1
    set yd = $yd1
    set yc = $yc1
    set vi = $vi1
  end
  let hold_sp = $sp - 0.5*$yd
  let hold_sn = $sn + 0.5*$yd
  let hold_cm = $cm - 10*$yc
  alter vh_sp dc = $&hold_sp
  alter vh_sn dc = $&hold_sn
  alter vh_cm dc = $&hold_cm
  op
  let cm_err = 1000*abs((v(y1p) + v(y1n))/2 - v(vcm))
  let y1_err = 1000*abs(v(y1p) - v(y1n) - $yd)
  let shift = 1000*max(max(abs(v(xi.sump) - $sp), abs(v(xi.sumn) - $sn)), abs(v(cm_ota) - $cm))
  set cm_err$ph = "$&cm_err"
  set y1_err$ph = "$&y1_err"
  set shift$ph = "$&shift"
  let sag = 1000*(v(vcmi) - $vi)
  set sag$ph = "$&sag"
  let held_yp = v(y1p)
  let held_yn = v(y1n)
  let held_sp = v(xi.sump)
  let held_sn = v(xi.sumn)
  let held_cm = v(cm_ota)
  echo "held in phase $ph: y1 $&held_yp and $&held_yn V, summing nodes $&held_sp and $&held_sn V, CMFB line $&held_cm V"

  * differential probe, voltage then current
  alter vtp acmag = 1
  alter vtn acmag = 1
  alter vtn acphase = 180
  ac dec 20 10k 10g
  let tv = -(v(oa_p) - v(oa_n))/(v(y1p) - v(y1n))
  let ota = (v(oa_p) - v(oa_n))/(v(xi.sump) - v(xi.sumn))
  set tv_plot = $curplot
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter itp acmag = 1
  alter itn acmag = 1
  alter itn acphase = 180
  ac dec 20 10k 10g
  alter itp acmag = 0
  alter itn acmag = 0
  let ir = (i(vtp) - i(vtn))/2
  let ti = -ir/(1 + ir)
  let tv = {$tv_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_db = db(t)
  let t_ph = 180/pi*cph(t)

  * record the loop gain for the datasheet
  set wr_vecnames
  set wr_singlescale
  if $ph eq 2
    wrdata loop_phase2.dat t_db t_ph
  else
    wrdata loop_phase1.dat t_db t_ph
  end
  let ugf = -1
  let ph_u = -999
  if t_db[0] > 0 and vecmin(t_db) < 0
    meas ac ugf when t_db=0 fall=1
    meas ac ph_u find t_ph at=$&ugf
  end
  let t0_db = t_db[0]
  let t0_ph = t_ph[0]
  let gain = db({$tv_plot}.ota[0])
  let pm = 180 + ph_u
  if ugf < 0 or ph_u < -900 or abs(t0_ph) > 45
    echo "no differential crossing in phase $ph, or the loop is not negative feedback at 10 kHz"
    let pm = -999
  end
  set pm$ph = "$&pm"
  set ugf$ph = "$&ugf"
  set t0$ph = "$&t0_db"
  set gain$ph = "$&gain"

  * common-mode probe, voltage then current
  alter vtc acmag = 1
  ac dec 20 10k 10g
  let tv = -v(cm_fb)/v(cm_ota)
  set tv_plot = $curplot
  alter vtc acmag = 0
  alter itc acmag = 1
  ac dec 20 10k 10g
  alter itc acmag = 0
  let ir = i(vtc)
  let ti = -ir/(1 + ir)
  let tv = {$tv_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_db = db(t)
  let t_ph = 180/pi*cph(t)
  let ugf = -1
  let ph_u = -999
  if t_db[0] > 0 and vecmin(t_db) < 0
    meas ac ugf when t_db=0 fall=1
    meas ac ph_u find t_ph at=$&ugf
  end
  let t0_db = t_db[0]
  let t0_ph = t_ph[0]
  let pm = 180 + ph_u
  if ugf < 0 or ph_u < -900 or abs(t0_ph) > 45
    echo "no common-mode crossing in phase $ph, or the loop is not negative feedback at 10 kHz"
    let pm = -999
  end
  set cm_pm$ph = "$&pm"
  set cm_ugf$ph = "$&ugf"
  set cm_t0$ph = "$&t0_db"
end

* figures, with every margin voided when a held point is off
let cm_err_mv = max($cm_err2, $cm_err1)
let sum_err_mv = max($sum_err2, $sum_err1)
let y1_err_mv = max($y1_err2, $y1_err1)
let hold_shift_mv = max($shift2, $shift1)
let vcmi_sag_mv = max($sag2, $sag1)
let pm_deg = $pm2
let hold_pm_deg = $pm1
let cm_pm_deg = $cm_pm2
let cm_hold_pm_deg = $cm_pm1
if cm_err_mv > 10 or sum_err_mv > 10 or y1_err_mv > 10 or hold_shift_mv > 10
  echo "held point more than 10 mV off, margins voided (were $&pm_deg, $&hold_pm_deg, $&cm_pm_deg and $&cm_hold_pm_deg deg)"
  let pm_deg = -999
  let hold_pm_deg = -999
  let cm_pm_deg = -999
  let cm_hold_pm_deg = -999
end
let ugf_mhz = $ugf2/1e6
let hold_ugf_mhz = $ugf1/1e6
let cm_ugf_mhz = $cm_ugf2/1e6
let cm_hold_ugf_mhz = $cm_ugf1/1e6
echo "loop gain at 10 kHz: $t02 dB in phase 2, $t01 dB in phase 1, common mode $cm_t02 and $cm_t01 dB"
echo "pm_deg = $&pm_deg"
echo "hold_pm_deg = $&hold_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_hold_pm_deg = $&cm_hold_pm_deg"
echo "gain_db = $gain2"
echo "hold_gain_db = $gain1"
echo "ugf_mhz = $&ugf_mhz"
echo "hold_ugf_mhz = $&hold_ugf_mhz"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_hold_ugf_mhz = $&cm_hold_ugf_mhz"
echo "cm_err_mv = $&cm_err_mv"
echo "sum_err_mv = $&sum_err_mv"
echo "y1_err_mv = $&y1_err_mv"
echo "hold_shift_mv = $&hold_shift_mv"
echo "vcmi_sag_mv = $&vcmi_sag_mv"
.endc

.end
