set corner $::env(SLACK_CORNER)
set report $::env(REPORTS_DIR)/slack_$corner.rpt

# one corner a session, so no latency mixes the slow and fast libraries
source $::env(PLATFORM_TCL)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# parasitics extracted by OpenRCX from the routed layout in the flow's final step
read_spef $::env(RESULTS_DIR)/6_final.spef

report_checks -path_delay max -group_path_count 20 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 2 > $report
report_checks -path_delay min -group_path_count 20 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 2 > $::env(REPORTS_DIR)/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# the counts crash unless the limits have been looked up first
sta::max_slew_check_limit
sta::max_capacitance_check_limit
sta::max_fanout_check_limit

set out [open $::env(REPORTS_DIR)/hold_$corner.rpt a]
puts $out "time_unit [sta::unit_scale_abbrev_suffix time]"
close $out

set out [open $report a]
puts $out "time_unit [sta::unit_scale_abbrev_suffix time]"
puts $out "max_slew_violations [sta::max_slew_violation_count]"
puts $out "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $out "max_fanout_violations [sta::max_fanout_violation_count]"
close $out
