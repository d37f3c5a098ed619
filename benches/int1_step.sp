Gazrel int1_step: integrator 1 settling against the ideal charge transfer

.param tper = 15.625n
.param ncyc = 32
.csparam tper = {tper}
.csparam tstop = {ncyc*tper+3n}
.csparam vhigh = {vdd}
.csparam dref = {vrefp-vrefn}
.option num_threads=1

* neighbouring blocks as schematics
* A configuration that lists them as cells drops these copies, so the drawn integrator 1 is
* simulated with the same neighbours in either configuration.
.include spice/bias.sp
.include spice/clkgen.sp
.include spice/dacdrv.sp
.include spice/int2.sp

* supply and bias
vdd_src vdd 0 {vdd}
ibias_src vdd ibias {ibias}
xbias ibias ib1 ib2 vcmi bias_cmp vdd 0 bias

* references through 10 ohm and 1 nH, decoupled as at the top level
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

* clock through 50 ohm with 100 ps edges, reset released after two cycles
vclk_src clk_s 0 dc 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
rclk clk_s clk 50
vrst_src rst_s 0 dc 0 pwl(0 0 {2*tper} 0 {2*tper+100p} {vdd})
rrst rst_s rstb 50
xclock clk rstb p1 p1b p1e p1eb p2 p2b p2e p2eb clk_cmp vdd 0 clkgen

* test sequence, one DAC code k and input u per cycle
* Codes and inputs change in the middle of phase 1 and of the phase 2 before, so that the DAC
* gates and the 250 ohm input have settled when they are used.
*   cycles  0 to 17  k = 4, u = 50 mV     rest at y1 = 0 (u - v = 0)
*   cycle  18        k = 2                up, y1 from 0 to +0.1 V
*   cycles 19, 20    k = 6, then k = 4    back to 0 and rest
*   cycle  21        k = 6                down, y1 from 0 to -0.1 V
*   cycles 22, 23    k = 6, then k = 4 with u = -10 mV    y1 to -0.23 V
*   cycle  24        k = 6                bottom, y1 to -0.33 V
*   cycles 25 to 30  k = 2 five times, then k = 4 with u = 170 mV    y1 to +0.23 V
*   cycle  31        k = 2                top, y1 to +0.33 V
vsel01 sel01_s 0 {vdd}
vsel23 sel23_s 0 pwl(0 {vdd} {18.25*tper} {vdd} {18.25*tper+100p} 0 {19.25*tper} 0 {19.25*tper+100p} {vdd} {25.25*tper} {vdd} {25.25*tper+100p} 0 {30.25*tper} 0 {30.25*tper+100p} {vdd} {31.25*tper} {vdd} {31.25*tper+100p} 0)
vsel45 sel45_s 0 pwl(0 0 {19.25*tper} 0 {19.25*tper+100p} {vdd} {20.25*tper} {vdd} {20.25*tper+100p} 0 {21.25*tper} 0 {21.25*tper+100p} {vdd} {23.25*tper} {vdd} {23.25*tper+100p} 0 {24.25*tper} 0 {24.25*tper+100p} {vdd} {25.25*tper} {vdd} {25.25*tper+100p} 0)
vsel6 sel6_s 0 0
rsel0 sel01_s sel0 1k
rsel1 sel01_s sel1 1k
rsel2 sel23_s sel2 1k
rsel3 sel23_s sel3 1k
rsel4 sel45_s sel4 1k
rsel5 sel45_s sel5 1k
rsel6 sel6_s sel6 1k
vinp_src inp_s 0 pwl(0 {vcm+0.025} {22.55*tper} {vcm+0.025} {22.55*tper+100p} {vcm-0.005} {23.55*tper} {vcm-0.005} {23.55*tper+100p} {vcm+0.025} {29.55*tper} {vcm+0.025} {29.55*tper+100p} {vcm+0.085} {30.55*tper} {vcm+0.085} {30.55*tper+100p} {vcm+0.025})
vinn_src inn_s 0 pwl(0 {vcm-0.025} {22.55*tper} {vcm-0.025} {22.55*tper+100p} {vcm+0.005} {23.55*tper} {vcm+0.005} {23.55*tper+100p} {vcm-0.025} {29.55*tper} {vcm-0.025} {29.55*tper+100p} {vcm-0.085} {30.55*tper} {vcm-0.085} {30.55*tper+100p} {vcm-0.025})

* input through 250 ohm and 5 pF a side
rinp inp_s vinp 250
rinn inn_s vinn 250
cinp vinp 0 5p
cinn vinn 0 5p

* DAC drivers and device under test
xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 p2 p2b selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 vdd 0 dacdrv
xi vinp vinn vrefp vrefn vcm vcmi ib1 y1p y1n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rstb y1p y1n cmfb1 cmfb1 vdd 0 int1

* integrator 2 held in reset, so that the fixed DAC codes cannot rail OTA2
* Its sampling capacitors still load y1 in phase 1 as in the modulator.
xi2 y1p y1n vrefp vrefn vcm vcmi ib2 y2p y2n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb 0 vdd 0 int2

* start-up path of OTA2's CMFB line
* The line touches only capacitors and gates, so the operating point ties it to OTA2's replica
* gate through 1 GH, which carries no current once the clock runs.
rst_cm2 xi2.cmfb st_cm2 1
lst_cm2 st_cm2 xi2.xcore.vbcm 1G

.control
set num_threads=1
set failures = 0
let vhalf = vhigh/2
save v(y1p) v(y1n) v(p2e)

* run the sequence
tran 100p $&tstop 0 250p
let y1d = v(y1p) - v(y1n)

* record y1 for the datasheet's settling plot
set wr_vecnames
set wr_singlescale
wrdata step.dat y1d v(p2e)

* y1 at the fall of p2e in the cycle before each case and in the case itself
foreach cyc 18 21 24 31
  if $cyc eq 18
    set case = up
    let k = 2
  end
  if $cyc eq 21
    set case = down
    let k = 6
  end
  if $cyc eq 24
    set case = bottom
    let k = 6
  end
  if $cyc eq 31
    set case = top
    let k = 2
  end
  let td_a = $cyc*tper - 3n
  let td_b = ($cyc + 1)*tper - 3n
  let ta = -1
  let tb = -1
  meas tran ta when v(p2e)=$&vhalf fall=1 td=$&td_a
  meas tran tb when v(p2e)=$&vhalf fall=1 td=$&td_b
  let ya = -99
  let yb = -99
  meas tran ya find y1d at=$&ta
  meas tran yb find y1d at=$&tb
  if ta < 0 or tb < 0 or ya < -9 or yb < -9
    echo "error: the $case case was not measured"
    set failures = 1
  end
  let ideal = 0.5*(0.05 - (2*k - 7)/7*dref)
  let residual = 100*(yb - ya - ideal)/ideal
  echo "case $case: y1 from $&ya to $&yb V, ideal change $&ideal V"
  set res_$case = "$&residual"
end

if $failures > 0
  quit 1
end
let residual_pct = max(max(abs($res_up), abs($res_down)), max(abs($res_bottom), abs($res_top)))
echo "residual_up_pct = $res_up"
echo "residual_down_pct = $res_down"
echo "residual_bottom_pct = $res_bottom"
echo "residual_top_pct = $res_top"
echo "residual_pct = $&residual_pct"
.endc

.end
