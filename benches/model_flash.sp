Gazrel model_flash: trip points of the seven flash comparators driven by OTA2 in hold

* The bench passes comp, the comparator to bisect, or 0 to write the operating points that
* start each comparator's runs (model_flash_nodes1 to model_flash_nodes7). It writes
* those points as the nodesets that this deck includes, because without them every operating
* point takes dynamic gmin stepping and costs more than the transient after it.
.include model_flash_nodeset.inc
.param tedge = 0.2n
.csparam comp = {comp}
.csparam vhigh = {vdd}
.csparam tedge = {tedge}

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

* OTA2 in hold, feedback through Ci2 alone, as in comp_offset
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
* Bench servos put y2 at the level of vtarget with its common mode at vcm plus the level of
* vshift. The inductors pass no current change within the nanosecond of a decision, so OTA2
* holds as in phase 1. Both levels are sources, so that alter moves them without a reset.
vtarget target 0 dc 0
vshift shift 0 dc 0
esum_p servo_p 0 vol='v(vcmi) + 0.5*(v(y2p) - v(y2n) - v(target))'
esum_n servo_n 0 vol='v(vcmi) - 0.5*(v(y2p) - v(y2n) - v(target))'
ecm servo_cm 0 vol='v(vbcm) + 2*((v(y2p) + v(y2n))/2 - vcm - v(shift))'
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
vclk_src clk_s 0 pulse(0 {vdd} {tedge} 100p 100p 5n 20n)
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

.save v(y2p) v(y2n) v(vcm) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(xcomp1.out_a) v(xcomp1.out_b)

.control
set num_threads=1
let half = vhigh/2
let tstop = tedge + 0.8n
let tlong = tedge + 3n
let tap_time = tedge - 50p

* write the operating point at each comparator's nominal threshold, common mode at vcm
if comp < 0.5
  foreach own 1 2 3 4 5 6 7
    let nominal = 0.1*($own - 4)
    alter vtarget dc = $&nominal
    op
    wrnodev model_flash_nodes$own
    echo "nodes_written$own = 1"
  end
  quit 0
end

* Each run stops 0.8 ns after the clock edge, with steps of at most 20 ps. Steps of 50 ps let the
* regeneration stop with "timestep too small", as it did for comparator 4 at ff_cold once the
* latch drains were precharged. In the runs checked at tt the output latch crossed half the
* supply 0.25 ns to 0.4 ns after the edge. A run whose q and qb are not each within a quarter of
* the supply of opposite rails by then, as near the trip point at ss_cold and ss_hot, runs again
* to 3 ns, and one still undecided fails. Note that q alone is not enough, because q rises only
* after qb has fallen, and a latch caught between the two reads as low. Seven bisection steps over +-40 mV leave a bracket of 0.625 mV. A trip point outside the
* window moves the window by 80 mV, at most twice, so that an error beyond 40 mV is measured
* rather than clipped.
set own = "$&comp"
let other_index = 8 - comp
set other = "$&other_index"
let nominal = 0.1*(comp - 4)
* The servo holds y2's common mode with a gain of 2, so half of the offset between vbcm and the
* cmfb line that the level needs stays as error (2.3 mV at tt). Each level therefore first takes
* one operating point at the comparator's nominal tap and moves the servo's level against the
* error that it reads; the bench still checks the common mode of every bisection step.
foreach index 1 2 3
  if $index eq 1
    set level = low
    set shift_value = -0.01
  end
  if $index eq 2
    set level = mid
    set shift_value = 0
  end
  if $index eq 3
    set level = high
    set shift_value = 0.01
  end
  alter vshift dc = $shift_value
  alter vtarget dc = $&nominal
  op
  let cm_offset = (v(y2p) + v(y2n))/2 - v(vcm) - ($shift_value)
  set offset_value = "$&cm_offset"
  destroy all
  let corrected_shift = ($shift_value) - ($offset_value)
  echo "comparator $own, $level common mode: common mode $offset_value V off its level at the nominal tap, servo level moved against it"
  alter vshift dc = $&corrected_shift
  let centre = nominal
  let windows = 0
  let found = 0
  let taps = -99
  while found < 0.5 and windows < 3
    let below = centre - 0.04
    let above = centre + 0.04
    let low_seen = 0
    let high_seen = 0
    let step = 0
    while step < 7
      let middle = (below + above)/2
      alter vtarget dc = $&middle
      tran 10p $&tstop 0 20p
      let decision = v(q$own)[length(v(q$own)) - 1]
      let complement = v(qb$own)[length(v(qb$own)) - 1]
      let settled = abs(decision - half) gt 0.25*vhigh and abs(complement - half) gt 0.25*vhigh and (decision - half)*(complement - half) lt 0
      if settled < 0.5
        echo "comparator $own, $level common mode, step $&step: undecided at $&tstop s, run again to $&tlong s"
        destroy all
        tran 10p $&tlong 0 20p
        let decision = v(q$own)[length(v(q$own)) - 1]
        let complement = v(qb$own)[length(v(qb$own)) - 1]
        let settled = abs(decision - half) gt 0.25*vhigh and abs(complement - half) gt 0.25*vhigh and (decision - half)*(complement - half) lt 0
        if settled < 0.5
          echo "error: comparator $own undecided 3 ns after the clock edge"
          quit 1
        end
      end
      let y2c = (v(y2p) + v(y2n))/2
      let tap_own = -99
      let tap_other = -99
      let y2cm = -99
      meas tran tap_own find v(t$own) at=$&tap_time
      meas tran tap_other find v(t$other) at=$&tap_time
      meas tran y2cm find y2c at=$&tap_time
      if tap_own < -9 or tap_other < -9 or y2cm < -9
        echo "error: taps or common mode of y2 not found for comparator $own"
        quit 1
      end
      let taps = tap_own - tap_other
      set y2cm_held = "$&y2cm"
      let start_q = v(q$own)[0]
      let end_qb = v(qb$own)[length(v(qb$own)) - 1]
      echo "comparator $own, $level common mode, step $&step: y2 at $&middle V, q from $&start_q to $&decision V, qb at $&end_qb V"
      if decision > half
        let above = middle
        let high_seen = 1
      else
        let below = middle
        let low_seen = 1
      end
      destroy all
      let step = step + 1
    end

    * Move the window by its width when every decision fell on one side.
    if low_seen * high_seen > 0.5
      let found = 1
    else
      if high_seen > 0.5
        let centre = centre - 0.08
      else
        let centre = centre + 0.08
      end
      echo "comparator $own, $level common mode: trip point beyond the window, moved to $&centre V"
    end
    let windows = windows + 1
  end
  if found < 0.5
    echo "error: trip point of comparator $own at the $level common mode lies beyond 200 mV of its tap"
    quit 1
  end
  let trip_mv = 500*(below + above)
  let taps_mv = 1000*taps
  let y2cm_mv = 1000*$y2cm_held
  echo "trip_$level$own = $&trip_mv"
  echo "taps_$level$own = $&taps_mv"
  echo "y2cm_$level$own = $&y2cm_mv"
  echo "windows_$level$own = $&windows"
end
rusage all
.endc
.end
