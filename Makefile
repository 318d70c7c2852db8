# ESTRAB build and checks

CONFIG := signoff/estrab.toml
CORNER ?= tt
BENCH ?= cal
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all rtl cal sim signoff test clean

all: rtl

# compiled search logic for d_cosim
rtl: build/rtl/estrab_cal.vvp

build/rtl/estrab_cal.vvp: rtl/estrab_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# drawn input stage
.PHONY: layout
layout: build/gds/estrab_input.gds

build/gds/estrab_input.gds: layout/estrab_input.py
	$(PYTHON_EXE) layout/estrab_input.py

# picture of the drawn input stage
.PHONY: layout-png
layout-png: build/gds/estrab_input.gds
	$(PYTHON_EXE) layout/plot_layout.py

# calibration transient at one corner
cal: rtl
	signoff sim $(CONFIG) cal --corner $(CORNER)

# any bench at one corner
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off run
signoff: rtl
	signoff run $(CONFIG)

# the project's own tests
test: rtl
	bash tests/rtl_check.sh
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
