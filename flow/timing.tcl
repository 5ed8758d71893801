# ONE CORNER
# Each corner gets a session of its own, with its library and its RC rules,
# because several corners in one session mix their clock latencies.
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)

# PATHS FOR THE LOG
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -violators

# FIGURES
set figures [open $::env(CORNER_FIGURES) w]
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack -$side]
  # An empty or unconstrained design reports a slack of 1e30.
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $side path is timed"
  }
  puts $figures [format "%s = %.3f" $name $slack]
}
close $figures
