set results $::env(ORX8_RESULTS)
set corner $::env(ORX8_CORNER)

read_db $results/6_final.odb
foreach library $::env(ORX8_LIBS) {
  read_liberty $library
}
read_sdc $::env(ORX8_FLOW)/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# REPORT
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set warnings [sta::redirect_string_end]
puts $warnings

# FIGURES
puts "orx8 corner = $corner"
puts "orx8 time_unit = [sta::unit_scale_abbrev_suffix time]"
puts "orx8 setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "orx8 hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "orx8 setup_tns = [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "orx8 hold_tns = [sta::format_time [sta::total_negative_slack_cmd min] 4]"
puts "orx8 setup_check_lines = [llength [lsearch -all -regexp [split $warnings \n] {\S}]]"
