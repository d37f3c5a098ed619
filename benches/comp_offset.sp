Gazrel comp_offset: trip point of one flash comparator driven by OTA2 in hold

.param comp = 4
.param ytarget = 0
.csparam c_comp = {comp}
.csparam c_vhigh = {vdd}
.csparam c_vcm = {vcm}

.include spice/ota2.sp
.include spice/cmfb.sp

* supply and bias current
vdd_src vdd 0 {vdd}
ibias_src vdd ibias {ibias}
xbias ibias ib1 ib2 vcmi bias_cmp vdd 0 bias
xib1 ib1 ib1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* references through the bond wire, decoupled as in the top
vrefp_src rp_s 0 {vrefp}
rrefp rp_s rp_l 10
lrefp rp_l vrefp 1n
vrefn_src rn_s 0 {vrefn}
rrefn rn_s rn_l 10
lrefn rn_l vrefn 1n
vcm_src cm_s 0 {vcm}
rcm cm_s cm_l 10
lcm cm_l vcm 1n
xdec_vrefp vrefp 0 cap_cmim w=58u l=58u
xdec_vrefn vrefn 0 cap_cmim w=58u l=58u
xdec_vcm vcm 0 cap_cmim w=58u l=58u

* OTA2 in hold, feedback through Ci2 alone
xota sumn sump y2p y2n cmfb vbcm ib2 0 vdd 0 ota2
xcmfb y2p y2n vcm vbcm cmfb vdd 0 0 vdd vdd 0 cmfb cs=30f cc=15f
xcip0 y2p sump cap_cmim w=3.48u l=3.48u
xcip1 y2p sump cap_cmim w=3.48u l=3.48u
xcip2 y2p sump cap_cmim w=3.48u l=3.48u
xcip3 y2p sump cap_cmim w=3.48u l=3.48u
xcip4 y2p sump cap_cmim w=3.48u l=3.48u
xcip5 y2p sump cap_cmim w=3.48u l=3.48u
xcip6 y2p sump cap_cmim w=3.48u l=3.48u
xcin0 y2n sumn cap_cmim w=3.48u l=3.48u
xcin1 y2n sumn cap_cmim w=3.48u l=3.48u
xcin2 y2n sumn cap_cmim w=3.48u l=3.48u
xcin3 y2n sumn cap_cmim w=3.48u l=3.48u
xcin4 y2n sumn cap_cmim w=3.48u l=3.48u
xcin5 y2n sumn cap_cmim w=3.48u l=3.48u
xcin6 y2n sumn cap_cmim w=3.48u l=3.48u

* estimated wire loads of integrator 2, as in int2
cw_sump sump 0 10f
cw_sumn sumn 0 10f
cw_y2p y2p 0 20f
cw_y2n y2n 0 20f

* operating point set through 1 GH
* The summing nodes and the CMFB line touch only capacitors and gates. Each is tied through
* 1 GH to a bench servo that puts y2 at ytarget with its common mode at vcm. The inductors
* pass no current change within the few nanoseconds of a decision, so OTA2 holds as in phase 1.
esum_p servo_p 0 vol='v(vcmi) + 0.5*(v(y2p) - v(y2n) - ytarget)'
esum_n servo_n 0 vol='v(vcmi) - 0.5*(v(y2p) - v(y2n) - ytarget)'
ecm servo_cm 0 vol='v(vbcm) + 2*((v(y2p) + v(y2n))/2 - vcm)'
lhold_p servo_p sump 1G
lhold_n servo_n sumn 1G
lhold_cm servo_cm cmfb 1G

* flash
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder
xcomp1 y2p y2n t1 t7 bias_cmp clk_cmp q1 qb1 vdd 0 comparator
xcomp2 y2p y2n t2 t6 bias_cmp clk_cmp q2 qb2 vdd 0 comparator
xcomp3 y2p y2n t3 t5 bias_cmp clk_cmp q3 qb3 vdd 0 comparator
xcomp4 y2p y2n t4 t4 bias_cmp clk_cmp q4 qb4 vdd 0 comparator
xcomp5 y2p y2n t5 t3 bias_cmp clk_cmp q5 qb5 vdd 0 comparator
xcomp6 y2p y2n t6 t2 bias_cmp clk_cmp q6 qb6 vdd 0 comparator
xcomp7 y2p y2n t7 t1 bias_cmp clk_cmp q7 qb7 vdd 0 comparator

* comparator clock through 50 ohm with 100 ps edges, on its estimated wire load
vclk_src clk_s 0 pulse(0 {vdd} 1n 100p 100p 5n 20n)
rclk clk_s clk_cmp 50
cw_cmp clk_cmp 0 30f

* DWA bridge inputs
cq1 q1 0 1f
cq2 q2 0 1f
cq3 q3 0 1f
cq4 q4 0 1f
cq5 q5 0 1f
cq6 q6 0 1f
cq7 q7 0 1f

.save v(y2p) v(y2n) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

.control
set num_threads=1
let half = c_vhigh/2
let own_index = c_comp
let other_index = 8 - c_comp
set own = $&own_index
set other = $&other_index

* bracket y2 around the nominal threshold
* The bracket is wide enough for the 4-input comparators of the first flash, whose kickback
* moved trip points by tens of millivolts. The preamplified flash moves them by less than 1 mV.
let nominal = 0.1*(c_comp - 4)
let low = nominal - 0.2
let high = nominal + 0.2
let low_seen = 0
let high_seen = 0
let taps = 0

* bisect on the decision of comparator comp
let step = 0
while step < 10
  let middle = (low + high)/2
  alterparam ytarget = $&middle
  reset
  tran 20p 2.5n
  meas tran y2p_held find v(y2p) at=0.9n
  meas tran y2n_held find v(y2n) at=0.9n
  meas tran tap_own find v(t$own) at=0.9n
  meas tran tap_other find v(t$other) at=0.9n
  let held = y2p_held - y2n_held
  let decision = v(q$own)[length(v(q$own)) - 1]
  if decision > half
    let high = middle
    let high_seen = 1
  else
    let low = middle
    let low_seen = 1
  end
  let taps = tap_own - tap_other
  echo "step $&step: y2 = $&held V, decision = $&decision V"
  destroy all
  let step = step + 1
end

* trip point against the actual taps
if low_seen * high_seen > 0
  let trip_mv = 500*(low + high)
else
  let trip_mv = 1000
end
let taps_mv = 1000*taps
let offset_mv = trip_mv - taps_mv
echo "trip_mv = $&trip_mv"
echo "taps_mv = $&taps_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
