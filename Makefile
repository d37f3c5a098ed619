# Gazrel

SIGNOFF ?= signoff
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# post steps of the benches run python3 from the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build typ test pytest signoff tools clean layout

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
