# Slack of the routed logic at one corner, with only that corner's Liberty loaded (sta flow/report.tcl)
source [file join [file dirname [info script]] routed.tcl]
read_routed report {}

set corner $::env(FLOW_CORNER)
puts "corner $corner"
puts "cells $corner [llength [get_cells *]]"
puts [format "setup_slack_ns %s %.4f" $corner [expr {[sta::time_sta_ui [sta::worst_slack_cmd max]] / 1000.0}]]
puts [format "hold_slack_ns %s %.4f" $corner [expr {[sta::time_sta_ui [sta::worst_slack_cmd min]] / 1000.0}]]
foreach {kind delay} {setup max hold min} {
  set worst [lindex [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1] 0]
  set start [[[$worst path] start_path] pin]
  puts [format "worst_%s_path %s %s %s %.1f" $kind $corner [get_full_name $start] [get_full_name [$worst pin]] \
          [sta::time_sta_ui [$worst slack]]]
}
report_check_types -max_slew -max_capacitance -violators
report_checks -path_delay max -fields {slew cap input_pins} -digits 1
report_checks -path_delay min -digits 1
