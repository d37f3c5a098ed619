Gazrel mod_dc: whole modulator at a DC input
.include spice/gazrel.sp
.include spice/dwa_cosim.sp
.param tpower = 0
.include benches/modulator_sources.sp

* DC input from release on
* Start-up takes at most 7 cycles (startup bench), so 10 cycles pass before the averaged codes.
.param tstart = {trel}
.param settle = 10
vinp_src inp_s 0 {vcm + vin/2}
vinn_src inn_s 0 {vcm - vin/2}

.include benches/dc_record.sp
.end
