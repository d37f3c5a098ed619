Gazrel gain_y2: OTA2 gain against y2 in integrator 2's integration-phase loop

.param tper = 15.625n
.param ncyc = 14
.csparam tper = {tper}
.csparam ncyc = {ncyc}
.csparam tstop = {ncyc*tper}
.csparam vhigh = {vdd}

* supply and bias, with the OTA1 line terminated
vdd_src vdd 0 {vdd}
ibias_src vdd ibias {ibias}
xbias ibias ib1 ib2 vcmi bias_cmp vdd 0 bias
rib1 vdd ib1 10k

* references through 10 ohm
* Without the decoupling of the top level, a 1 nH bond wire rings after every DAC edge and
* doubles the time points of the transient, so the lines have none.
vrefp_src rp_s 0 {vrefp}
rrefp rp_s vrefp 10
vrefn_src rn_s 0 {vrefn}
rrefn rn_s vrefn 10
vcm_src cm_s 0 {vcm}
rcm cm_s vcm 10

* clock through 50 ohm with 100 ps edges, reset released after one cycle
* Both DC values start the transient in phase 1 and in reset, where every switched node has a
* path to a source. They are changed to hold phase 2 out of reset for the sweep.
vclk_src clk_s 0 dc 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
rclk clk_s clk 50
vrst_src rst_s 0 dc 0 pwl(0 0 {tper} 0 {tper+100p} {vdd})
rrst rst_s rstb 50
xclock clk rstb p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp vdd 0 clkgen

* DAC at k = 4, which balances y1 = +50 mV
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3 0 {vdd}
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 p2 p2b selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 vdd 0 dacdrv

* y1 at +50 mV through 250 ohm a side
vy1p_src y1p_s 0 {vcm+0.025}
vy1n_src y1n_s 0 {vcm-0.025}
ry1p y1p_s y1p 250
ry1n y1n_s y1n 250

* device under test, with the CMFB line brought out
xint2 y1p y1n vrefp vrefn vcm vcmi ib2 y2p y2n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rstb y2p y2n cm_ota cm_ota vdd 0 int2_core

* flash load, 20 fF a side for each comparator
cq_p y2p 0 140f
cq_n y2n 0 140f

* start-up path of the CMFB line
* The line touches only capacitors and gates, so the first operating point ties it to the
* replica gate through 1 Mohm, which starts the output common mode near vcm. The path decays
* within 1 ps of the transient and is switched off by vst for the sweep.
vst st 0 dc 1
bst_cm cm_ota xint2.vbcm i = {(v(cm_ota) - v(xint2.vbcm))*v(st)*1u*exp(-time/1p)}

* holds of the capacitor-only nodes
* The summing nodes and the CMFB line touch only capacitors and gates in phase 2, so each is
* held by a servo that puts y2 at the swept value and its common mode at the settled one. The
* servos sit behind 1 Tohm in the transient and 1 ohm in the sweep.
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

.save v(y2p) v(y2n) v(xint2.sump) v(xint2.sumn) v(cm_ota) v(vcmi) v(vcm)

.control
set num_threads=1

* settle with the clock running
* Gmin stepping fails at the first operating point and costs about 4000 iterations before
* source stepping finds it, so source stepping goes first.
option gminsteps=0
tran 50p $&tstop 0 0.5n

* settled values 0.5 ns before phase 2 ends
let ts = tstop - 0.5n
let sum_c = (v(xint2.sump)+v(xint2.sumn))/2
let y2_c = (v(y2p)+v(y2n))/2
let y2_d = v(y2p)-v(y2n)
let sum_set = -99
let line_set = -99
let ycm_set = -99
let yd_set = -99
let vcmi_set = -99
meas tran sum_set find sum_c at=$&ts
meas tran line_set find v(cm_ota) at=$&ts
meas tran ycm_set find y2_c at=$&ts
meas tran yd_set find y2_d at=$&ts
meas tran vcmi_set find v(vcmi) at=$&ts
if sum_set < -9 or line_set < -9 or ycm_set < -9 or yd_set < -9 or vcmi_set < -9
  echo "error: a settled value was not found"
  quit 1
end
echo "settled in phase 2: summing nodes at $&sum_set V against vcmi $&vcmi_set V, CMFB line $&line_set V, y2 $&yd_set V about $&ycm_set V"
set sum_set = "$&sum_set"
set line_set = "$&line_set"
set ycm_set = "$&ycm_set"
set yd_set = "$&yd_set"
set vcmi_set = "$&vcmi_set"

* hold phase 2 out of reset, servos on at the settled values
alter rh_sp = 1
alter rh_sn = 1
alter rh_cm = 1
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
let cm_err_mv = 1000*max(abs((v(y2p)+v(y2n))/2 - v(vcm)), abs($ycm_set - v(vcm)))
let sum_err_mv = 1000*max(abs((v(xint2.sump)+v(xint2.sumn))/2 - v(vcmi)), abs($sum_set - $vcmi_set))
let hold_shift_mv = 1000*max(abs(v(cm_ota) - $line_set), abs(v(y2p)-v(y2n) - $yd_set))
echo "held in phase 2: y2 $&v(y2p) and $&v(y2n) V, summing nodes $&v(xint2.sump) and $&v(xint2.sumn) V, CMFB line $&v(cm_ota) V"
echo "cm_err_mv = $&cm_err_mv"
echo "sum_err_mv = $&sum_err_mv"
echo "hold_shift_mv = $&hold_shift_mv"
if cm_err_mv > 10 or sum_err_mv > 10 or hold_shift_mv > 10
  echo "error: the held operating point is more than 10 mV from where it should be"
  quit 1
end

.include benches/gain_y2_sweep.inc
.endc
.end
