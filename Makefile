PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/halbit.toml

.PHONY: all build typical corners mc stress test layout sta datasheet tables clean

all: build

build: build/sequencer/sequencer.spice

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

layout sta datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 2

clean:
	rm -rf build
