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
# Digital block for d_cosim
# ---------------------------------------------------------------------------
# The co-simulated benches clock the block inside the co-simulation
# (rtl/bench/clocked.sv, rtl/bench/converter.sv).

RTL := rtl/sequencer.sv rtl/sar.sv

rtl: build/rtl/sequencer_clocked.vvp build/rtl/sar_clocked.vvp \
     build/rtl/controls_single.sp build/rtl/controls_held.sp build/rtl/controls_linear.sp \
     build/rtl/controls_test.sp

build/rtl/sequencer_clocked.vvp: $(RTL) rtl/bench/clocked.sv
	mkdir -p $(@D)
	iverilog -g2012 -s sequencer_clocked -o $@ $^

build/rtl/sar_clocked.vvp: rtl/sar.sv rtl/bench/converter.sv
	mkdir -p $(@D)
	iverilog -g2012 -s sar_clocked -o $@ $^

# Sequencer transitions for the benches that run without co-simulation
build/rtl/controls_single.sp: $(RTL) rtl/controls.sv dumrdr/controls.py
	$(PYTHON) -m dumrdr.controls --out $@ --start-ns 5000 --stop-ns 6000 --end-ns 190000 $(RTL) rtl/controls.sv

build/rtl/controls_held.sp: $(RTL) rtl/controls.sv dumrdr/controls.py
	$(PYTHON) -m dumrdr.controls --out $@ --start-ns 5000 --stop-ns 500000 --end-ns 500000 $(RTL) rtl/controls.sv

# A linear reset pass and the read pass after it, rows 0 to 4
build/rtl/controls_linear.sp: $(RTL) rtl/controls.sv dumrdr/controls.py
	$(PYTHON) -m dumrdr.controls --out $@ --rows 5 --lin --start-ns 5000 --stop-ns 6000 --end-ns 430000 $(RTL) rtl/controls.sv

# A lin-log test pass, then LIN and a linear test pass, rows 0 to 3
build/rtl/controls_test.sp: $(RTL) rtl/controls.sv dumrdr/controls.py
	$(PYTHON) -m dumrdr.controls --out $@ --rows 4 --mode --start-ns 5000 --stop-ns 6000 \
	    --lin-ns 36000 --restart-ns 38000 --restop-ns 39000 --end-ns 119000 $(RTL) rtl/controls.sv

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
# OpenROAD flow of the sequencer
# ---------------------------------------------------------------------------

FLOW_GDS  := build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds
FLOW_PLOT := doc/layout_sequencer.png

.PHONY: flow flow-plot

flow:
	$(PYTHON) flow/run.py --work build/flow

$(FLOW_GDS): $(RTL) flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/make_tracks.tcl flow/fastroute.tcl
	$(PYTHON) flow/run.py --work build/flow

flow-plot: $(FLOW_PLOT)

$(FLOW_PLOT): $(FLOW_GDS) flow/plot.py
	$(PYTHON_EXE) flow/plot.py $(FLOW_GDS) $@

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

# The datasheet's row table from a whole run of signoff/dumrdr.toml, which
# leaves its figures in build/signoff/dumrdr. RESULTS_RUN names the run.
RESULTS_DIR   ?= build/signoff/dumrdr
RESULTS_TABLE := doc/results_dumrdr.rst

.PHONY: results

results:
	$(PYTHON) -m dumrdr.results $(RESULTS_DIR)/spec/values.csv signoff/dumrdr.limits.toml $(CONFIG) \
	  --run "$(RESULTS_RUN)" --source "extracted core" --out $(RESULTS_TABLE) \
	  --note read_noise "at OUT, with OUT loaded by 1 pF"

# ---------------------------------------------------------------------------
# Sequencer testbench and reset test
# ---------------------------------------------------------------------------
# Each run prints its figure line on stdout and the rest of its log on
# stderr. A failed compile or run, or a missing figure line, stops make.

LOGIC_DIR ?= build/logic

.PHONY: logic-bench

