# Funistim build

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl decks check-decks test typical trim layout layout-picture plots signoff crossings clean

all: rtl decks

# Compile the controller for d_cosim
rtl: build/rtl/ctrl_cosim.vvp

build/rtl/ctrl_cosim.vvp: rtl/funistim_ctrl.sv benches/ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ benches/ctrl_cosim.sv rtl/funistim_ctrl.sv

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

# Datasheet plots from a whole run's spec folder (needs matplotlib)
RUN ?= build/signoff/funistim/spec
plots:
	$(PYTHON) -m funistim.plots --run $(RUN) --out doc

test:
	$(PYTHON) -m pytest -q tests

# Run the whole driver at typical
typical: rtl
	signoff sim signoff/funistim.toml function --corner tt

# Trim the extracted driver at one corner (make trim CORNER=slow_cold)
CORNER ?= tt
trim: rtl layout
	signoff sim signoff/funistim.toml trim --corner $(CORNER) --out build/trim_$(CORNER) -j 1

signoff: rtl layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# Run each block's shortest bench at the crossings of the ranges (outside CI)
CROSSINGS := ss_cold,ff_hot_low,ss_low_rc,ff_high_rc
crossings: rtl
	signoff sim crossings/crossings.toml bias_start droop buffer_ac vi_ac bridge --corner $(CROSSINGS) --schematic --out build/crossings -j 2
