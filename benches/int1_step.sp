Gazrel int1_step: integrator 1 settling against the ideal charge transfer

.param tper = 15.625n
.param ncyc = 44
.csparam tper = {tper}
.csparam tstop = {ncyc*tper+3n}
.csparam vhigh = {vdd}
.csparam dref = {vrefp-vrefn}
.csparam vcmset = {vcm}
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

* test sequence, one DAC code k and input u per cycle, written by the control block
* Codes change in the middle of phase 1 and inputs in the phase 2 before, so that the DAC gates
* and the 250 ohm input have settled from the change when they are used. sel0 and sel1 stay
* high and sel6 low, so k = 2, 4 or 6 gives v = -150, +50 or +250 mV against u = 50 mV.
vsel01 sel01_s 0 {vdd}
vsel23 sel23_s 0 pwl(0 0 1 0)
vsel45 sel45_s 0 pwl(0 0 1 0)
vsel6 sel6_s 0 0
rsel0 sel01_s sel0 1k
rsel1 sel01_s sel1 1k
rsel2 sel23_s sel2 1k
rsel3 sel23_s sel3 1k
rsel4 sel45_s sel4 1k
rsel5 sel45_s sel5 1k
rsel6 sel6_s sel6 1k
vinp_src inp_s 0 pwl(0 0 1 0)
vinn_src inn_s 0 pwl(0 0 1 0)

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

* sequence of codes and inputs (u differential, V), one entry a cycle
*   0 to 17   rest at y1 = 0 (u - v = 0)
*   18 to 25  two-step inputs from rest, after a step of each sign, and rest again
*   26 to 32  y1 to -0.23 V, then into, out of and again into -0.33 V, rest there and out
*   33 to 37  back up, y1 to +0.23 V
*   38 to 43  into, out of and again into +0.33 V, rest there and out twice
compose kseq values 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 2 2 6 6 6 2 4 6 4 6 6 2 6 4 2 2 2 2 2 4 2 6 2 4 6 6
compose useq values 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05
* one-step moves of y1 by -30 mV and +60 mV reach -0.23 V and +0.23 V
let useq[26] = -0.01
let useq[37] = 0.17
let ncycles = length(kseq)
if length(useq) ne ncycles or ncycles*tper + 2n > tstop
  echo "error: the sequence does not fit the run"
  quit 1
end

* write the code and input sources
* Each cycle's code is set at a quarter of the cycle, its input at 0.55 of the cycle before.
let pw23 = vector(4*ncycles)
let pw45 = vector(4*ncycles)
let pwp = vector(4*ncycles)
let pwn = vector(4*ncycles)
let i = 0
let prev23 = 0
let prev45 = 0
let prevu = useq[0]
while i < ncycles
  let lev23 = vhigh*(kseq[i] ge 4)
  let lev45 = vhigh*(kseq[i] ge 6)
  let tcode = (i + 0.25)*tper
  let tin = (i - 0.45)*tper
  if i eq 0
    let tin = 0.1*tper
  end
  let pw23[4*i] = tcode
  let pw23[4*i+1] = prev23
  let pw23[4*i+2] = tcode + 100p
  let pw23[4*i+3] = lev23
  let pw45[4*i] = tcode
  let pw45[4*i+1] = prev45
  let pw45[4*i+2] = tcode + 100p
  let pw45[4*i+3] = lev45
  let pwp[4*i] = tin
  let pwp[4*i+1] = vcmset + prevu/2
  let pwp[4*i+2] = tin + 100p
  let pwp[4*i+3] = vcmset + useq[i]/2
  let pwn[4*i] = tin
  let pwn[4*i+1] = vcmset - prevu/2
  let pwn[4*i+2] = tin + 100p
  let pwn[4*i+3] = vcmset - useq[i]/2
  let prev23 = lev23
  let prev45 = lev45
  let prevu = useq[i]
  let i = i + 1
end
alter @vsel23[pwl] = pw23
alter @vsel45[pwl] = pw45
alter @vinp_src[pwl] = pwp
alter @vinn_src[pwl] = pwn
save v(y1p) v(y1n) v(p2e)

* run the sequence
tran 100p $&tstop 0 250p
let y1d = v(y1p) - v(y1n)

* record y1 for the datasheet's settling plot
set wr_vecnames
set wr_singlescale
wrdata step.dat y1d v(p2e)

* judge every two-step cycle from one fall of p2e to the next
let worst = 0
let judged = 0
let i = 1
while i < ncycles
  let target = useq[i] - (2*kseq[i] - 7)/7*dref
  if abs(abs(target) - 4*dref/7) < 1e-3
    let td_a = i*tper - 3n
    let td_b = (i + 1)*tper - 3n
    let ta = -1
    let tb = -1
    meas tran ta when v(p2e)=$&vhalf fall=1 td=$&td_a
    meas tran tb when v(p2e)=$&vhalf fall=1 td=$&td_b
    let ya = -99
    let yb = -99
    meas tran ya find y1d at=$&ta
    meas tran yb find y1d at=$&tb
    if ta < 0 or tb < 0 or ya < -9 or yb < -9
      echo "error: cycle $&i was not measured"
      set failures = 1
    end
    let ideal = target/2
    let residual = 100*(yb - ya - ideal)/ideal
    let code = kseq[i]
    let code_before = kseq[i-1]
    echo "cycle $&i: code $&code after $&code_before, y1 from $&ya to $&yb V, residual $&residual %"
    if abs(residual) > worst
      let worst = abs(residual)
    end
    let judged = judged + 1
  end
  let i = i + 1
end
if judged ne 21
  echo "error: $&judged two-step cycles found, 21 expected"
  set failures = 1
end

if $failures > 0
  quit 1
end
echo "residual_pct = $&worst"
.endc

.end
