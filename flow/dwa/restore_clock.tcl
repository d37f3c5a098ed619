# Restore the clock after global routing

# The stock write_ref_sdc.tcl redefines the clock with its period alone, which puts the falling
# edge back at 7.8125 ns for every later step. Read the constraints again to keep 7.656 ns.
source $::env(DWA_SDC)
set_propagated_clock [all_clocks]
