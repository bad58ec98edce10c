# ----------------------------------------------------------------------------
# corners.tcl  worst slack at each corner and unrouted nets
# ----------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# slack after extraction
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $report [format "slack %-6s %-6s %s" $corner $check [sta::format_time $slack 4]]
  }
}

# nets of two or more pins without a wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"
puts $report "design_is_routed [design_is_routed]"
close $report
