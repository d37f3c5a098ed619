Gazrel model_noise: noise sampled on integrator 1's sampling capacitors in each held phase

.param tper = 15.625n

* The settled values of the transient in model_int1 (s1_* and s2_*) come from the model bench.
.csparam vhigh = {vdd}
.csparam s2_sump = {s2_sump}
.csparam s2_sumn = {s2_sumn}
.csparam s2_cmfb = {s2_cmfb}
.csparam s2_y1d = {s2_y1d}
.csparam s2_y1c = {s2_y1c}
.csparam s1_sump = {s1_sump}
.csparam s1_sumn = {s1_sumn}
.csparam s1_cmfb = {s1_cmfb}
.csparam s1_ginp = {s1_ginp}
.csparam s1_ginn = {s1_ginn}
.csparam s1_y1p = {s1_y1p}
.csparam s1_y1n = {s1_y1n}

* KLU breaks .noise, so this deck runs on the sparse solver whatever the configuration sets.
.option num_threads=1 reltol=1e-4 chgtol=1e-14 sparse

* input at +50 mV and DAC at k = 4, the rest state of model_int1
vinp_src inp_s 0 dc {vcm+0.025} ac 1
vinn_src inn_s 0 {vcm-0.025}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3 0 {vdd}
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0

* supply, references, clock, DAC drivers, integrator 1 and integrator 2 in reset
.include benches/int1_fixture.inc

* OTA outputs and CMFB line joined as in the modulator
vjp oa_p y1p 0
vjn oa_n y1n 0
vjc cm_fb cm_ota 0

* holds of the capacitor-only nodes through 1 GH, with the DC servos of int1_loop
* The boosted gates float with the boost capacitors in phase 1 and are held there too.
vh_sp hsp_r 0 dc 0.3
esp hsp_s hsp_r y1p y1n 0.5
rh_sp hsp_s hsp_l 1
lh_sp hsp_l xi.sump 1G
vh_sn hsn_r 0 dc 0.3
esn hsn_s hsn_r y1p y1n -0.5
rh_sn hsn_s hsn_l 1
lh_sn hsn_l xi.sumn 1G
vh_cm hcm_r 0 dc 0.5
ecm_p hcm_m hcm_r y1p 0 5
ecm_n hcm_s hcm_m y1n 0 5
rh_cm hcm_s hcm_l 1
lh_cm hcm_l cm_ota 1G
vh_gp hgp_s 0 dc 0
rh_gp hgp_s hgp_l 1e12
lh_gp hgp_l xi.ginp 1G
vh_gn hgn_s 0 dc 0
rh_gn hgn_s hgn_l 1e12
lh_gn hgn_l xi.ginn 1G

* differential voltage across the sampling capacitors, the mean of the seven units a side
bsample sample 0 v = (v(xi.botp0) + v(xi.botp1) + v(xi.botp2) + v(xi.botp3) + v(xi.botp4) + v(xi.botp5) + v(xi.botp6))/7 - v(xi.topp) - (v(xi.botn0) + v(xi.botn1) + v(xi.botn2) + v(xi.botn3) + v(xi.botn4) + v(xi.botn5) + v(xi.botn6))/7 + v(xi.topn)

.control
set num_threads=1
alter vrst_src dc = $&vhigh

foreach phase 2 1
  * switches at the DC gate levels of the phase, nodes at their settled values
  if $phase eq 2
    alter vclk_src dc = $&vhigh
    let sp = s2_sump
    let sn = s2_sumn
    let cm = s2_cmfb
    let yd = s2_y1d
    let yc = s2_y1c
    alter rh_gp = 1e12
    alter rh_gn = 1e12
  else
    alter vclk_src dc = 0
    let sp = s1_sump
    let sn = s1_sumn
    let cm = s1_cmfb
    let yd = s1_y1p - s1_y1n
    let yc = (s1_y1p + s1_y1n)/2
    alter vh_gp dc = $&s1_ginp
    alter vh_gn dc = $&s1_ginn
    alter rh_gp = 1
    alter rh_gn = 1
  end
  let hold_sp = sp - 0.5*yd
  let hold_sn = sn + 0.5*yd
  let hold_cm = cm - 10*yc
  alter vh_sp dc = $&hold_sp
  alter vh_sn dc = $&hold_sn
  alter vh_cm dc = $&hold_cm
  set sp_held = "$&sp"
  set sn_held = "$&sn"
  op
  let cm_err = 1000*abs((v(y1p) + v(y1n))/2 - v(vcm))
  let sum_err = 1000*max(abs(v(xi.sump) - $sp_held), abs(v(xi.sumn) - $sn_held))
  echo "held in phase $phase: output common mode $&cm_err mV from vcm, summing nodes $&sum_err mV from their settled values"
  if cm_err > 10 or sum_err > 10
    echo "error: held phase $phase point more than 10 mV off"
    quit 1
  end
  set cm_err$phase = "$&cm_err"

  * noise across the sampling capacitors, integrated over the whole bandwidth
* onoise_total is an rms voltage, so it is squared.
  noise v(sample) vinp_src dec 10 1k 100g
  let total = onoise_total^2
  echo "noise_phase$phase = $&total"
end
echo "noise_cm_err2_mv = $cm_err2"
echo "noise_cm_err1_mv = $cm_err1"
rusage all
.endc
.end
