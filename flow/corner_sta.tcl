# One corner a session: with both corners loaded, OpenSTA reports only the worse of the two
read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env(CORNER_LIB) {
  read_liberty $library
}
read_sdc $::env(CORNER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# REPORT
set report $::env(CORNER_REPORT)
set channel [open $report w]
puts $channel "corner $::env(CORNER_NAME)"
close $channel
report_checks -path_delay max -format end -group_path_count 1 -digits 4 >> $report
report_checks -path_delay min -format end -group_path_count 1 -digits 4 >> $report
