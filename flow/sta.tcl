# ==============================================================================
# sta.tcl: sign-off timing of the routed sequencer at one Liberty corner
# ==============================================================================
# openroad -exit -no_init flow/sta.tcl, with the environment:
#   STA_ODB STA_SPEF  routed database and its extracted parasitics (6_final.*)
#   STA_LIB           one Liberty file: this session sees that corner alone
#   STA_SDC           flow/seq.sdc, with its 5 % derate
#   STA_CHECK         max (setup, recovery, max delay) or min (hold, removal)
# Prints "worst_slack = NS" and exits non-zero if a constraint is missing.
foreach var {STA_ODB STA_SPEF STA_LIB STA_SDC STA_CHECK} {
  if { ![info exists ::env($var)] } { error "sta.tcl: $var is not set" }
}
foreach var {STA_ODB STA_SPEF STA_LIB STA_SDC} {
  if { ![file readable $::env($var)] } { error "sta.tcl: cannot read $::env($var)" }
}

read_db      $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(STA_SPEF)

# Every input with a delay, every output with a delay, every register clocked,
# no endpoint unconstrained, no loop: otherwise the slack below means nothing.
if { ![check_setup -verbose] } {
  error "sta.tcl: check_setup found missing constraints"
}

report_checks -path_delay $::env(STA_CHECK) -group_path_count 3 -format end
report_checks -path_delay $::env(STA_CHECK) -digits 4
set slack [sta::worst_slack_cmd $::env(STA_CHECK)]
# No path at all leaves the slack at its infinite start value.
if { abs($slack) > 1e-3 } { error "sta.tcl: no timed path ($slack s)" }
puts "worst_slack = [sta::format_time $slack 4]"
