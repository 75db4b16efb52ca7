SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/halbit.toml

.PHONY: all build typical corners mc stress test layout sta datasheet tables clean

all: build

build: build/sequencer/sequencer.spice cells/array.spice benches/macro.sp

cells/array.spice: scripts/make_array.py
	$(PYTHON) scripts/make_array.py

benches/macro.sp benches/power.sp: scripts/make_benches.py
	$(PYTHON) scripts/make_benches.py

build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build/sequencer
	yosys -q -c scripts/synth_sequencer.tcl

typical: build
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

corners: build
	$(SIGNOFF) sim $(CONFIG) macro column stress

mc: build
	$(SIGNOFF) sim $(CONFIG) population --samples 5

stress:
	$(PYTHON) -m halbit.stress --shift 40mV --step 20mV

test: build
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    set -o pipefail; $(SIGNOFF) run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

layout sta datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 2

clean:
	rm -rf build
