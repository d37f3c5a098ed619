# DWA logic for d_cosim

DWA_COSIM := build/dwa_cosim.so
DWA_SOURCES := spice/dwa_cosim.v rtl/dwa.sv

.PHONY: dwa dwa-clean

dwa: $(DWA_COSIM)

# Verilate and link in a scratch folder, because vlnggen writes its library
# and object folder into the current one and always exits with status 0.
$(DWA_COSIM): $(DWA_SOURCES)
	@echo "dwa: building $@ with ngspice vlnggen"
	rm -rf build/dwa
	mkdir -p build/dwa
	cd build/dwa && ngspice vlnggen $(addprefix ../../,$(DWA_SOURCES)) > vlnggen.log 2>&1
	@test -f build/dwa/dwa_cosim.so || { tail -20 build/dwa/vlnggen.log >&2; echo "error: vlnggen made no library (build/dwa/vlnggen.log)" >&2; exit 1; }
	cp build/dwa/dwa_cosim.so $@

dwa-clean:
	rm -rf build/dwa $(DWA_COSIM)

clean: dwa-clean

# DWA testbenches and flow
# Each writes only into its run folder, signoff's own or build/dwa_run by hand.
DWA_RUN ?= $(or $(SIGNOFF_DIR),build/dwa_run)
DWA_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
DWA_GATES := $(DWA_RUN)/results/ihp-sg13g2/dwa/base/1_2_yosys.v
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: dwa_tb dwa_reset dwa_flow dwa_gates

dwa_tb:
	@command -v iverilog >/dev/null || { echo "error: iverilog not found on PATH" >&2; exit 1; }
	mkdir -p $(DWA_RUN)
	$(IVERILOG) -o $(DWA_RUN)/dwa_tb.vvp rtl/dwa.sv rtl/dwa_tb.sv
	vvp -n $(DWA_RUN)/dwa_tb.vvp

# synthesize with the flow's own Yosys step
dwa_gates:
	mkdir -p $(DWA_RUN)
	$(MAKE) -C $(FLOW_HOME) DWA_ROOT=$(CURDIR) WORK_HOME=$(abspath $(DWA_RUN)) \
	  DESIGN_CONFIG=$(CURDIR)/flow/dwa/config.mk synth > $(DWA_RUN)/synth.log 2>&1 \
	  || { tail -20 $(DWA_RUN)/synth.log >&2; echo "error: synthesis failed ($(DWA_RUN)/synth.log)" >&2; exit 1; }
	@test -s $(DWA_GATES) || { echo "error: synthesis wrote no $(DWA_GATES)" >&2; exit 1; }

# run the reset test on the RTL, then on the gates
dwa_reset: dwa_gates
	@command -v iverilog >/dev/null || { echo "error: iverilog not found on PATH" >&2; exit 1; }
	@test -f $(DWA_CELLS)/sg13g2_stdcell.v || { echo "error: no sg13g2_stdcell Verilog in $(DWA_CELLS)" >&2; exit 1; }
	$(IVERILOG) -o $(DWA_RUN)/reset_rtl.vvp rtl/dwa.sv rtl/dwa_reset_tb.sv
	@echo "dwa_reset: RTL"
	vvp -n $(DWA_RUN)/reset_rtl.vvp
	iverilog -g2012 -o $(DWA_RUN)/reset_gates.vvp $(DWA_CELLS)/sg13g2_udp.v $(DWA_CELLS)/sg13g2_stdcell.v \
	  $(DWA_GATES) rtl/dwa_reset_tb.sv > $(DWA_RUN)/reset_gates.log 2>&1 \
	  || { tail -20 $(DWA_RUN)/reset_gates.log >&2; exit 1; }
	@echo "dwa_reset: synthesized netlist $(notdir $(DWA_GATES)) on the kit's cell models"
	vvp -n $(DWA_RUN)/reset_gates.vvp

dwa_flow:
	flow/dwa/run.sh $(DWA_RUN)

# supply current of the routed DWA at transistor level, outside CI
# It routes the block afresh in build/dwa_current and takes about half an hour of one core.
DWA_CURRENT := build/dwa_current
DWA_ROUTED := $(DWA_CURRENT)/results/ihp-sg13g2/dwa/base

.PHONY: dwa_current

dwa_current:
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" || { echo "error: ihp-sg13g2 not found under $(PDK_ROOT)" >&2; exit 1; }
	rm -rf $(DWA_CURRENT)
	flow/dwa/run.sh $(DWA_CURRENT)
	python3 benches/dwa_netlist.py $(DWA_ROUTED)/6_final.v \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
	  $(DWA_CURRENT)/dwa_gates.spice --spef $(DWA_ROUTED)/6_final.spef
	python3 benches/dwa_codes.py $(DWA_CURRENT)/dwa_codes.sp | tee $(DWA_CURRENT)/codes.log
	cp benches/dwa_current.sp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(DWA_CURRENT)/
	cd $(DWA_CURRENT) && PDK=ihp-sg13g2 ngspice -b dwa_current.sp > dwa_current.log 2>&1 \
	  || { tail -20 dwa_current.log >&2; echo "error: ngspice failed ($(DWA_CURRENT)/dwa_current.log)" >&2; exit 1; }
	python3 benches/dwa_current_check.py $(DWA_CURRENT)/dwa_current.log $(DWA_CURRENT)/codes.log
