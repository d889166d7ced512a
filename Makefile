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
            levelup seqcheck clock_idle hold model seq_leak pd_analog
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: build rtl reset-test logic logic-run ghost test pytest signoff channel clean layout layout-png \
        layout-size crossings model-long plots datasheet flow seqnet $(BENCHES)

build: rtl layout seqnet

# ---- kit standard-cell models: the clock gate inside seq ----
# Icarus compiles them only without specify blocks.
CELLS_V  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_SRC := $(CELLS_V)/sg13g2_udp.v $(CELLS_V)/sg13g2_stdcell.v
IVFLAGS  := -g2012 -gno-specify
# Compile with the kit's cells as libraries; print every message that is not
# about the kit's own file (its specify blocks draw 'sorry' lines), and fail
# as the compiler does.
define ivcompile
	@mkdir -p $(dir $(1))
	@$(IVERILOG) $(IVFLAGS) -Wall -o $(1) $(2) $(addprefix -l ,$(CELL_SRC)) 2> $(1).log; \
	status=$$?; grep -v '$(CELLS_V)/' $(1).log; exit $$status
endef

# ---- sequencer with its clock source, for d_cosim ----
rtl: $(BUILD)/rtl/seq_bench.vvp $(BUILD)/rtl/clock_source.vvp

$(BUILD)/rtl/clock_source.vvp: benches/clock_source.sv
	$(call ivcompile,$@,$^)

$(BUILD)/rtl/seq_bench.vvp: benches/seq_bench.sv benches/clock_source.sv rtl/seq.sv
	$(call ivcompile,$@,$^)

# ---- sequencer through the stock OpenROAD flow (ORFS, ihp-sg13g2) ----
# flow: always a fresh run into build/flow, printing slack and violations.
# seqnet: the routed sequencer as kit standard cells for ngspice, from the
# flow run in build/flow, which runs again only when its sources change.
FLOW_SRC := rtl/seq.sv flow/config.mk flow/seq.sdc flow/sta.tcl flow/run.sh \
            flow/make_tracks.tcl flow/fastroute.tcl

flow:
	flow/run.sh $(BUILD)/flow

$(BUILD)/flow/figures.txt: $(FLOW_SRC)
	flow/run.sh $(BUILD)/flow

seqnet: $(BUILD)/seq/seq.sp

$(BUILD)/seq/seq.sp: $(BUILD)/flow/figures.txt flow/seqnet.py
	$(PYTHON) flow/seqnet.py $(BUILD)/flow $@

# ---- reset test: prints unknown_outputs ----
# A bench run fails when its figure is missing, and with strict=1 also when
# it is not zero; the figure is printed either way. signoff takes the figures
# from logic-run: a command that exits non-zero gives it no figure at all.
define vvpcheck
	@vvp -n $(1) > $(1).out; status=$$?; cat $(1).out; [ $$status -eq 0 ] || exit $$status; \
	awk -v strict=$(3) '$$1 == "$(2)" && $$2 == "=" { seen = 1; bad = ($$3 != "0") } \
	    END { exit !(seen && !(strict && bad)) }' \
	    $(1).out || { echo "$(1): $(2) missing$(if $(filter 1,$(3)), or not 0)" >&2; exit 1; }
endef

reset-test: $(BUILD)/tb/seq_reset.vvp
	$(call vvpcheck,$<,unknown_outputs,1)

$(BUILD)/tb/seq_reset.vvp: rtl/seq.sv tb/seq_reset_tb.sv
	$(call ivcompile,$@,$^)

# ---- logic bench: reset test, then the self-checking bench around the model ----
# Prints unknown_outputs and failures, the logic bench's figures.
logic: reset-test $(BUILD)/tb/seq_tb.vvp
	$(call vvpcheck,$(BUILD)/tb/seq_tb.vvp,failures,1)

logic-run: $(BUILD)/tb/seq_reset.vvp $(BUILD)/tb/seq_tb.vvp
	$(call vvpcheck,$(BUILD)/tb/seq_reset.vvp,unknown_outputs,0)
	$(call vvpcheck,$(BUILD)/tb/seq_tb.vvp,failures,0)

$(BUILD)/tb/seq_tb.vvp: tb/seq_tb.sv benches/seq_bench.sv benches/clock_source.sv rtl/seq.sv model/miyal.sv
	$(call ivcompile,$@,$^)

# ---- one bench at one corner: make cds CORNER=slow_cold [OUT=build/sim/cds_slow_cold] ----
# channel is the main job: the whole channel with its sequencer. Each run
# folder gets a RUN file with the commit it ran (-dirty when its sources
# differed) and the date, for the datasheet.
$(BENCHES): build
	@commit=$$($(PYTHON) -m report.stamp commit); out=$(or $(OUT),$(BUILD)/signoff/miyal.sim.$@); \
	status=0; $(SIGNOFF) sim signoff/miyal.toml $@ --corner $(CORNER) --out $$out || status=$$?; \
	$(PYTHON) -m report.stamp write $$out $$commit; exit $$status

# ---- recorded run of design review L6 (doc/review.md) ----
ghost: build
	$(SIGNOFF) sim signoff/miyal.toml ghost --corner $(CORNER) --out $(BUILD)/ghost_$(CORNER)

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

# The kit's PCell library writes its preprocessed modules under fixed names in
# the temporary folder and deletes them once imported, so two klayout runs at
# once can delete each other's files (a planted layout fault's build failed so
# in a whole CI run; doc/failures.md 6.9). Each run gets a temporary folder of
# its own.
klayout_run = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -zz -r $(1); status=$$?; rm -rf $$tmp; exit $$status

# prints pixel2's aperture, shield and well-ring figures and the driver's
# strap current density
layout:
	@echo $(KLAYOUT) -zz -r layout/core.py; $(call klayout_run,layout/core.py)
	$(PYTHON) layout/figures.py $(BUILD)/layout/pixel2.gds

# layout picture, build/layout/core_layout.png; make plots captions it into doc/
layout-png: layout
	@echo $(KLAYOUT) -zz -r layout/core_png.py; $(call klayout_run,layout/core_png.py)

# ---- the model's long records, outside CI: results in build/model_long.txt ----
# The model alone, with its typical defaults, or with a model bench run's fit:
#   make model-long PARAMS=build/sim_model_tt/spec/model/tt/model_params.txt
model-long:
	$(PYTHON) -m model.long --out $(BUILD)/model_long.txt $(if $(PARAMS),--params $(PARAMS))

# bounding boxes of the drawn cells, build/layout/core_size.txt
layout-size: layout
	@echo $(KLAYOUT) -zz -r layout/core_size.py; $(call klayout_run,layout/core_size.py)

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
