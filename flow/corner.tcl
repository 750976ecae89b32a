# one corner of the routed logic: its own library, period and parasitics
set root [file dirname [file dirname [file normalize [info script]]]]
set results $::env(RIVEL_RESULTS)
set reports $::env(RIVEL_REPORTS)
set ::rivel_corner $::env(RIVEL_CORNER)

read_liberty $::env(RIVEL_LIBERTY)
read_verilog $results/6_final.v
link_design rivel_ctrl
read_spef $results/6_final.spef
read_sdc $root/flow/rivel_ctrl.sdc
set_propagated_clock [all_clocks]

set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 4 > $reports/$::rivel_corner.max.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 4 > $reports/$::rivel_corner.min.rpt
check_setup -verbose > $reports/$::rivel_corner.check.rpt
report_worst_slack -max -digits 4 > $reports/$::rivel_corner.slack.rpt
report_worst_slack -min -digits 4 >> $reports/$::rivel_corner.slack.rpt
