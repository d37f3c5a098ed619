Gazrel mod_overload: whole modulator at a DC input after overload at either end
.include spice/gazrel.sp
.include spice/dwa_cosim.sp
.param tpower = 0
.include benches/modulator_sources.sp

* full scale, then minus full scale, then vin, with no reset between
* The mean code is taken exactly as in mod_dc, counted from the step to vin.
.param overload = 32
.param full = 0.4
.param tneg = {trel + overload*tper}
.param tstart = {trel + 2*overload*tper}
.param settle = 32
vinp_src inp_s 0 pwl(0 {vcm + full/2} {tneg} {vcm + full/2} {tneg + 100p} {vcm - full/2} {tstart} {vcm - full/2} {tstart + 100p} {vcm + vin/2})
vinn_src inn_s 0 pwl(0 {vcm - full/2} {tneg} {vcm - full/2} {tneg + 100p} {vcm + full/2} {tstart} {vcm + full/2} {tstart + 100p} {vcm - vin/2})

.include benches/dc_record.sp
.end
