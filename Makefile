SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/halbit.toml

.PHONY: all build typical corners crossings mc stress rise test layout layout_plots sta datasheet tables clean

all: build

GDS := build/gds/bitcell.gds build/gds/array.gds

build: build/sequencer/sequencer.spice build/sequencer/sequencer_cosim.vvp cells/array.spice benches/macro.sp benches/address.sp \
	benches/power.sp benches/stress.sp benches/stress_sequencer.sp benches/field.sp benches/offset.sp \
	benches/array_split.sp $(GDS)

cells/array.spice cells/array_wires.spice &: scripts/make_array.py
	$(PYTHON) scripts/make_array.py

benches/array_split.sp: scripts/make_array_bench.py scripts/make_array.py
	$(PYTHON) scripts/make_array_bench.py

$(GDS) &: layout/draw_array.py
	$(PYTHON) layout/draw_array.py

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

# the records of doc/crossings.rst, outside CI; scripts/crossings.toml adds the corners with
# passives opposite to the transistors. Every run goes ahead, and the target fails at the end
# if any row was missed, which hold_snm_rise always is.
CROSSING_BENCHES := column header decay powerup field model
crossings: build
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ss --at vdd=1.62 --at temp=-40 \
	    --out build/crossings/ss_cold || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ff --at vdd=1.62 --at temp=100 \
	    --out build/crossings/ff_low_supply || status=1; \
	$(SIGNOFF) sim scripts/crossings.toml $(CROSSING_BENCHES) --corner ff_rc_high \
	    --out build/crossings/ff_rc_high || status=1; \
	$(SIGNOFF) sim scripts/crossings.toml $(CROSSING_BENCHES) --corner ss_rc_low \
	    --out build/crossings/ss_rc_low || status=1; \
	$(SIGNOFF) sim $(CONFIG) header --corner tt,ss,ff,write_cold,read_hot --at vdd=1.62,1.98 \
	    --at vstress=2.375,2.625 --out build/crossings/header_supplies || status=1; \
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt,ss,ff,write_cold,read_hot --at vdd=1.62,1.98 \
	    --at vstress=2.375,2.625 --out build/crossings/powerup_supplies || status=1; \
	exit $$status

# the records of the hold_snm_rise attempts, outside CI
RISE_PULLDOWNS := 2.0/0.5 3.0/0.5 1.0/0.35 0.42/0.15
rise:
	for corner in tt ss ff write_cold read_hot; do \
	    $(PYTHON) scripts/hold_snm_rise.py --corner $$corner || exit 1; \
	    for pulldown in $(RISE_PULLDOWNS); do \
	        $(PYTHON) scripts/hold_snm_rise.py --corner $$corner --pulldown $$pulldown || exit 1; \
	    done; \
	done

# Sign-off runs one simulation a core, and no more than the free memory holds: 2.6 GB a
# replayed whole-macro run, 4.4 GB for the one run with the sequencer as transistors, and 2 GB
# for the pytest run beside it.
CORES := $(shell nproc)
MEMORY_MB := $(shell awk '/^MemAvailable:/ {print int($$2 / 1024)}' /proc/meminfo)
SIGNOFF_JOBS ?= $(shell jobs=$$(( ($(MEMORY_MB) - 4400 - 2000) / 2600 + 1 )); [ $$jobs -gt $(CORES) ] && jobs=$(CORES); [ $$jobs -lt 1 ] && jobs=1; echo $$jobs)

# The drawn blocks' own configurations run one simulation at a time after pytest, on the core
# that pytest leaves, while the macro's configuration takes the others.
DRAWN_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

test: build
	@echo "make test: $(CORES) cores, $(MEMORY_MB) MB free, sign-off runs $(SIGNOFF_JOBS) at once"
	@status=0; rm -f build/*.status; \
	{ $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1; echo $$? > build/pytest.status; \
	  for config in $(DRAWN_CONFIGS); do \
	      name=$$(basename $$config .toml); \
	      $(SIGNOFF) run $$config -j 1 > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.status; \
	  done; } & side=$$!; \
	set -o pipefail; $(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS) 2>&1 | tee build/halbit.signoff.log || status=1; \
	wait $$side; \
	echo "pytest:"; cat build/pytest.log; [ "$$(cat build/pytest.status)" = 0 ] || status=1; \
	for config in $(DRAWN_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "$$name sign-off:"; cat build/$$name.signoff.log; [ "$$(cat build/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

tables:
	$(PYTHON) scripts/tables.py

# the bitcell and the array drawn, then judged in their own configuration: DRC in Magic and
# KLayout, LVS, extraction and the array's row, about 1.5 minutes on 3 cores
layout: $(GDS) benches/array_split.sp
	$(SIGNOFF) run signoff/array.toml

layout_plots: $(GDS)
	$(PYTHON) layout/plot_layout.py --pdk-root $(or $(PDK_ROOT),/opt/pdk)

sta datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 2

clean:
	rm -rf build
