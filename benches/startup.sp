Gazrel startup: whole modulator from a supply ramp
.include spice/gazrel.sp
.include spice/dwa_cosim.sp

* supply ramp, with reset held low through it
.param tpower = 187.5n
.include benches/modulator_sources.sp
vdd_src vdd 0 pwl(0 0 {tpower} {vdd})

* input at zero differential
vinp_src inp_s 0 {vcm}
rinp inp_s vinp 250
cinp vinp 0 5p
vinn_src inn_s 0 {vcm}
rinn inn_s vinn 250
cinn vinn 0 5p

* CMFB lines at one extreme
* Every node starts at 0 V. The CMFB line of each integrator starts at 0 V or at the supply,
* because reset clears the integrators but never the CMFB capacitors.
* Integrator 1 brings its CMFB line out to the top as cmfb1.
.param extreme = 0
.ic v(xdut.cmfb1)={extreme*vdd} v(xdut.xint2.cmfb)={extreme*vdd}

* Watch 8 cycles past the 32-cycle limit, so that a run that settles late is still told apart
* from one that never settles.
.param watched = 40
* common mode at the end of each phase 2, where the CMFB refreshes
* At the end of phase 1, y2 still carries the common-mode kick of the flash (see the comparator
* kickback note), so that instant would judge the kickback and not the start-up.
.param tfirst = {trel + tper - 0.2n}
.param tend = {tfirst + watched*tper}
.csparam c_vcm = {vcm}
.csparam c_tper = {tper}
.csparam c_tfirst = {tfirst}
.csparam c_watched = {watched}

.save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.tran 0.2n {tend} 0 {tmax} uic

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set xtrtol=7

* run from each extreme
foreach extreme 0 1
  alterparam extreme = $extreme
  reset
  run
  let y1cm = (v(xdut.y1p) + v(xdut.y1n))/2
  let y2cm = (v(xdut.y2p) + v(xdut.y2n))/2
  let vcm = 0*time + c_vcm
  let tfirst = 0*time + c_tfirst
  let tper = 0*time + c_tper
  let cycles = 0*time + c_watched
  if $extreme = 0
    wrdata startup_cmfb_low.dat y1cm y2cm vcm tfirst tper cycles
  else
    wrdata startup_cmfb_high.dat y1cm y2cm vcm tfirst tper cycles
  end
end
.endc
.end
