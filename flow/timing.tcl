# One corner a session, so that each corner's ckd4 period and clock latencies stay its own.
set corner $::env(FLOW_CORNER)

# LIBRARIES AND ROUTED DESIGN
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
if { ![info exists ::derate_pct] } {
  error "the constraints set no derate_pct"
}

# Slack is printed in ns whatever the library unit.
set_cmd_units -time ns

# SLACK
set report [open $::env(FLOW_REPORT) w]
puts $report "corner $corner"
puts $report "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts $report "derate_pct $::derate_pct"

# LOGIC CELLS
# Fill, decap and tap cells carry no logic and are left out of the count and the area.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] ne "CORE" || [string match DECAP* [$master getName]] } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
}
puts $report "cells $cells"
puts $report "area_um2 [format %.2f $area]"
close $report

# WORST PATHS
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -format end -slack_max 0
report_checks -path_delay min -group_path_count 100 -endpoint_path_count 1 -format end -slack_max 0
