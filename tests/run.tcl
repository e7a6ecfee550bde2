# Project test driver

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv passed failed
if {$passed eq ""} {
    set passed 0
    set failed 0
}

# Run one test command and add up its closing counts
proc run {name command} {
    global passed failed root
    puts "test: $name"
    set status [catch {exec sh -c "cd '$root' && $command" 2>@1} output]
    puts $output
    set counts [regexp -all -inline -line {^(?:\S+: )?(\d+) passed, (\d+) failed$} $output]
    if {[llength $counts] == 0} {
        puts "test: $name printed no counts, taken as one failure"
        incr failed
        return
    }
    foreach {line good bad} $counts {
        incr passed $good
        incr failed $bad
    }
    if {$status && [lindex $counts end] == 0} {
        puts "test: $name exited with an error, taken as one failure"
        incr failed
    }
}

run "measurement scripts" "tclsh tests/scripts.test.tcl"
run "model measurements" "tclsh tests/model.test.tcl"
run "stress measurement" "tclsh tests/stress.test.tcl"
run "flow report reading" "tclsh tests/flow.test.tcl"
run "stress bench control lines" "tclsh tests/stimulus.test.tcl"
run "well junction writer" "tclsh tests/wells.test.tcl"
run "simulation entry point" "tclsh tests/sim.test.tcl"
run "controller in Icarus" "make -s test-ctrl"
run "controller through d_cosim" "make -s test-cosim"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
