# ESTRAB build and checks

CONFIG := signoff/estrab.toml
CORNER ?= tt
BENCH ?= cal
JOBS ?= 4
SAMPLES ?= 40
PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
export TMPDIR ?= /tmp

.PHONY: all rtl cal sim trim signoff test crossings clean logic flow flow-png

all: rtl layout extracted

# compiled search logic for d_cosim
rtl: build/rtl/estrab_cal.vvp

build/rtl/estrab_cal.vvp: rtl/estrab_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# drawn blocks
DRAWN := estrab_input estrab_fold estrab_bias estrab_output
.PHONY: layout
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/arrays.py
	$(LAYOUT_PYTHON) layout/$*.py

# extracted drawn blocks, parallel fingers merged, for the buffer's benches
# Each finger of the extraction is an instance of its own, and the simulator expands every
# instance in every run, so identical fingers are joined into one instance with m and mult.
.PHONY: extracted
extracted: layout
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell -j 1 > build/extracted_$$cell.log 2>&1 || { cat build/extracted_$$cell.log; exit 1; }; \
	  $(PYTHON) layout/fingers.py $$cell || exit 1; \
	done

# pictures of the drawn blocks
.PHONY: layout-png
layout-png: layout
	for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/plot_layout.py $$cell || exit 1; done

# calibration transient at one corner
cal: rtl
	signoff sim $(CONFIG) cal --corner $(CORNER)

# any bench at one corner
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# trim bench over mismatch samples at one corner
trim:
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS)

# whole sign-off run
signoff: rtl
	signoff run $(CONFIG)

# each block's shortest bench at the crossings, outside CI
crossings: rtl layout
	$(PYTHON) crossings/run.py -j $(JOBS)

# search logic bench in Icarus
logic:
	$(PYTHON) benches/logic.py

# OpenROAD flow on the search logic
flow:
	$(PYTHON) flow/run.py --work build/flow

# picture of the routed search logic
flow-png:
	$(LAYOUT_PYTHON) flow/layout_png.py --run "make flow"

# datasheet plots and table from the last sign-off runs
# PLOT_ARGS can point one bench at a signoff sim run, for example
# PLOT_ARGS="--runs loop=build/signoff/estrab.sim.loop".
.PHONY: plots datasheet
PLOT_ARGS ?=
plots:
	$(PYTHON) doc/plots.py $(PLOT_ARGS)

datasheet: plots

# the project's own tests
test: rtl
	bash tests/rtl_check.sh
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
