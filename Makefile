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
            levelup seqcheck clock_idle hold seq_leak
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: build rtl reset-test test pytest signoff channel clean layout layout-png crossings \
        flow seqnet $(BENCHES)

build: rtl layout seqnet

# ---- sequencer for d_cosim ----
rtl: $(BUILD)/rtl/seq.vvp

$(BUILD)/rtl/seq.vvp: rtl/seq.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# ---- sequencer through the stock OpenROAD flow (ORFS, ihp-sg13g2) ----
# flow: always a fresh run into build/flow, printing slack and violations.
# seqnet: the routed sequencer as kit standard cells for ngspice, from the
# flow run in build/flow, which runs again only when its sources change.
FLOW_SRC := rtl/seq.sv flow/config.mk flow/seq.sdc flow/sta.tcl flow/run.sh

flow:
	flow/run.sh $(BUILD)/flow

$(BUILD)/flow/figures.txt: $(FLOW_SRC)
	flow/run.sh $(BUILD)/flow

seqnet: $(BUILD)/seq/seq.sp

$(BUILD)/seq/seq.sp: $(BUILD)/flow/figures.txt flow/seqnet.py
	$(PYTHON) flow/seqnet.py $(BUILD)/flow $@

# ---- reset test: prints unknown_outputs ----
reset-test: $(BUILD)/tb/seq_reset.vvp
	vvp -n $<

$(BUILD)/tb/seq_reset.vvp: rtl/seq.sv tb/seq_reset_tb.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# ---- the main job: whole channel with its sequencer ----
channel: build
	$(SIGNOFF) sim signoff/miyal.toml channel --corner $(CORNER)

# ---- one bench at one corner: make cds CORNER=slow_cold ----
$(filter-out channel,$(BENCHES)): build
	$(SIGNOFF) sim signoff/miyal.toml $@ --corner $(CORNER)

# ---- tests: build, measurement code, then every configuration whole ----
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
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

# layout picture for the documentation (generated; committed with its script)
layout-png: layout
	$(KLAYOUT) -zz -r layout/core_png.py

# ---- corner crossings, outside CI: results recorded in doc/crossings.md ----
crossings: build
	bash sweeps/crossings.sh
