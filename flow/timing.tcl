# each corner is timed in a session of its own, with only its Liberty loaded
set results $::env(LOGPV_RESULTS)
set corner $::env(LOGPV_CORNER)

read_db $results/6_final.odb
read_liberty $::env(LOGPV_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(LOGPV_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner $corner setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "corner $corner hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
