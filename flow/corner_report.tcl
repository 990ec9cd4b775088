# Slack of each corner and electrical violations

set report_file $::env(REPORTS_DIR)/6_corners.rpt
set handle [open $report_file w]
close $handle

# Write the worst slack of every path group, one corner at a time
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $report_file a]
        puts $handle "== $corner $check"
        close $handle
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report_file
    }
}

# Count the limits of Liberty and the SDC left broken at any corner
set handle [open $report_file a]
puts $handle "== electrical"
puts $handle "max_slew_violations [sta::max_slew_violation_count]"
puts $handle "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $handle "max_fanout_violations [sta::max_fanout_violation_count]"
puts $handle "== end"
close $handle
puts "corner report written to $report_file"
