# Tests of the flow script's report reading

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]
source [file join $root tests check.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests flow]
file mkdir $work

# Read the case reports
puts "flow: slack reports"
check "violated setup path ahead of a met one gives the negative slack" \
    {[flow::worst_slack [file join $cases flow_setup.rpt]] == -1.374}
check "smaller hold slack after a larger one is the worst" \
    {[flow::worst_slack [file join $cases flow_hold.rpt]] == 0.578}

puts "flow: routing and power reports"
check "two routing violations are counted" {[flow::drc_count [file join $cases flow_route_drc.rpt]] == 2}
check "an empty DRC report of a clean route counts none" {[flow::drc_count [write_work clean_drc.rpt ""]] == 0}
check "antenna nets are read from the session log" {[flow::antenna_count [file join $cases flow_session.txt]] == 3}
check "unrouted nets are read from the session log" {[flow::unrouted_count [file join $cases flow_session.txt]] == 2}
check "total power is the fourth figure of the Total line" \
    {abs([flow::total_power [file join $cases flow_power.rpt]] - 5.042220e-05) < 1e-12}

# Refuse missing and garbled reports
puts "flow: missing and garbled reports"
set missing [file join $work missing.rpt]
file delete $missing
check_fails "missing slack report" {flow::worst_slack $missing}
check_fails "missing DRC report" {flow::drc_count $missing}
check_fails "missing power report" {flow::total_power $missing}
check_fails "missing session log" {flow::antenna_count $missing}
check_fails "empty slack report" {flow::worst_slack [write_work empty.rpt "\n"]}
check_fails "slack report without paths" {flow::worst_slack [write_work no_paths.rpt "No paths found.\n"]}
check_fails "slack line cut short" {flow::worst_slack [write_work cut.rpt "           -1.3"]}
check_fails "slack with a stray character" {flow::worst_slack [write_work stray.rpt "   0.5x   slack (MET)\n"]}
check_fails "negative slack marked as met" {flow::worst_slack [write_work sign.rpt "  -0.200   slack (MET)\n"]}
check_fails "DRC report with a foreign line" \
    {flow::drc_count [write_work foreign_drc.rpt "violation type: Short\nSegmentation fault\n"]}
check_fails "session log without the antenna count" {flow::antenna_count [write_work no_antenna.log "unrouted nets: 0\n"]}
check_fails "session log without the unrouted count" \
    {flow::unrouted_count [write_work no_unrouted.log "\[INFO ANT-0002\] Found 0 net violations.\n"]}
check_fails "Total line cut short" {flow::total_power [write_work cut_power.rpt "Total                3.876929e-05 9.3e-06\n"]}
check_fails "zero total power" \
    {flow::total_power [write_work zero_power.rpt "Total                0.0 0.0 0.0 0.000000e+00 100.0%\n"]}

puts "flow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
