# Controller through the OpenROAD flow

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable stage sky130hd/carvolt_ctrl/base
    variable corners {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
    variable typical sky130_fd_sc_hd__tt_025C_1v80.lib
    variable supply_v 1.8

    # The 45 registers change about 65 times in a 16-cycle conversion between them (the counter 30,
    # the DAC lines 20, strobes and code the rest), so data nets are given 0.1 transitions per cycle.
    variable activity 0.1
}

# Read a whole report, which must be there and hold something
proc flow::text {path} {
    if {![file readable $path]} {
        error "report $path is missing"
    }
    set channel [open $path r]
    set content [read $channel]
    close $channel
    if {[string trim $content] eq ""} {
        error "report $path is empty"
    }
    return $content
}

# Return the worst slack of an OpenSTA path report
proc flow::worst_slack {path} {
    set content [flow::text $path]
    if {[regexp -line {^No paths found} $content]} {
        error "$path holds no timed path"
    }
    set worst {}
    foreach line [split $content \n] {
        if {![regexp {slack} $line]} {
            continue
        }
        if {![regexp {^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
            error "unreadable slack line in $path: '[string trim $line]'"
        }
        if {($verdict eq "VIOLATED") != ($slack < 0) && $slack != 0} {
            error "slack $slack in $path is marked $verdict"
        }
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq {}} {
        error "$path has no slack line"
    }
    return $worst
}

# Count the violations in a TritonRoute DRC report
# A clean route leaves the report empty, so only a missing file or a stray line is an error here.
proc flow::drc_count {path} {
    if {![file readable $path]} {
        error "DRC report $path is missing"
    }
    set channel [open $path r]
    set count 0
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[regexp {^violation type:} $line]} {
            incr count
        } elseif {![regexp {^\s*$|^\s+(srcs:|congestion information:|comment:|bbox = )} $line]} {
            close $channel
            error "line $number of $path is not part of a violation: '[string range $line 0 60]'"
        }
    }
    close $channel
    return $count
}

# Return the number of nets that break the antenna rule, from a check_antennas log
proc flow::antenna_count {path} {
    set content [flow::text $path]
    set counts [regexp -all -inline -line {\[INFO ANT-0002\] Found (\d+) net violations\.$} $content]
    if {[llength $counts] != 2} {
        error "$path does not give the antenna count exactly once"
    }
    return [lindex $counts 1]
}

# Return the count of signal nets with no wire, as the check in the typical session prints it
proc flow::unrouted_count {path} {
    set content [flow::text $path]
    set counts [regexp -all -inline -line {^unrouted nets: (\d+)$} $content]
    if {[llength $counts] != 2} {
        error "$path does not give the unrouted net count exactly once"
    }
    return [lindex $counts 1]
}

# Return the total power in watts from report_power
proc flow::total_power {path} {
    set content [flow::text $path]
    set totals [regexp -all -inline -line {^Total\s+(.*)$} $content]
    if {[llength $totals] != 2} {
        error "$path does not have exactly one Total line"
    }
    set fields [regexp -all -inline {\S+} [lindex $totals 1]]
    if {[llength $fields] < 4 || ![string is double -strict [lindex $fields 3]]} {
        error "unreadable Total line in $path: '[lindex $totals 0]'"
    }
    set watts [lindex $fields 3]
    if {$watts <= 0} {
        error "total power $watts W in $path is not positive"
    }
    return $watts
}

# Run the stock flow and print the stage it is in
proc flow::build {work} {
    variable root
    variable stage
    set target [file join $work logs $stage 6_report.log]
    set log [file join $work make.log]
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work $target]
    puts "flow: stock flow in $work, log in $log"
    set output [open $log w]
    set channel [open "|$command 2>@1" r]
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {[regexp {^Running (\S+), stage (\S+)} $line -> script step]} {
            puts "flow: $step ($script)"
            flush stdout
        }
    }
    close $output
    if {[catch {close $channel} message]} {
        error "the stock flow failed, see $log: $message"
    }
}

