Gazrel mod_sine: whole modulator with a -3 dBFS coherent tone
.include spice/gazrel.sp
.include spice/dwa_cosim.sp
.param tpower = 0
.include benches/modulator_sources.sp

.param warmup = 16
.param samples = 1024
.param tonebin = 7
.param fin = {tonebin/(samples*tper)}
.param amplitude = {0.4*10**(-3/20)}
.param tfirst = {trel + warmup*tper + tstrobe}
.param tend = {tfirst + samples*tper}
.csparam c_vhigh = {vdd}
.csparam c_tper = {tper}
.csparam c_tfirst = {tfirst}
.csparam c_tonebin = {tonebin}

* supply
vdd_src vdd 0 {vdd}

* differential tone through 250 ohm a side with 5 pF to ground
vinp_src inp_s 0 sin({vcm} {amplitude/2} {fin})
rinp inp_s vinp 250
cinp vinp 0 5p
vinn_src inn_s 0 sin({vcm} {-amplitude/2} {fin})
rinn inn_s vinn 250
cinn vinn 0 5p

.save v(dout0) v(dout1) v(dout2)
.tran 0.2n {tend} 0 {tmax}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set xtrtol=7
run

* record the codes for the post step
let d0 = v(dout0)
let d1 = v(dout1)
let d2 = v(dout2)
let tfirst = 0*time + c_tfirst
let tper = 0*time + c_tper
let vhigh = 0*time + c_vhigh
let tonebin = 0*time + c_tonebin
wrdata codes.dat d0 d1 d2 tfirst tper vhigh tonebin
.endc
.end
