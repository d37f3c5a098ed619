* DWA logic in d_cosim

.subckt dwa_cosim clk rst_n thermo0 thermo1 thermo2 thermo3 thermo4 thermo5 thermo6 sel0 sel1 sel2 sel3 sel4 sel5 sel6 dout0 dout1 dout2 vdd vss

* The library is named by an absolute path because d_cosim hands its name straight to
* dlopen, which looks in the working folder (signoff's run folder) and not in ngspice's
* sourcepath. signoff replaces $ROOT with the project root when it reads this file.
* For a plain ngspice run, substitute it by hand (sed "s|\$ROOT|$PWD|").

* inputs at half the supply
* Every event time becomes an analog time point, so the delays are real gate delays, never a
* picosecond apart. The input gate takes 0.1 ns and the core 0.35 ns of each path below.
ain [%vd(clk vss) %vd(rst_n vss) %vd(thermo6 vss) %vd(thermo5 vss) %vd(thermo4 vss) %vd(thermo3 vss)
+ %vd(thermo2 vss) %vd(thermo1 vss) %vd(thermo0 vss)]
+ [d_clk d_rst_n d_thermo6 d_thermo5 d_thermo4 d_thermo3 d_thermo2 d_thermo1 d_thermo0] dwa_in
.model dwa_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* thermometer sampled once a cycle
* d_cosim hands every change of the core's outputs to XSPICE through one call a time step, and
* when two thermometer bits reach it at different times within one analog step, the second
* batch of outputs clears the change flag of the first, and that sel change is lost for good.
* The preamplified comparators decide tens of picoseconds apart, and the loop then ran on a
* stale sel (doc/notes/dwa_cosim_sampling.rst). Each bit is therefore taken into a flip-flop
* 1.0 ns after clk_cmp, the longest comparator delay of the timing budget, so that all seven
* change at one instant. The register still counts the decision held in the latches at the
* clock edge.
asclk d_clk d_sclk dwa_wait
.model dwa_wait d_buffer rise_delay=0.9n fall_delay=0.9n input_load=1f
asth0 d_thermo0 d_sclk NULL NULL d_sthermo0 NULL dwa_sample
asth1 d_thermo1 d_sclk NULL NULL d_sthermo1 NULL dwa_sample
asth2 d_thermo2 d_sclk NULL NULL d_sthermo2 NULL dwa_sample
asth3 d_thermo3 d_sclk NULL NULL d_sthermo3 NULL dwa_sample
asth4 d_thermo4 d_sclk NULL NULL d_sthermo4 NULL dwa_sample
asth5 d_thermo5 d_sclk NULL NULL d_sthermo5 NULL dwa_sample
asth6 d_thermo6 d_sclk NULL NULL d_sthermo6 NULL dwa_sample
.model dwa_sample d_dff clk_delay=10p rise_delay=10p fall_delay=10p set_delay=10p reset_delay=10p ic=0

* RTL with the register delay
* The routed delays of the flow made the whole modulator lose its feedback, so these hand
* figures stay until that is understood (doc/notes/dwa_cosim_delays.rst).
* The first entry of each list is the most significant bit of the wrapper's vector. The core
* delay and the input gate make up the clock-to-output of sg13g2_dfrbp_1 in the slow
* sg13g2_stdcell library (1.08 V, 125 C) at 23 fF, so dout needs no further buffer.
acore [d_clk d_rst_n d_sthermo6 d_sthermo5 d_sthermo4 d_sthermo3 d_sthermo2 d_sthermo1 d_sthermo0]
+ [z_sel6 z_sel5 z_sel4 z_sel3 z_sel2 z_sel1 z_sel0 d_dout2 d_dout1 d_dout0] dwa_logic
.model dwa_logic d_cosim simulation="$ROOT/build/dwa_cosim.so" delay=0.35n

* thermometer to sel
* About nine gate levels (popcount, then the rotation) at 0.3 to 0.36 ns each, from the
* xor2, nand2 and mux2 tables of the same library at 23 fF, 3.0 ns in all with the input gate
* and the core. A pointer change after the clock edge takes the same delay, and a thermometer
* change takes it after the sampling instant.
asel0 z_sel0 d_sel0 dwa_path
asel1 z_sel1 d_sel1 dwa_path
asel2 z_sel2 d_sel2 dwa_path
asel3 z_sel3 d_sel3 dwa_path
asel4 z_sel4 d_sel4 dwa_path
asel5 z_sel5 d_sel5 dwa_path
asel6 z_sel6 d_sel6 dwa_path
.model dwa_path d_buffer rise_delay=2.55n fall_delay=2.55n input_load=1f

* outputs from 0 to the supply
* Edges as the output transition of sg13g2_buf_2 into 23 fF in the slow library.
aout [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_dout0 d_dout1 d_dout2]
+ [%vd(sel0 vss) %vd(sel1 vss) %vd(sel2 vss) %vd(sel3 vss) %vd(sel4 vss) %vd(sel5 vss) %vd(sel6 vss)
+ %vd(dout0 vss) %vd(dout1 vss) %vd(dout2 vss)] dwa_out
.model dwa_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.16n t_fall=0.16n

.ends dwa_cosim
