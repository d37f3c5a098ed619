Gazrel gain_y1: OTA1 gain against y1 in integrator 1's integration-phase loop

.param tper = 15.625n
.param ncyc = 16
.csparam tper = {tper}
.csparam tstop = {ncyc*tper}
.csparam vhigh = {vdd}

* Settle for 16 cycles at int1_loop's tolerances, because integrator 1's output common mode sits
* near 9.6 mV above vcm at ff_cold and takes that long to get there. After 9 cycles it was 11.3 mV
* off, and at reltol 1e-3 it stays near 10.4 mV after 16 or 24 cycles.
.option num_threads=1 reltol=1e-4 chgtol=1e-14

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

* OTA outputs and CMFB line closed
vjp oa_p y1p 0
vjn oa_n y1n 0
vjc cm_fb cm_ota 0

* start-up path of OTA1's CMFB line
* The line touches only capacitors and gates, so the first operating point ties it to OTA1's
* replica gate through 1 Mohm. The path decays within 1 ps of the transient and is switched off
* by vst for the sweep.
vst st 0 dc 1
bst_cm cm_ota xi.vbcm i = {(v(cm_ota) - v(xi.vbcm))*v(st)*1u*exp(-time/1p)}

* holds of the capacitor-only nodes
* The summing nodes and the CMFB line touch only capacitors and gates in phase 2, so each is
* held by a servo that puts y1 at the swept value and its common mode at the settled one. The
* servos sit behind 1 Tohm in the transient and 1 ohm in the sweep.
vset_sum set_sum 0 dc 0.3
vset_yd set_yd 0 dc 0
vset_cm set_cm 0 dc 0.5
vset_ycm set_ycm 0 dc 0.6
bh_sp hsp_s 0 v = v(set_sum) + 0.5*(v(y1p)-v(y1n)-v(set_yd))
bh_sn hsn_s 0 v = v(set_sum) - 0.5*(v(y1p)-v(y1n)-v(set_yd))
bh_cm hcm_s 0 v = v(set_cm) + 10*((v(y1p)+v(y1n))/2 - v(set_ycm))
rh_sp hsp_s hsp_l 1e12
lh_sp hsp_l xi.sump 1n
rh_sn hsn_s hsn_l 1e12
lh_sn hsn_l xi.sumn 1n
rh_cm hcm_s hcm_l 1e12
lh_cm hcm_l cm_ota 1n

.save v(y1p) v(y1n) v(xi.sump) v(xi.sumn) v(cm_ota) v(vcmi) v(vcm)

.control
set num_threads=1

* settle with the clock running
* Leave gmin stepping on. At reltol 1e-4 source stepping alone ends in NaN at ss_cold.
tran 100p $&tstop 0 1n

* settled values 0.5 ns before phase 2 ends
let ts = tstop - 0.5n
let sum_c = (v(xi.sump)+v(xi.sumn))/2
let y1_c = (v(y1p)+v(y1n))/2
let y1_d = v(y1p)-v(y1n)
let sum_set = -99
let line_set = -99
let ycm_set = -99
let yd_set = -99
let vcmi_set = -99
meas tran sum_set find sum_c at=$&ts
meas tran line_set find v(cm_ota) at=$&ts
meas tran ycm_set find y1_c at=$&ts
meas tran yd_set find y1_d at=$&ts
meas tran vcmi_set find v(vcmi) at=$&ts
if sum_set < -9 or line_set < -9 or ycm_set < -9 or yd_set < -9 or vcmi_set < -9
  echo "error: a settled value was not found"
  quit 1
end
echo "settled in phase 2: summing nodes at $&sum_set V against vcmi $&vcmi_set V, CMFB line $&line_set V, y1 $&yd_set V about $&ycm_set V"
set sum_set = "$&sum_set"
set line_set = "$&line_set"
set ycm_set = "$&ycm_set"
set yd_set = "$&yd_set"
set vcmi_set = "$&vcmi_set"

* hold phase 2 out of reset, servos on at the settled values
alter rh_sp = 1
alter rh_sn = 1
alter rh_cm = 1
alter lh_sp = 1e9
alter lh_sn = 1e9
alter lh_cm = 1e9
alter vset_sum dc = $sum_set
alter vset_cm dc = $line_set
alter vset_ycm dc = $ycm_set
alter vset_yd dc = $yd_set
option gminsteps=1
alter vst dc = 0
alter vclk_src dc = $&vhigh
alter vrst_src dc = $&vhigh
let cm_err_mv = 999
let sum_err_mv = 999
let hold_shift_mv = 999
op
let cm_err_mv = 1000*max(abs((v(y1p)+v(y1n))/2 - v(vcm)), abs($ycm_set - v(vcm)))
let sum_err_mv = 1000*max(abs((v(xi.sump)+v(xi.sumn))/2 - v(vcmi)), abs($sum_set - $vcmi_set))
let hold_shift_mv = 1000*max(abs(v(cm_ota) - $line_set), abs(v(y1p)-v(y1n) - $yd_set))
echo "held in phase 2: y1 $&v(y1p) and $&v(y1n) V, summing nodes $&v(xi.sump) and $&v(xi.sumn) V, CMFB line $&v(cm_ota) V"
echo "cm_err_mv = $&cm_err_mv"
echo "sum_err_mv = $&sum_err_mv"
echo "hold_shift_mv = $&hold_shift_mv"
if cm_err_mv > 10 or sum_err_mv > 10 or hold_shift_mv > 10
  echo "error: the held operating point is more than 10 mV from where it should be"
  quit 1
end

.include benches/gain_y1_sweep.inc
.endc
.end