# Run one OpenROAD session on the final design
proc flow::session {work name lib body} {
    variable root
    variable stage
    set results [file join $work results $stage]
    set script [file join $work sta $name.tcl]
    set log [file join $work sta $name.log]
    set channel [open $script w]
    puts $channel [join [list \
        [list read_liberty $lib] \
        [list read_db [file join $results 6_final.odb]] \
        [list read_sdc [file join $root flow constraint.sdc]] \
        {set_propagated_clock [all_clocks]} \
        [list read_spef [file join $results 6_final.spef]] \
        $body] \n]
    close $channel
    puts "flow: $name session, log in $log"
    flush stdout
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $log} message]} {
        error "OpenROAD session $name failed, see $log"
    }
    return $log
}

proc flow::main {work} {
    variable stage
    variable corners
    variable typical
    variable supply_v
    variable activity
    set lib_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set sta_dir [file join $work sta]

    # Clear the previous run, so that make rebuilds every stage
    foreach folder {logs objects reports results sta} {
        file delete -force [file join $work $folder]
    }
    file delete -force [file join $work make.log]
    file mkdir $sta_dir
    flow::build $work

    # Time each corner alone with the derate
    # Setup and hold take the worst of every path group, the reset release's recovery and removal
    # checks included, which are also reported alone.
    foreach {corner lib} $corners {
        set setup [file join $sta_dir setup_$corner.rpt]
        set hold [file join $sta_dir hold_$corner.rpt]
        set recovery [file join $sta_dir recovery_$corner.rpt]
        set removal [file join $sta_dir removal_$corner.rpt]
        flow::session $work $corner [file join $lib_dir $lib] [join [list \
            {set sta_recovery_removal_checks_enabled 1} \
            {set_timing_derate -early 0.95} \
            {set_timing_derate -late 1.05} \
            "report_checks -path_delay max -digits 3 > $setup" \
            "report_checks -path_delay min -digits 3 > $hold" \
            "report_checks -path_delay max -path_group asynchronous -digits 3 > $recovery" \
            "report_checks -path_delay min -path_group asynchronous -digits 3 > $removal"] \n]
        set slack(setup_$corner) [flow::worst_slack $setup]
        set slack(hold_$corner) [flow::worst_slack $hold]
        set recovery_slack [flow::worst_slack $recovery]
        set removal_slack [flow::worst_slack $removal]
        if {$recovery_slack < $slack(setup_$corner) || $removal_slack < $slack(hold_$corner)} {
            error "the $corner corner's setup or hold report leaves out a worse recovery or removal check"
        }
        puts "flow: $corner corner, setup $slack(setup_$corner) ns, hold $slack(hold_$corner) ns,\
            recovery of the reset release $recovery_slack ns, removal $removal_slack ns"
    }

    # Check the routing and the power at the typical corner
    set power [file join $sta_dir power.rpt]
    set log [flow::session $work typical [file join $lib_dir $typical] [join [list \
        "set_power_activity -global -activity $activity -duty 0.5" \
        "report_power -digits 6 > $power" \
        check_antennas \
        {set unrouted 0} \
        {foreach net [[ord::get_db_block] getNets] {
            if {[$net isSpecial] || [$net getITermCount] + [$net getBTermCount] < 2} {
                continue
            }
            if {[$net getWire] eq "NULL"} {
                incr unrouted
            }
        }} \
        {puts "unrouted nets: $unrouted"}] \n]]
    set drc [flow::drc_count [file join $work reports $stage 5_route_drc.rpt]]
    set antenna [flow::antenna_count $log]
    set unrouted [flow::unrouted_count $log]
    set watts [flow::total_power $power]
    puts "flow: $drc DRC, $antenna antenna and $unrouted unrouted, [format %.3g $watts] W at $activity transitions per cycle"

    puts "violations = [expr {$drc + $antenna + $unrouted}]"
    foreach corner {slow fast} {
        puts "setup_slack_${corner}_ns = $slack(setup_$corner)"
        puts "hold_slack_${corner}_ns = $slack(hold_$corner)"
    }
    puts [format "controller_ua = %.2f" [expr {$watts / $supply_v * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set work [file normalize [lindex $argv 0]]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
    } else {
        set work [file join $flow::root build flow]
    }
    if {[catch {flow::main $work} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
