# ==============================================================================
# config.mk: OpenROAD-flow-scripts design configuration of the sequencer
# ==============================================================================
# Read by the stock ORFS Makefile ($FLOW_HOME/Makefile) through DESIGN_CONFIG;
# flow/run.sh passes this file's absolute path and a WORK_HOME outside the tree.
MIYAL_ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)
KIT_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(MIYAL_ROOT)/rtl/seq.sv
export SDC_FILE      = $(MIYAL_ROOT)/flow/seq.sdc

# ---- synthesis ---------------------------------------------------------------
export SYNTH_HDL_FRONTEND = slang
# -nofsm: Yosys would recode the phase register one-hot, and every added flop
# leaks while the clock is stopped. The register stays as the RTL encodes it.
export SYNTH_ARGS = -nofsm

# ---- corners -----------------------------------------------------------------
# The stock flow repairs at both ends: slow (1.08 V, 125 C) for setup and fast
# (1.32 V, -40 C) for hold. The Liberty is the kit's own (libs.ref, 0.1.4), the
# same release as the SPICE netlists that the transistor-level netlist uses;
# the platform copies in $FLOW_HOME are 0.1.3.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ---- floorplan and placement ------------------------------------------------
# 30 %: at 40 % the detailed router kept one Metal3 spacing error through 13
# iterations (132 s); at 30 % it finished clean after 4 (32 s).
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ---- routing ---------------------------------------------------------------------
# Tracks on the cells' grid and a larger global-routing margin than the
# platform's: global routing took 26 s with the platform's settings, 5 s so.
export MAKE_TRACKS   = $(MIYAL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MIYAL_ROOT)/flow/fastroute.tcl

# ---- clock tree ----------------------------------------------------------------
# The Liberty's fanout limit of 8 binds the tree too: leaves of at most 8 sinks,
# and the root buffered every 100 um. The smallest buffer only: the stock
# choice, 13 sg13g2_buf_4 at 21 nA each (ff, 1.32 V, 85 C, clock stopped),
# leaked 1.74 uA in all against 1.55 uA with 15 sg13g2_buf_1, at the same slack.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_1

# ---- repair ------------------------------------------------------------------
# A small hold margin so that the fast corner keeps a positive hold slack after
# routing; the repair adds buffers only where a path needs them.
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# ---- fill ----------------------------------------------------------------------
# No decap cells: each leaks about 2 nA at fast 1.32 V, and the sequencer's
# power-down budget is 0.8 uA. fill_1 and fill_2 hold no devices.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
