# ==============================================================================
# Makefile: build, test and bench targets for the Miyal readout macro
# ==============================================================================
IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
CORNER   ?= tt
BUILD    := build
export PDK_ROOT ?= /opt/pdk

BENCHES  := shutter shutter_fast shutter_leak edges pair cds stability wake pd power channel \
            levelup seqcheck clock_idle hold
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: build rtl reset-test test pytest signoff channel clean layout layout-png layout-size \
        crossings plots datasheet $(BENCHES)

build: rtl layout

# ---- sequencer for d_cosim ----
rtl: $(BUILD)/rtl/seq.vvp

$(BUILD)/rtl/seq.vvp: rtl/seq.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# ---- reset test: prints unknown_outputs ----
reset-test: $(BUILD)/tb/seq_reset.vvp
	vvp -n $<

$(BUILD)/tb/seq_reset.vvp: rtl/seq.sv tb/seq_reset_tb.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# ---- one bench at one corner: make cds CORNER=slow_cold [OUT=build/sim/cds_slow_cold] ----
# channel is the main job: the whole channel with its sequencer. Each run
# folder gets a RUN file with the commit it ran (-dirty when its sources
# differed) and the date, for the datasheet.
$(BENCHES): build
	@commit=$$($(PYTHON) -m report.stamp commit); out=$(or $(OUT),$(BUILD)/signoff/miyal.sim.$@); \
	status=0; $(SIGNOFF) sim signoff/miyal.toml $@ --corner $(CORNER) --out $$out || status=$$?; \
	$(PYTHON) -m report.stamp write $$out $$commit; exit $$status

# ---- tests: build, measurement code, then every configuration whole ----
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; commit=$$($(PYTHON) -m report.stamp commit); for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	    $(PYTHON) -m report.stamp write $(BUILD)/signoff/$$(basename $$config .toml) $$commit; \
	done; \
	echo "==== signoff/pending ===="; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)

# ---- drawn core: pixel2 and shdrv_out GDS from the kit's PCells ----
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	$(KLAYOUT) -zz -r layout/core.py

# layout picture, build/layout/core_layout.png; make plots captions it into doc/
layout-png: layout
	$(KLAYOUT) -zz -r layout/core_png.py

# bounding boxes of the drawn cells, build/layout/core_size.txt
layout-size: layout
	$(KLAYOUT) -zz -r layout/core_size.py

# ---- datasheet: plots in doc/ and the generated tables, from run folders ----
# RUN is one or more run folders of one commit: a whole run (build/signoff/miyal
# and build/signoff/core) or single-bench folders (OUT= above).
RUN ?= $(BUILD)/signoff/miyal $(BUILD)/signoff/core

plots: layout-png layout-size
	$(PYTHON) -m report.plots $(RUN)

datasheet: layout-size
	$(PYTHON) -m report.tables $(RUN)

# ---- corner crossings, outside CI: results recorded in doc/crossings.md ----
crossings: build
	bash sweeps/crossings.sh
