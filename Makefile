# ---------------------------------------------------------------------------
# Makefile    build, benches and tests of dumrdr
# ---------------------------------------------------------------------------

CONFIG  := signoff/dumrdr.toml
CORNER  ?= typ
BENCH   ?= frame
PYTHON  ?= python3

.PHONY: all rtl gmid layout layout-plots frame sim signoff crossings timing-plot test clean

all: rtl

# ---------------------------------------------------------------------------
# Sequencer for d_cosim
# ---------------------------------------------------------------------------

rtl: build/rtl/sequencer.vvp build/rtl/controls_single.sp build/rtl/controls_held.sp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -s sequencer -o $@ $<

# Sequencer transitions for the benches that run without co-simulation
build/rtl/controls_single.sp: rtl/sequencer.sv rtl/controls.sv dumrdr/controls.py
	$(PYTHON) -m dumrdr.controls --out $@ --start-ns 5000 --stop-ns 6000 --end-ns 190000 rtl/sequencer.sv rtl/controls.sv

build/rtl/controls_held.sp: rtl/sequencer.sv rtl/controls.sv dumrdr/controls.py
	$(PYTHON) -m dumrdr.controls --out $@ --start-ns 5000 --stop-ns 500000 --end-ns 500000 rtl/sequencer.sv rtl/controls.sv

# ---------------------------------------------------------------------------
# Sizing tables
# ---------------------------------------------------------------------------

gmid:
	$(PYTHON) -m dumrdr.gmid --out doc/gmid --work build/gmid

# ---------------------------------------------------------------------------
# Layout of the drawn core
# ---------------------------------------------------------------------------

PYTHON_EXE  ?= /opt/eda/bin/python3
CORE_CELLS  := pixel colload dssample
CORE_GDS    := $(CORE_CELLS:%=build/gds/%.gds)
CORE_PLOTS  := $(CORE_CELLS:%=doc/layout_%.png)

layout: $(CORE_GDS)

# One run draws every cell, because the kit's PCells must not be built in
# parallel.
$(CORE_GDS) &: layout/core.py
	$(PYTHON_EXE) layout/core.py build/gds $(CORE_CELLS)

layout-plots: $(CORE_PLOTS)

$(CORE_PLOTS) &: layout/core.py
	$(PYTHON_EXE) layout/core.py build/gds $(CORE_CELLS) --png-dir doc

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# Whole column reading its decade ladder at typical
frame: rtl
	signoff sim $(CONFIG) frame --corner typ

sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Block benches at the crossed corners
# ---------------------------------------------------------------------------
# Run once by hand before the corners are closed, never in CI. Each bench runs
# alone at each corner, so one ngspice process is busy at a time.

CROSSINGS_CONFIG  := benches/crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS_CORNERS := slow_hot fast_cold_low passives_wcs passives_bcs
CROSSINGS_BENCHES := transfer settle dsstage stability rowline powerup coupling

crossings:
	mkdir -p $(CROSSINGS_DIR)
	set -e; for corner in $(CROSSINGS_CORNERS); do \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner \
	    --out $(CROSSINGS_DIR)/$$corner -j 2 > $(CROSSINGS_DIR)/$$corner.txt 2>&1 \
	    || { cat $(CROSSINGS_DIR)/$$corner.txt; exit 1; }; \
	  cat $(CROSSINGS_DIR)/$$corner.txt; \
	done

# ---------------------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------------------

timing-plot: doc/timing_rows.png

doc/timing_rows.png: rtl/sequencer.sv rtl/controls.sv dumrdr/controls.py dumrdr/timing.py
	$(PYTHON) -m dumrdr.timing --out $@ rtl/sequencer.sv rtl/controls.sv

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
