# Tests of the stress bench's control lines

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stimulus.tcl]

set work [file join $root build tests stimulus]
file delete -force $work
file mkdir $work
source [file join $root tests check.tcl]

# List the changes of one line between two times, in half periods after R0 of conversion 2
proc changes_of {changes signal from to} {
    global r0 period
    set found {}
    foreach change $changes {
        lassign $change time name value
        if {$name eq $signal && $time >= $from && $time < $to} {
            lappend found [list [expr {round(($time - $r0) / ($period / 2))}] $value]
        }
    }
    return $found
}

puts "stimulus: control lines of one conversion"
lassign [stimulus::events {{calibration 0} {normal 7.8}}] initial changes
set r0 [stimulus::edge 2 0]
set period $stimulus::period
set end [expr {$r0 + 16 * $period}]
check "reset holds TOPRST and the pedestal, with HOLD low" \
    {[dict get $initial toprst] == 1 && [dict get $initial hold] == 0 && [dict get $initial d6] == 1 && [dict get $initial d9] == 0}
check "code 975 for 7.8 V" {[stimulus::code normal 7.8] == 975}
check "full scale is code 1023" {[stimulus::code normal 8.19] == 1023}
check "HOLD falls at R0 and rises at R5" {[changes_of $changes hold $r0 $end] eq {{0 0} {10 1}}}
check "TRACK from F0 to F4" {[changes_of $changes track $r0 $end] eq {{1 1} {9 0}}}
check "TOPRST falls at R4 and rises at R15" {[changes_of $changes toprst $r0 $end] eq {{8 0} {30 1}}}
check "latch enabled from R5 to R15" {[changes_of $changes latch $r0 $end] eq {{10 1} {30 0}}}
check "MSB tried at R5, kept, reset at R15" {[changes_of $changes d9 $r0 $end] eq {{10 1} {30 0}}}
check "bit 5 tried at R9 and dropped at R10" {[changes_of $changes d5 $r0 $end] eq {{18 1} {20 0}}}
check "bit 0 tried at R14 and reset at R15" {[changes_of $changes d0 $r0 $end] eq {{28 1} {30 0}}}
set calibration [stimulus::edge 1 0]
check "calibration drops the pedestal at R5, tries bit 6 at R8 and keeps it" \
    {[changes_of $changes d6 $calibration $r0] eq {{-22 0} {-16 1} {-2 0}}}
check "calibration uses CAL, not TRACK" \
    {[llength [changes_of $changes cal $calibration $r0]] == 2 && [llength [changes_of $changes track $calibration $r0]] == 0}

puts "stimulus: edges match the controller in Icarus"
set levels {}
set codes {64 64 64 64}
foreach entry [lrange $stimulus::conversions 1 end] {
    lappend levels $entry
    lappend codes [stimulus::code {*}$entry]
}
set arguments {}
set index 0
foreach code $codes {
    lappend arguments "+code$index=$code"
    incr index
}
set harness [file join $work stimulus_tb.vvp]
if {[catch {
    exec iverilog -g2012 -Wall -s stimulus_tb -o $harness \
        [file join $root tests stimulus_tb.sv] [file join $root rtl carvolt_ctrl.sv] 2>@1
    set printed [exec vvp -n $harness {*}$arguments]
} message]} {
    check "controller harness runs ($message)" 0
    set printed ""
}

# Key each change as conversion, half period after its R0, line and value
# The controller calibrates four times and the bench once, so the last calibrations are compared.
# The bench's calibration follows reset, where HOLD is low already, so the fall of HOLD at R0 of
# the controller's fourth calibration has no twin in the bench.
set controller {}
set start ""
foreach line [split $printed "\n"] {
    if {[regexp {^start (\d+)$} $line -> start]} {
        continue
    }
    if {![regexp {^(\d+) (\w+) ([01])$} $line -> picoseconds name value] || $start eq ""} {
        continue
    }
    set offset [expr {$picoseconds - $start}]
    set n [expr {$offset / 1000000 - 2}]
    if {$n >= 1 && $n <= [llength $stimulus::conversions]} {
        set half [expr {round(($offset - ($n + 2) * 1000000) / 31250.0)}]
        if {"$n $half $name $value" ne "1 0 hold 0"} {
            lappend controller "$n $half $name $value"
        }
    }
}
lassign [stimulus::events $stimulus::conversions] initial changes
set bench {}
foreach change $changes {
    lassign $change time name value
    set n [expr {int(($time - $stimulus::first_edge) / $stimulus::conversion + 1e-9)}]
    set half [expr {round(($time - [stimulus::edge $n 0]) / ($stimulus::period / 2))}]
    lappend bench "$n $half $name $value"
}
check "controller prints the edges of every conversion ([llength $controller] changes)" {[llength $controller] > 100}
check "bench lines change on the controller's edges, with its codes" {[lsort $controller] eq [lsort $bench]}

puts "stimulus: bad conversion lists"
check_fails "level above full scale" {stimulus::events {{normal 8.2}}}
check_fails "negative level" {stimulus::events {{normal -0.1}}}
check_fails "calibration after a normal conversion" {stimulus::events {{normal 1.0} {calibration 0}}}
check_fails "calibration of a level" {stimulus::events {{calibration 1.0}}}
check_fails "unknown mode" {stimulus::events {{nokit 1.0}}}

puts "stimulus: committed file is current"
set fresh [file join $work stress_stimulus.sp]
stimulus::write $fresh $stimulus::conversions
set channel [open $fresh r]
set made [read $channel]
close $channel
set channel [open [file join $root benches stress_stimulus.sp] r]
set committed [read $channel]
close $channel
check "benches/stress_stimulus.sp matches scripts/stimulus.tcl" {$made eq $committed}

puts "stimulus: $passed passed, $failed failed"
exit [expr {$failed > 0}]
