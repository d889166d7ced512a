# ==============================================================================
# seq.sdc: timing constraints of the sequencer (ports only)
# ==============================================================================
# Read by the flow at every step and by flow/run.sh's sign-off sessions, one
# corner at a time. Names ports only, so it does not follow the RTL's internals.
current_design seq

set clk_period 20.0
set io_delay   [expr {0.2 * $clk_period}]
# Longest wire from an asynchronous pin to its first synchroniser stage: half a
# clock, so the stage is timed and the synchroniser keeps most of a clock to settle.
set async_max  [expr {0.5 * $clk_period}]

# ---- clocks ------------------------------------------------------------------
# clk: 50 MHz, stopped at its source while the channel is idle.
create_clock -name clk -period $clk_period [get_ports clk]
# start: asynchronous; its rising edge clocks the start capture flop. Its own
# clock, with no phase relation to clk: the crossings both ways are bounded by a
# max delay below and never hold-checked.
create_clock -name start_clk -period $clk_period [get_ports start]

# ---- 5 % on-chip variation -----------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- synchronous ports ---------------------------------------------------------
# bias_clks is a setting that changes only while idle; the outputs drive the
# level shifters (sg13g2_LevelUp, a few fF each) and the analog switches behind them.
set_input_delay  $io_delay -clock clk [get_ports {bias_clks[*]}]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.005 [all_outputs]

# ---- asynchronous inputs ---------------------------------------------------------
# An input delay as well as the exception: without it the first synchroniser
# stage of each input is an unconstrained endpoint. rst_n keeps its recovery
# check (bounded by the max delay) and its removal check at the reset
# synchroniser; start and hold have no hold requirement against clk.
set_input_delay 0.0 -clock clk [get_ports {hold rst_n}]
set_input_delay 0.0 -clock clk [get_ports start]
set_max_delay $async_max -from [get_ports {start hold rst_n}]
set_false_path -hold -from [get_ports {start hold}]

# ---- crossings between start_clk and clk ----------------------------------------
set_max_delay $async_max -from [get_clocks start_clk] -to [get_clocks clk]
set_max_delay $async_max -from [get_clocks clk] -to [get_clocks start_clk]
set_false_path -hold -from [get_clocks start_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks start_clk]