logic-bench: $(LOGIC_DIR)/sequencer_tb.vvp $(LOGIC_DIR)/reset_tb.vvp
	for run in sequencer_tb:failures reset_tb:unknown_outputs; do \
	  bench=$${run%:*}; figure=$${run#*:}; log=$(LOGIC_DIR)/$$bench.log; \
	  vvp -n $(LOGIC_DIR)/$$bench.vvp > $$log 2>&1 \
	    || { cat $$log >&2; echo "logic-bench: $$bench failed to run" >&2; exit 1; }; \
	  grep -v "^$$figure = " $$log >&2; \
	  [ "$$(grep -cE "^$$figure = [0-9]+$$" $$log)" = 1 ] \
	    || { echo "logic-bench: $$bench printed no single $$figure line" >&2; exit 1; }; \
	  grep "^$$figure = " $$log; \
	done

$(LOGIC_DIR)/sequencer_tb.vvp: rtl/bench/sequencer_tb.sv rtl/bench/row_timing.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s sequencer_tb -o $@ $^

$(LOGIC_DIR)/reset_tb.vvp: rtl/bench/reset_tb.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s reset_tb -o $@ $^

# ---------------------------------------------------------------------------
# Block benches at the crossed corners
# ---------------------------------------------------------------------------
# Run once by hand before the corners are closed, never in CI. Two benches
# run side by side at each corner. The whole column's test pass runs at every
# crossing, and ff at 3.6 V and -40 C runs the loops and the test pass alone.

CROSSINGS_CONFIG  := benches/crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS_CORNERS := slow_hot fast_cold_low passives_wcs passives_bcs
CROSSINGS_BENCHES := transfer settle dsstage stability rowline powerup coupling testmode
CROSSINGS_LOOPS   := fast_cold_high
CROSSINGS_LOOP_BENCHES := stability testmode

crossings: rtl
	mkdir -p $(CROSSINGS_DIR)
	set -e; for run in $(CROSSINGS_CORNERS:%=%:all) $(CROSSINGS_LOOPS:%=%:loops); do \
	  corner=$${run%:*}; \
	  benches="$(CROSSINGS_BENCHES)"; [ "$${run#*:}" = all ] || benches="$(CROSSINGS_LOOP_BENCHES)"; \
	  signoff sim $(CROSSINGS_CONFIG) $$benches --corner $$corner \
	    --out $(CROSSINGS_DIR)/$$corner -j 2 > $(CROSSINGS_DIR)/$$corner.txt 2>&1 \
	    || { cat $(CROSSINGS_DIR)/$$corner.txt; exit 1; }; \
	  cat $(CROSSINGS_DIR)/$$corner.txt; \
	done

# ---------------------------------------------------------------------------
# Offset FPN over more samples
# ---------------------------------------------------------------------------
# The fpn bench over 120 fixed seeds at each corner, outside CI (about
# 360 runs of 35 s to 50 s on one core each), with its rows written as a
# datasheet table. FPN_RUN names the run in that table.

FPN_MANY_DIR     := build/fpn-many
FPN_MANY_SAMPLES ?= 120
FPN_MANY_TABLE   := doc/results_fpn_many.rst
FPN_ROWS         := fpn_lin fpn_log fpn_lin_raw fpn_log_raw
JOBS             ?= $(shell nproc)

.PHONY: fpn-many

fpn-many: rtl layout
	signoff sim $(CONFIG) fpn --corner typ,slow,fast --samples $(FPN_MANY_SAMPLES) -j $(JOBS) \
	  --out $(FPN_MANY_DIR) > $(FPN_MANY_DIR).log 2>&1 || { cat $(FPN_MANY_DIR).log; exit 1; }
	cat $(FPN_MANY_DIR).log
	$(PYTHON) -m dumrdr.results $(FPN_MANY_DIR)/spec/values.csv signoff/dumrdr.limits.toml \
	  --only $(FPN_ROWS) --run "$(FPN_RUN)" --source "extracted core" --out $(FPN_MANY_TABLE)

# The same for the linear mode's FPN at both gains, whose rows are the
# project's own and hold at typical in CI
LINFPN_MANY_DIR   := build/linfpn-many
LINFPN_MANY_TABLE := doc/results_linfpn_many.rst
LINFPN_ROWS       := linear_fpn_hg linear_fpn_lg

.PHONY: linfpn-many

linfpn-many: rtl layout
	signoff sim $(CONFIG) linfpn --corner typ,slow,fast --samples $(FPN_MANY_SAMPLES) -j $(JOBS) \
	  --out $(LINFPN_MANY_DIR) > $(LINFPN_MANY_DIR).log 2>&1 || { cat $(LINFPN_MANY_DIR).log; exit 1; }
	cat $(LINFPN_MANY_DIR).log
	$(PYTHON) -m dumrdr.results $(LINFPN_MANY_DIR)/spec/values.csv $(CONFIG) \
	  --only $(LINFPN_ROWS) --run "$(FPN_RUN)" --source "extracted core" --out $(LINFPN_MANY_TABLE)

# ---------------------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------------------

timing-plot: doc/timing_rows.png doc/timing_linear.png

doc/timing_rows.png: $(RTL) rtl/controls.sv dumrdr/controls.py dumrdr/timing.py
	$(PYTHON) -m dumrdr.timing --out $@ $(RTL) rtl/controls.sv

doc/timing_linear.png: $(RTL) rtl/controls.sv dumrdr/controls.py dumrdr/timing.py
	$(PYTHON) -m dumrdr.timing --linear --out $@ $(RTL) rtl/controls.sv

# ---------------------------------------------------------------------------
# Model curves
# ---------------------------------------------------------------------------
# The model bench at each corner (about half a minute each on one core), then
# its transfer, FPN and SNR plots in doc/. Needs build/gds from make layout.

MODEL_DIR     := build/model
MODEL_CORNERS := typ slow fast
MODEL_PARAMS  := $(foreach corner,$(MODEL_CORNERS),$(MODEL_DIR)/$(corner)/spec/model/$(corner)/params.json)
MODEL_DC      := $(foreach corner,$(MODEL_CORNERS),$(MODEL_DIR)/$(corner)/spec/model/$(corner)/transfer/transfer.txt)

# The fpn bench's figures of a sign-off run, drawn as points when given
FPN_VALUES    ?=
FPN_RUN       ?= unnamed

model-curves:
	set -e; for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_DIR)/$$corner; \
	done
	$(PYTHON) -m dumrdr.model $(MODEL_PARAMS) --transistors $(MODEL_DC) --plots doc \
	  $(if $(FPN_VALUES),--fpn $(FPN_VALUES) --fpn-run "$(FPN_RUN)") > $(MODEL_DIR)/predictions.txt

# The adc bench at the three corners, by hand (four runs side by side each), and
# the model's DNL and INL curves from its typical run
ADC_DIR := build/adc
ADC_RUN ?= unnamed

.PHONY: adc adc-curves

adc: rtl
	signoff sim benches/adc.toml adc --corner typ,slow,fast -j 3 --out $(ADC_DIR) > $(ADC_DIR).log 2>&1 \
	  || { cat $(ADC_DIR).log; exit 1; }
	cat $(ADC_DIR).log

adc-curves:
	signoff sim benches/adc.toml adc --corner typ --out $(ADC_DIR)-typ
	$(PYTHON) -m dumrdr.adcmodel plot $(ADC_DIR)-typ/spec/adc/typ/curves.json --out doc --run "$(ADC_RUN)"

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
