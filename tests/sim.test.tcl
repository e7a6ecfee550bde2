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

puts "sim: make refuses before simulating"
expect "make sim CORNER=nokit fails" 1 {exec make -s -C $root sim CORNER=nokit}
expect "make sim VDD=2.5 fails" 1 {exec make -s -C $root sim VDD=2.5}
expect "make sim CLOCK=late fails" 1 {exec make -s -C $root sim CLOCK=late}

puts "sim: $passed passed, $failed failed"
exit [expr {$failed > 0}]
