# Tests of the simulation entry point

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sim.tcl]
set passed 0
set failed 0

# Record whether a call is refused
proc expect {name refused script} {
    global passed failed
    set raised [catch {uplevel 1 $script} message]
    if {$raised == $refused} {
        incr passed
        puts "ok    $name[expr {$raised ? " ($message)" : ""}]"
    } else {
        incr failed
        puts "FAIL  $name[expr {$raised ? " ($message)" : " (accepted)"}]"
    }
}

puts "sim: arguments"
expect "typical corner accepted" 0 {sim::check tt 1.8 27}
expect "slow corner at 1.62 V and -40 C accepted" 0 {sim::check ss 1.62 -40}
expect "fast corner at 1.98 V and 105 C accepted" 0 {sim::check ff 1.98 105}
expect "unknown corner refused" 1 {sim::check nokit 1.8 27}
expect "1.61 V refused" 1 {sim::check tt 1.61 27}
expect "1.99 V refused" 1 {sim::check tt 1.99 27}
expect "supply with a unit refused" 1 {sim::check tt 1.8V 27}
expect "-41 C refused" 1 {sim::check tt 1.8 -41}
expect "106 C refused" 1 {sim::check tt 1.8 106}
expect "clock from release accepted" 0 {sim::check tt 1.8 27 release}
expect "unknown clock start refused" 1 {sim::check tt 1.8 27 late}
expect "release 0.1 ns before an edge accepted" 0 {sim::check tt 1.8 27 power edge}
expect "unknown reset release refused" 1 {sim::check tt 1.8 27 power late}

puts "sim: drawn cells"
set config [file join $root build tests sim]
file mkdir [file join $config signoff]
set channel [open [file join $config signoff carvolt.toml] w]
puts $channel "\[library\]\ncells = \[\"a\", \"b\"\]\n\n\[\[cell\]\]\nname = \"b\"\nlayout = \"build/layout/b.gds\"\n\n\[\[cell\]\]\nname = \"a\"\nparasitics = \"c\"\n\n\[\[cell\]\]\nname = \"c\"\nlayout = \"build/layout/c.gds\""
close $channel
expect "cells with a layout are b and c ([sim::drawn $config])" 0 {
    if {[sim::drawn $config] ne {b c}} {
        error "read [sim::drawn $config]"
    }
}
expect "a drawn cell the bench lacks is refused" 1 {sim::deck $root $config tt 1.8 27 power {absent}}

puts "sim: reset release in the deck"
set folder [file join $root build tests sim deck]
file mkdir $folder
expect "RELEASE=edge puts the release 0.1 ns before the edge at 635 ns" 0 {
    sim::deck $root $folder tt 1.8 27 power {} edge
    set channel [open [file join $folder run.sp] r]
    set deck [read $channel]
    close $channel
    if {![regexp -line {^\.param release=634\.9n$} $deck] || ![regexp -line {^VRST .*\{release-0\.5n\}} $deck]} {
        error "the deck does not release at 634.9 ns"
    }
}
expect "the default release stays on the falling edge at 603.75 ns" 0 {
    sim::deck $root $folder tt 1.8 27 power {} fall
    set channel [open [file join $folder run.sp] r]
    set deck [read $channel]
    close $channel
    if {![regexp -line {^\.param release=603\.75n$} $deck]} {
        error "the deck does not release at 603.75 ns"
    }
}

puts "sim: the co-simulated controller"
expect "the deck names the controller by a lowercase path in the run folder" 0 {
    sim::deck $root $folder tt 1.8 27 power
    set channel [open [file join $folder run.sp] r]
    set deck [read $channel]
    close $channel
    if {![regexp {sim_args=\["\./carvolt_ctrl_cosim\.vvp"\]} $deck] || [string first $root/build/rtl $deck] >= 0} {
        error "the deck does not name ./carvolt_ctrl_cosim.vvp"
    }
    if {![file isfile [file join $folder carvolt_ctrl_cosim.vvp]]} {
        error "no controller copied into $folder"
    }
}
set source [file join $root build tests sim Cosim]
set target [file join $root build tests sim cosim_run]
file delete -force $source $target
file mkdir $source $target
set channel [open [file join $source Ctrl_Test.vvp] w]
puts $channel "binary"
close $channel
set line {.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tests/sim/Cosim/Ctrl_Test.vvp"] delay=0.1n}
expect "a binary under a folder with capitals is copied to a lowercase name" 0 {
    set result [cosim::localise $line $root $target]
    if {$result ne {.model ctrl d_cosim simulation="ivlng" sim_args=["./ctrl_test.vvp"] delay=0.1n}} {
        error "gave '$result'"
    }
    if {![file isfile [file join $target ctrl_test.vvp]]} {
        error "no copy in $target"
    }
}
expect "a line without a co-simulator stays as it is" 0 {
    if {[cosim::localise {.include $ROOT/circuits/carvolt.sp} $root $target] ne {.include $ROOT/circuits/carvolt.sp}} {
        error "the line changed"
    }
}
expect "a binary that is not built is refused" 1 {
    cosim::localise [string map {Ctrl_Test Missing} $line] $root $target
}
expect "a log that could not open the binary is refused" 1 {
    cosim::check_log "Circuit: test\n/tmp/Folder/ctrl.vvp: Unable to open input file.\n"
}
expect "a log with mismatched co-simulator ports is refused" 1 {
    cosim::check_log "Instance: a.xdut.actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n"
}
expect "a log of a started co-simulator passes" 0 {
    cosim::check_log "Circuit: test\nUsing KLU as Direct Linear Solver\nidd_ua = 68.6\n"
}

puts "sim: the controller builds with TEMP set, as make sim's options set it"
set empty [file join $root build tests sim rtl_temp]
file delete -force $empty
expect "make rtl TEMP=-40 from an empty build folder" 0 {
    exec make -s -C $root rtl RTL_BUILD=$empty TEMP=-40 2>@1
    if {![file exists [file join $empty carvolt_ctrl_cosim.vvp]]} {
        error "no controller in $empty"
    }
}

puts "sim: make refuses before simulating"
expect "make sim CORNER=nokit fails" 1 {exec make -s -C $root sim CORNER=nokit}
expect "make sim VDD=2.5 fails" 1 {exec make -s -C $root sim VDD=2.5}
expect "make sim CLOCK=late fails" 1 {exec make -s -C $root sim CLOCK=late}
expect "make sim RELEASE=late fails" 1 {exec make -s -C $root sim RELEASE=late}

puts "sim: $passed passed, $failed failed"
exit [expr {$failed > 0}]
