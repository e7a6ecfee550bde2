# Hold settling of BP

source [file join [file dirname [info script]] waveform.tcl]

namespace eval settling {
    variable band 2e-3
    variable window 31.25e-9
    variable full_scale 8.0
}

# Return the time from HOLD's rise until BP stays within the band, and BP at the end of the window
proc settling::measure {path} {
    variable band
    variable window
    variable full_scale
    lassign [waveform::read $path] names rows
    set hold [waveform::column $names hold]
    set bp [waveform::column $names bp]
    set supply [waveform::column $names vdd]

    # Find the one HOLD edge at half the supply
    set vdd [waveform::maximum $rows $supply]
    set edges [waveform::rising $rows $hold [expr {$vdd / 2.0}]]
    if {[llength $edges] != 1} {
        error "HOLD rises [llength $edges] times, once expected"
    }
    set edge [lindex $edges 0]
    set start [waveform::at $rows $bp $edge]
    if {$start < $full_scale} {
        error "BP is at $start V when HOLD rises, not at full scale"
    }
    if {[lindex $rows end 0] < $edge + $window} {
        error "the waveform ends before the hold window does"
    }

    # Find the last sample outside the band, and where BP enters it after that
    set last -1
    set index 0
    foreach row $rows {
        if {abs([lindex $row $bp]) >= $band} {
            set last $index
        }
        incr index
    }
    if {$last == [llength $rows] - 1} {
        error "BP is still [lindex $rows end $bp] V at the end of the waveform"
    }
    set before [lindex $rows $last]
    set after [lindex $rows [expr {$last + 1}]]
    set v0 [expr {abs([lindex $before $bp])}]
    set v1 [expr {abs([lindex $after $bp])}]
    set t0 [lindex $before 0]
    set t1 [lindex $after 0]
    set settled [expr {$t0 + ($t1 - $t0) * ($v0 - $band) / ($v0 - $v1)}]
    return [list [expr {$settled - $edge}] [waveform::at $rows $bp [expr {$edge + $window}]]]
}

# Print the figures
proc settling::report {path} {
    lassign [settling::measure $path] time level
    puts [format "settle_ns = %.3f" [expr {$time * 1e9}]]
    puts [format "bp_window_mv = %.4f" [expr {$level * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::main settling hold_settling.txt settling::report $argv
}
