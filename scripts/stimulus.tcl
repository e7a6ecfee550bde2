# Stress bench control lines

namespace eval stimulus {
    variable period 62.5e-9
    variable first_edge 10e-9
    variable conversion 1e-6
    variable delay 0.1e-9
    variable transition 0.3e-9
    variable lsb 0.008
    variable full_scale 8.19
    variable step_lead 400e-9
    variable step_time 20e-9
    variable pedestal 64
    variable msb_trial 512

    # Conversions after reset, each a mode and an input level in volts
    variable conversions {
        {calibration 0}
        {normal 2.05}
        {normal 4.1}
        {normal 6.15}
        {normal 8.19}
        {normal 8.19}
        {normal 7.8}
        {normal 0.2}
    }

    variable signals {toprst hold track cal latch d9 d8 d7 d6 d5 d4 d3 d2 d1 d0}
}

# Return the code that a conversion leaves on the DAC
# A calibration converts ground over the pedestal, and the bench assumes no offset.
proc stimulus::code {mode level} {
    variable lsb
    variable full_scale
    variable pedestal
    if {![string is double -strict $level] || $level < 0 || $level > $full_scale} {
        error "input level '$level' lies outside 0 to $full_scale V"
    }
    switch -- $mode {
        calibration {
            if {$level != 0} {
                error "a calibration samples ground, not $level V"
            }
            return $pedestal
        }
        normal {
            return [expr {min(1023, int(floor($level / $lsb + 1e-9)))}]
        }
        default {
            error "unknown conversion mode '$mode'"
        }
    }
}

# Return the time of edge k of conversion n, rising or falling
proc stimulus::edge {n k {falling 0}} {
    variable period
    variable first_edge
    variable conversion
    return [expr {$first_edge + $n * $conversion + ($k + 0.5 * $falling) * $period}]
}

# Step the controller through the conversions
# Returns the value of every control line at time 0 and a time-ordered list of changes.
proc stimulus::events {conversions} {
    variable pedestal
    variable msb_trial
    variable signals

    # Reset state, as after power-up
    set calibrations 0
    set seen_normal 0
    foreach entry $conversions {
        if {[llength $entry] != 2} {
            error "conversion '$entry' is not a mode and a level"
        }
        if {[lindex $entry 0] eq "calibration"} {
            if {$seen_normal} {
                error "a calibration follows a normal conversion"
            }
            incr calibrations
        } else {
            set seen_normal 1
        }
    }
    set state [dict create toprst 1 hold 0 track 0 cal 0 latch 0]
    set dac $pedestal
    for {set bit 0} {$bit < 10} {incr bit} {
        dict set state d$bit [expr {($dac >> $bit) & 1}]
    }
    set initial $state
    set changes {}

    set n 0
    foreach entry $conversions {
        incr n
        lassign $entry mode level
        set code [stimulus::code $mode $level]
        set calibrating [expr {$n <= $calibrations}]

        # Rising edges
        for {set k 0} {$k < 16} {incr k} {
            set next $state
            switch -- $k {
                0 { dict set next hold 0 }
                4 { dict set next toprst 0 }
                5 {
                    dict set next hold 1
                    dict set next latch 1
                    set dac $msb_trial
                }
                15 {
                    dict set next toprst 1
                    dict set next latch 0
                    set dac [expr {$calibrating && $n < $calibrations ? $pedestal : 0}]
                }
            }

            # Take the decision on one bit and try the next
            if {$k >= 6 && $k <= 14} {
                set decided [expr {15 - $k}]
                set dac [expr {($dac & ~(1 << $decided)) | ($code & (1 << $decided))}]
                set dac [expr {$dac | (1 << ($decided - 1))}]
            }
            for {set bit 0} {$bit < 10} {incr bit} {
                dict set next d$bit [expr {($dac >> $bit) & 1}]
            }
            set time [stimulus::edge $n $k]
            foreach signal $signals {
                if {[dict get $next $signal] != [dict get $state $signal]} {
                    lappend changes [list $time $signal [dict get $next $signal]]
                }
            }
            set state $next

            # Open and close the sampling window on F0 and F4
            if {$k == 0 || $k == 4} {
                set line [expr {$calibrating ? "cal" : "track"}]
                set value [expr {$k == 0}]
                lappend changes [list [stimulus::edge $n $k 1] $line $value]
                dict set state $line $value
            }
        }
    }
    return [list $initial [lsort -real -index 0 $changes]]
}

# Write one PWL source for a control line
proc stimulus::control {channel signal initial changes} {
    variable delay
    variable transition
    set level [list 0 "{vdd}"]
    set points [list "0 [lindex $level $initial]"]
    set value $initial
    foreach change $changes {
        lassign $change time name next
        if {$name ne $signal} {
            continue
        }
        set start [expr {$time + $delay}]
        lappend points [format "%.2fn %s" [expr {$start * 1e9}] [lindex $level $value]]
        lappend points [format "%.2fn %s" [expr {($start + $transition) * 1e9}] [lindex $level $next]]
        set value $next
    }
    stimulus::pwl $channel "V[string toupper $signal] ${signal}_src 0" $points
}

# Write a PWL source, four points a line
proc stimulus::pwl {channel head points} {
    set lines {}
    for {set index 0} {$index < [llength $points]} {incr index 4} {
        lappend lines [join [lrange $points $index [expr {$index + 3}]] " "]
    }
    set lines [lreplace $lines end end "[lindex $lines end])"]
    puts $channel "$head pwl([lindex $lines 0]"
    foreach line [lrange $lines 1 end] {
        puts $channel "+ $line"
    }
}

# Write the input staircase
# Each level is set while HOLD grounds BP and the switch is off.
proc stimulus::input {channel conversions} {
    variable step_lead
    variable step_time
    set points [list "0 0"]
    set level 0.0
    set n 0
    foreach entry $conversions {
        incr n
        set next [lindex $entry 1]
        if {$next != $level} {
            set start [expr {[stimulus::edge $n 0] - $step_lead}]
            lappend points [format "%.2fn %g" [expr {$start * 1e9}] $level]
            lappend points [format "%.2fn %g" [expr {($start + $step_time) * 1e9}] $next]
            set level $next
        }
    }
    stimulus::pwl $channel "VIN vin_src 0" $points
}

# Write the whole include file
proc stimulus::write {path conversions} {
    variable signals
    lassign [stimulus::events $conversions] initial changes
    set channel [open $path w]
    puts $channel "* Stress bench input and control lines"
    puts $channel "* Written by scripts/stimulus.tcl, which holds the conversion list. Run it again rather than edit this file."
    puts $channel "*"
    puts $channel "* Conversion 0 is reset, and R0 of conversion n lies at [format %g [expr {[stimulus::edge 0 0] * 1e9}]] ns + n us."
    set n 0
    foreach entry $conversions {
        incr n
        lassign $entry mode level
        puts $channel [format "* Conversion %d: %s, %g V, code %d" $n $mode $level [stimulus::code $mode $level]]
    }
    puts $channel ""
    stimulus::input $channel $conversions
    puts $channel ""
    foreach signal $signals {
        stimulus::control $channel $signal [dict get $initial $signal] $changes
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $root benches stress_stimulus.sp]}]
    if {[catch {stimulus::write $path $stimulus::conversions} message]} {
        puts stderr "stimulus: $message"
        exit 1
    }
    puts "stimulus: wrote $path"
}
