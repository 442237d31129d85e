foreach liberty $::env(REBQUAD_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(REBQUAD_RESULTS)/6_final.odb

# The SDC goes ahead of the SPEF, because OpenSTA times a load that is set
# after the SPEF wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(REBQUAD_SDC)
read_spef $::env(REBQUAD_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# WORST SLACK
set report [open $::env(REBQUAD_REPORT) w]
puts $report "liberty $::env(REBQUAD_LIBERTY)"
puts $report "time_unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
puts $report "worst slack max [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "worst slack min [sta::format_time [sta::worst_slack_cmd min] 4]"
close $report

# PATHS
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
