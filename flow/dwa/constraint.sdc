# DWA timing

set clk_period 15.625
set high 7.656

create_clock -name clk_cmp -period $clk_period -waveform [list 0 $high] [get_ports clk]

# comparator flash
# The SR latches of the flash change 1.0 ns after the rising edge at the slowest corner and
# 0.13 ns at ff_cold. rst_n is given the same window.
set inputs [list [get_ports {thermo[*]}] [get_ports rst_n]]
set_input_delay -max 1.0 -clock clk_cmp $inputs
set_input_delay -min 0.13 -clock clk_cmp $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# DAC selection
# sel must settle before the falling edge of clk_cmp, less the 0.3 ns of the phase-2 gating in
# the DAC drivers, so the thermometer and pointer paths to sel are timed against the high half.
set_output_delay 0.3 -clock clk_cmp -clock_fall [get_ports {sel[*]}]

# output code
# dout is taken on the next rising edge.
set_output_delay 0.3 -clock clk_cmp [get_ports {dout[*]}]

set_load 0.023 [all_outputs]

# library and wire margin
set_timing_derate -early 0.95
set_timing_derate -late 1.05
