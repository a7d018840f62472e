# Sourced by the flow's final report, with the routed block, its SPEF and
# both Liberty corners loaded.
set figures [open $::env(REPORTS_DIR)/6_corner_figures.txt w]

# SLACK AT EACH CORNER
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [expr {[sta::worst_slack_scene $scene $side] * 1e9}]
    puts $figures [format "%s %s_slack_ns %.4f" $corner $check $slack]
  }
}

# ELECTRICAL LIMITS
puts $figures "max_slew_violations [sta::max_slew_violation_count]"
puts $figures "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $figures "max_fanout_violations [sta::max_fanout_violation_count]"
close $figures
