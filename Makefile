# Funistim build

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl gate decks check-decks test typical trim layout layout-picture plots tables signoff crossings low-codes clean

all: rtl gate decks

# Compile the controller for d_cosim
rtl: build/rtl/ctrl_cosim.vvp

build/rtl/ctrl_cosim.vvp: rtl/funistim_ctrl.sv benches/ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ benches/ctrl_cosim.sv rtl/funistim_ctrl.sv

# Route the controller with the stock flow
FLOW_RESULTS := build/flow/results/sky130hd/funistim_ctrl/base
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

$(FLOW_RESULTS)/6_final.v: rtl/funistim_ctrl.sv flow/config.mk flow/constraint.sdc flow/timing.tcl flow/run.sh
	rm -rf build/flow
	bash flow/run.sh

# Compile the routed netlist for d_cosim
gate: build/gate/ctrl_cosim.vvp

# Give the cell models the ten-nanosecond tick of the co-simulation, because
# their 1 ps precision would let a rejected analog step reverse Icarus time.
build/gate/cells.v: $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
	mkdir -p build/gate
	sed 's|`timescale 1ns / 1ps|`timescale 10ns / 10ns|' $^ > $@

# Check the netlist with the sequencer testbench first, because zero-delay
# models race if the clock tree ever reaches one register a step late.
build/gate/ctrl_cosim.vvp: $(FLOW_RESULTS)/6_final.v build/gate/cells.v benches/ctrl_cosim.sv benches/sequencer_tb.sv
	iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY= -o build/gate/sequencer_tb.vvp benches/sequencer_tb.sv build/gate/cells.v $<
	vvp -n build/gate/sequencer_tb.vvp | tee build/gate/sequencer.log
	grep -q '^failures = 0$$' build/gate/sequencer.log
	iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY= -o $@ benches/ctrl_cosim.sv build/gate/cells.v $<

# Write the generated whole-driver decks
decks:
	$(PYTHON) -m funistim.decks

# Fail when a committed deck differs from its generator
check-decks:
	rm -rf build/decks && mkdir -p build/decks
	$(PYTHON) -m funistim.decks build/decks
	for deck in build/decks/*.sp; do cmp $$deck benches/$$(basename $$deck) || exit 1; done

# Draw the core from the cell netlists, with Magic's device cells under build/magic
layout:
	@command -v magic >/dev/null || { echo "layout: Magic is not on PATH" >&2; exit 1; }
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null \
		|| { echo "layout: $(KLAYOUT_PYTHON) cannot import klayout.db, set KLAYOUT_PYTHON" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/core.py --out build/gds --work build/magic

# Picture of the drawn core for the README
layout-picture: layout
	$(KLAYOUT_PYTHON) layout/render.py --gds build/gds --out doc/core_layout.png

# Results tables of a whole run into the README and the datasheet
LABEL ?= the last signoff run in build/signoff/funistim
tables:
	$(PYTHON) -m funistim.tables --run $(dir $(RUN)) --label "$(LABEL)" README.md doc/datasheet.md

# Datasheet plots from a whole run's spec folder (needs matplotlib)
RUN ?= build/signoff/funistim/spec
plots:
	$(PYTHON) -m funistim.plots --run $(RUN) --out doc

test:
	$(PYTHON) -m pytest -q tests

# Run the whole driver at typical
typical: gate
	signoff sim signoff/funistim.toml function --corner tt

# Trim the extracted driver at one corner (make trim CORNER=slow_cold)
CORNER ?= tt
trim: gate layout
	signoff sim signoff/funistim.toml trim --corner $(CORNER) --out build/trim_$(CORNER) -j 1

signoff: gate layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# Codes 1 to 3 in the offset bench's 30 mismatch samples (outside CI)
JOBS ?= 3
low-codes: gate layout
	signoff sim records/low_codes.toml offset --corner tt --samples 30 --out build/low_codes -j $(JOBS) | tee build/low_codes.log

# Run each block's shortest bench at the crossings of the ranges (outside CI)
CROSSINGS := ss_cold,ff_hot_low,ss_low_rc,ff_high_rc
crossings: rtl
	signoff sim crossings/crossings.toml bias_start droop buffer_ac vi_ac bridge --corner $(CROSSINGS) --schematic --out build/crossings -j 2
