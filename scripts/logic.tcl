# Controller bench around the model

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {tests/logic_tb.sv model/carvolt_model.sv rtl/carvolt_ctrl.sv}
    variable parameters tests/cases/model_plan.params
    variable figures {failures unknown_outputs}
    variable starts {power-up {} release +clock_from_release}
}

# Run a tool, print its output and fail on a non-zero exit
# The bench's own figure lines are kept in its log and left out of what is printed, because
# the figures are printed once, summed over the runs.
proc logic::execute {what arguments log} {
    variable figures
    set status [catch {exec {*}$arguments 2>@1} output options]
    set channel [open $log w]
    puts $channel $output
    close $channel
    foreach line [split $output "\n"] {
        if {![regexp "^([join $figures |]) = " $line]} {
            puts $line
        }
    }
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            error "$what exited with [lindex [dict get $options -errorcode] 2], see $log"
        }
        error "$what failed: $output"
    }
    return $output
}

# Return each figure, which the bench must print exactly once
proc logic::figures {output} {
    variable figures
    if {[regexp -line {^(FATAL|ERROR|VVP error)|\$fatal|Assertion failed} $output line]} {
        error "the bench stopped: $line"
    }
    set values {}
    foreach name $figures {
        set lines [regexp -all -inline -line "^$name = (\\S+)$" $output]
        if {[llength $lines] != 2} {
            error "the bench printed '$name = N' [expr {[llength $lines] / 2}] times, once expected"
        }
        set value [lindex $lines 1]
        if {![string is digit -strict $value]} {
            error "the bench printed '$name = $value', not a count"
        }
        dict set values $name $value
    }
    return $values
}

proc logic::main {} {
    variable root
    variable sources
    variable parameters
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set, run this bench through signoff"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder
    set binary [file join $folder logic_tb.vvp]

    # Compile the bench, the model and the controller
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    puts "logic: iverilog -g2012 -Wall -I tests -s logic_tb $sources"
    file delete -force $binary
    logic::execute iverilog [list iverilog -g2012 -Wall -I [file join $root tests] -s logic_tb -o $binary {*}$files] \
        [file join $folder compile.log]
    if {![file exists $binary]} {
        error "iverilog wrote no $binary"
    }

    # Run it on the plan's parameters with an ideal comparator, once for each clock start
    variable figures
    variable starts
    set totals {}
    set passed 0
    foreach name $figures {
        dict set totals $name 0
    }
    dict for {start argument} $starts {
        puts [string trimright "logic: vvp -n logic_tb.vvp +carvolt_params=$parameters $argument"]
        set output [logic::execute vvp [list vvp -n $binary +carvolt_params=[file join $root $parameters] \
            +carvolt_seed=1 {*}$argument] [file join $folder logic_tb_$start.log]]
        dict for {name value} [logic::figures $output] {
            dict incr totals $name $value
        }
        if {![regexp -line {^logic_tb: (\d+) checks passed, (\d+) failed$} $output line good bad]} {
            error "the bench printed no count of its checks"
        }
        incr passed $good
        puts "logic: clock from $start, $good checks passed, $bad failed"
    }
    puts "logic: $passed checks passed, [dict get $totals failures] failed"

    # Print the figures
    dict for {name value} $totals {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
