# MSB trial settling at X

source [file join [file dirname [info script]] waveform.tcl]

namespace eval msb_settling {
    variable band 0.5e-3
    variable window 60e-9
    variable average 5e-9
    variable reset_error 20e-3
    variable step_range {0.4 0.6}
    variable failing_ns 1000.0
}

# Return the settling time from D9's rise, X's step and the reason the trial is not valid, if it is not
# The final value is X averaged over the last 5 ns of the window. A trial without one D9 edge, with X off
# VREF before it or with a step far from 512/1220 of VREF gives no settling time.
proc msb_settling::measure {path} {
    variable band
    variable window
    variable average
    variable reset_error
    variable step_range
    lassign [waveform::read $path] names rows
    set d9 [waveform::column $names d9]
    set x [waveform::column $names x]
    set reference [waveform::column $names vref]
    set supply [waveform::column $names vdd]

    # Find the one D9 edge at half the supply
    set vdd [waveform::maximum $rows $supply]
    set edges [waveform::rising $rows $d9 [expr {$vdd / 2.0}]]
    if {[llength $edges] != 1} {
        return [list "" "" "D9 rises [llength $edges] times, once expected"]
    }
    set edge [lindex $edges 0]
    if {[lindex $rows end 0] < $edge + $window} {
        error "the waveform ends before the trial window does"
    }

    # Check that X starts from VREF
    set start [waveform::at $rows $x $edge]
    set vref [waveform::at $rows $reference $edge]
    if {abs($start - $vref) > $reset_error} {
        return [list "" "" [format "X is %.1f mV from VREF when D9 rises" [expr {($start - $vref) * 1e3}]]]
    }

    # Average X over the end of the window
    set sum 0.0
    set count 0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $edge + $window - $average && $time <= $edge + $window} {
            set sum [expr {$sum + [lindex $row $x]}]
            incr count
        }
    }
    if {$count < 2} {
        error "only $count samples in the last [expr {$average * 1e9}] ns of the window"
    }
    set final [expr {$sum / $count}]
    set step [expr {$final - $start}]
    lassign $step_range low high
    if {$step < $low || $step > $high} {
        return [list "" $step [format "X steps by %.1f mV, %.0f to %.0f mV expected" [expr {$step * 1e3}] [expr {$low * 1e3}] [expr {$high * 1e3}]]]
    }

    # Find the last sample outside the band, and where X enters it after that
    set last -1
    set index 0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $edge && $time <= $edge + $window && abs([lindex $row $x] - $final) >= $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        error "X never leaves the band, though it steps by [format %.1f [expr {$step * 1e3}]] mV"
    }
    set before [lindex $rows $last]
    set after [lindex $rows [expr {$last + 1}]]
    if {[lindex $after 0] > $edge + $window} {
        return [list "" $step "X is still outside the band at the end of the window"]
    }
    set v0 [expr {abs([lindex $before $x] - $final)}]
    set v1 [expr {abs([lindex $after $x] - $final)}]
    set t0 [lindex $before 0]
    set t1 [lindex $after 0]
    set settled [expr {$t0 + ($t1 - $t0) * ($v0 - $band) / ($v0 - $v1)}]
    return [list [expr {$settled - $edge}] $step ""]
}

# Print the figures, a failing settling time where the trial is not valid
proc msb_settling::report {path} {
    variable failing_ns
    lassign [measure $path] time step problem
    if {$problem ne ""} {
        puts stderr "msb_settling: $problem"
        puts [format "settle_ns = %.1f" $failing_ns]
    } else {
        puts [format "settle_ns = %.3f" [expr {$time * 1e9}]]
    }
    if {$step ne ""} {
        puts [format "x_step_mv = %.2f" [expr {$step * 1e3}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::main msb_settling msb_settling.txt msb_settling::report $argv
}
