SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/halbit.toml

.PHONY: all build typical corners mc stress test layout sta datasheet tables clean

all: build

build: build/sequencer/sequencer.spice build/sequencer/sequencer_cosim.vvp cells/array.spice benches/macro.sp benches/address.sp \
	benches/power.sp benches/stress.sp benches/stress_sequencer.sp benches/field.sp benches/offset.sp

cells/array.spice: scripts/make_array.py
	$(PYTHON) scripts/make_array.py

benches/offset.sp: scripts/make_offset_bench.py
	$(PYTHON) scripts/make_offset_bench.py

# the macro benches replay the sequencer's outputs from an Icarus run of its gate netlist
benches/macro.sp benches/address.sp benches/power.sp: scripts/make_benches.py build/sequencer/sequencer.v benches/sequencer_cosim.v
	$(PYTHON) scripts/make_benches.py

build/sequencer/sequencer.spice build/sequencer/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/sequencer_spice.py
	mkdir -p build/sequencer
	yosys -q -c scripts/synth_sequencer.tcl

# the gate netlist as logic for the normal-mode benches (d_cosim)
KIT_VERILOG = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build/sequencer/sequencer_cosim.vvp: build/sequencer/sequencer.v benches/sequencer_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sequencer_cosim -o $@ \
	    $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $^

# the stress benches replay the same netlist on each schedule's pins
benches/stress.sp benches/stress_sequencer.sp benches/field.sp: scripts/make_stress_benches.py scripts/make_benches.py \
	halbit/sequence.py build/sequencer/sequencer.v benches/sequencer_cosim.v
	$(PYTHON) scripts/make_stress_benches.py

typical: build
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

corners: build
	$(SIGNOFF) sim $(CONFIG) macro column stress

mc: build
	$(SIGNOFF) sim $(CONFIG) population --samples 5

stress:
	$(PYTHON) -m halbit.stress --shift 40mV --step 20mV

# Sign-off runs one simulation a core, and no more than the free memory holds: 2.6 GB a
# replayed whole-macro run, 4.4 GB for the one run with the sequencer as transistors, and 2 GB
# for the pytest run beside it.
CORES := $(shell nproc)
MEMORY_MB := $(shell awk '/^MemAvailable:/ {print int($$2 / 1024)}' /proc/meminfo)
SIGNOFF_JOBS ?= $(shell jobs=$$(( ($(MEMORY_MB) - 4400 - 2000) / 2600 + 1 )); [ $$jobs -gt $(CORES) ] && jobs=$(CORES); [ $$jobs -lt 1 ] && jobs=1; echo $$jobs)

test: build
	@echo "make test: $(CORES) cores, $(MEMORY_MB) MB free, sign-off runs $(SIGNOFF_JOBS) at once"
	@status=0; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    set -o pipefail; $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) 2>&1 | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	done; \
	wait $$tests || status=1; \
	echo "pytest:"; cat build/pytest.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

tables:
	$(PYTHON) scripts/tables.py

layout sta datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 2

clean:
	rm -rf build
