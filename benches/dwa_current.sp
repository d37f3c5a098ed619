Gazrel dwa_current: supply current of the routed DWA at transistor level

* kit models and cells, through the sourcepath of the kit's .spiceinit
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include dwa_gates.spice
.include dwa_codes.sp
.option reltol=1e-3 method=gear klu
.temp 27

.param vdd=1.2
.param period=15.625n

* supply and clock
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})

* reset released 1.0 ns after the second rising edge
vrst rst_n 0 pwl(0 0 {period+1n} 0 {period+1.1n} {vdd})

xdwa clk rst_n thermo0 thermo1 thermo2 thermo3 thermo4 thermo5 thermo6
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 dout0 dout1 dout2 vdd 0 dwa_gates

* DAC driver inputs and the output code
csel0 sel0 0 23f
csel1 sel1 0 23f
csel2 sel2 0 23f
csel3 sel3 0 23f
csel4 sel4 0 23f
csel5 sel5 0 23f
csel6 sel6 0 23f
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f

.save i(vdd) v(clk) v(sel0) v(sel3) v(dout0)

* mean current over the 256 code cycles, from the fourth rising edge on
.tran 100p 4046.875n 0 1n
.meas tran idd_mean avg i(vdd) from=46.875n to=4046.875n
.meas tran sel0_high integ v(sel0) from=46.875n to=4046.875n
.meas tran idd_ua param='-idd_mean*1e6'
.meas tran sel0_duty param='sel0_high/4000n/1.2'

.control
set num_threads=1
run
.endc
.end
