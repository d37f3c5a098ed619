# Gazrel

SIGNOFF ?= signoff
RUN ?= make $@ on commit $(shell git rev-parse --short HEAD 2>/dev/null)
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# post steps of the benches run python3 from the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build typ corners crossings test pytest signoff tools clean layout model

all: build

# check the tools and the kit
tools:
	@for tool in ngspice verilator $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool not found on PATH" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || { echo "error: ihp-sg13g2 not found under $$PDK_ROOT" >&2; exit 1; }

# make the Python environment
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

include mk/dwa.mk

build: tools $(VENV)/ready $(DWA_COSIM)

# run the whole modulator at 27 C and 1.2 V
# mk/typ.toml repeats the two benches with looser time limits than CI, so that a loaded machine
# still finishes. Both take about 47 minutes together (doc/notes/cpu_time.rst).
typ: build
	$(SIGNOFF) sim mk/typ.toml mod_dc --corner tt --at vin=0 --out build/typ/dc
	$(SIGNOFF) sim mk/typ.toml mod_sine --corner tt --out build/typ/sine

# whole modulator and flash mismatch at the four corners, outside CI
# mod_sine runs at every corner, so this takes about an hour on 8 cores.
corners: build
	rm -rf build/corners
	$(SIGNOFF) sim mk/corners.toml mod_dc --out build/corners/dc
	$(SIGNOFF) sim mk/corners.toml mod_sine --out build/corners/sine
	$(SIGNOFF) sim mk/corners.toml comp_offset --corner tt --samples 30 --out build/corners/offset
	python3 doc/make_runs.py --title "Corner figures" build/corners/dc/spec/values.csv \
	  build/corners/sine/spec/values.csv build/corners/offset/spec/values.csv \
	  "$(RUN)" > doc/corners.rst

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: build
	rm -rf build/crossings
	failed=""; \
	for bench in clkgen_timing int1_step int1_loop int2_loop comp_offset; do \
	  $(SIGNOFF) sim mk/crossings.toml $$bench --samples 0 --out build/crossings/$$bench || failed="$$failed $$bench"; \
	done; \
	python3 doc/make_runs.py --title "Crossing figures" build/crossings/*/spec/values.csv \
	  "$(RUN)" > doc/crossings.rst || exit 1; \
	test -z "$$failed" || { echo "crossings: a run gave no figure in$$failed" >&2; exit 1; }

# model bench at one corner, for example make model CORNER=ss_hot
CORNER ?= tt
model: build
	rm -rf build/model/$(CORNER)
	$(SIGNOFF) sim signoff/gazrel.toml model --corner $(CORNER) --out build/model/$(CORNER) > build/model_$(CORNER).log 2>&1 \
	  || { tail -20 build/model_$(CORNER).log >&2; exit 1; }
	@grep -E "^(sndr_db|settling_dbfs|thermal_dbfs) = |^note: " build/model/$(CORNER)/spec/model/$(CORNER)/command.log

# draw integrator 1 with the kit's device generators; make layout also signs it off alone
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/int1.mag: layout/int1.tcl
	@command -v magic >/dev/null || { echo "error: magic not found on PATH" >&2; exit 1; }
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl < /dev/null > build/int1_layout.log 2>&1 \
	  || { tail -20 build/int1_layout.log >&2; exit 1; }
	@grep "^row\|^int1:" build/int1_layout.log
	@test -f $@ || { echo "error: layout/int1.tcl wrote no build/layout/int1.mag" >&2; exit 1; }

# merge the parallel fingers of Magic's netlist of integrator 1 for the whole-modulator benches
build/layout/int1.merged.spice: build/layout/int1.mag layout/merge_fingers.py
	$(SIGNOFF) extract signoff/int1.toml int1
	python3 layout/merge_fingers.py build/extracted/int1.spice $@

layout: tools build/layout/int1.mag
	$(SIGNOFF) run signoff/int1.toml

pytest: $(VENV)/ready
	python3 -m pytest -v tests

# sign off every configuration, then list what is still open
signoff: build build/layout/int1.mag
	@test -n "$(CONFIGS)" || { echo "error: no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

clean:
	rm -rf build/signoff build/dwa build/layout build/extracted
