# DWA on sg13g2_stdcell

export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM = ihp-sg13g2

export DWA_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(DWA_ROOT)/rtl/dwa.sv
export SDC_FILE = $(DWA_FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# time both library corners in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The core must hold the TopMetal ring and its first stripes, so it is far larger than the cells.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 25 25 105 105
export PLACE_DENSITY = 0.4

# clock tree
# sg13g2 Liberty limits fanout to 8, and the tree is bound by it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

export USE_FILL = 1

# keep the clock's waveform past global routing
export DWA_SDC := $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(DWA_FLOW_DIR)restore_clock.tcl
