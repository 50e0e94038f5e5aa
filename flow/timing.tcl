# One corner a session, as sign-off times it: the routed database, the flow's RCX parasitics and
# the committed constraints with their derate.
set corner $::env(TIMING_CORNER)
set reports $::env(TIMING_REPORTS)

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# PATHS
sta::redirect_file_begin $reports/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

# FIGURES
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
puts [format "corner %s setup %.3f hold %.3f" $corner $setup $hold]
