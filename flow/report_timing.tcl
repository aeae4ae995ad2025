# Worst setup and hold slack of the routed decoder at one corner: openroad -exit with CORNER and LIBERTY set
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [get_clocks ck_trk]

puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# the worst path of each kind, for the log
report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
