# worst slack at each corner
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report "time unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  if {$scene eq "NULL"} { error "corner $corner is not defined" }
  foreach side {max min} {
    puts $report "corner $corner $side [sta::format_time [sta::worst_slack_scene $scene $side] 4]"
  }
}
close $report

# the constraints as the timer holds them
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_final.sdc
