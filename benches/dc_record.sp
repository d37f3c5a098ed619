* Gazrel DC run and record

.param averaged = 128
.param tfirst = {tstart + tstrobe}
.param tend = {tfirst + (settle + averaged)*tper}
.csparam c_vin = {vin}
.csparam c_vhigh = {vdd}
.csparam c_tper = {tper}
.csparam c_tfirst = {tfirst}
.csparam c_settle = {settle}
.csparam c_averaged = {averaged}

* supply
vdd_src vdd 0 {vdd}

* input network, 250 ohm a side with 5 pF to ground
rinp inp_s vinp 250
cinp vinp 0 5p
rinn inn_s vinn 250
cinn vinn 0 5p

.save v(dout0) v(dout1) v(dout2) i(vdd_src)
.tran 0.2n {tend} 0 {tmax}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set xtrtol=7
run

* supply current over the averaged cycles
let from = c_tfirst + (c_settle - 0.5)*c_tper
let to = c_tfirst + (c_settle + c_averaged - 0.5)*c_tper
meas tran idd_avg avg i(vdd_src) from=$&from to=$&to
let idd_ma = -1000*idd_avg
echo "idd_ma = $&idd_ma"

* record the codes for the post step
let d0 = v(dout0)
let d1 = v(dout1)
let d2 = v(dout2)
let vin = 0*time + c_vin
let tfirst = 0*time + c_tfirst
let tper = 0*time + c_tper
let vhigh = 0*time + c_vhigh
let settle = 0*time + c_settle
let averaged = 0*time + c_averaged
wrdata codes.dat d0 d1 d2 vin tfirst tper vhigh settle averaged
.endc
