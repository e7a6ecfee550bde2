# Front-end spectrum and SFDR

source [file join [file dirname [info script]] waveform.tcl]

namespace eval sfdr {
    variable samples 128
    variable delay 200e-9
}

# Read the held sample after each HOLD edge, as Y minus X
proc sfdr::held {path} {
    variable samples
    variable delay
    lassign [waveform::read $path] names rows
    set hold [waveform::column $names hold]
    set top [waveform::column $names x]
    set dummy [waveform::column $names y]

    # Take the last edges, after the switch has started up
    set high [waveform::maximum $rows $hold]
    if {$high < 1.0} {
        error "HOLD never reaches a logic high level (largest value $high V)"
    }
    set edges [waveform::rising $rows $hold [expr {$high / 2.0}]]
    set last [expr {[llength $edges] - $samples}]
    while {$last >= 0 && [lindex $edges end] + $delay > [lindex $rows end 0]} {
        set edges [lrange $edges 0 end-1]
        set last [expr {[llength $edges] - $samples}]
    }
    if {$last < 0} {
        error "[llength $edges] complete HOLD edges, $samples needed"
    }
    set values {}
    foreach edge [lrange $edges $last end] {
        set time [expr {$edge + $delay}]
        lappend values [expr {[waveform::at $rows $dummy $time] - [waveform::at $rows $top $time]}]
    }
    return $values
}

# Return the magnitude of each DFT bin from 1 to N/2
proc sfdr::spectrum {values} {
    set count [llength $values]
    set pi [expr {acos(-1.0)}]
    set magnitudes {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set angle [expr {2.0 * $pi * $bin * $index / $count}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
            incr index
        }
        lappend magnitudes [expr {hypot($real, $imaginary)}]
    }
    return $magnitudes
}

# Return the SFDR in dB, the largest bin against the next largest
proc sfdr::sfdr {values} {
    variable samples
    if {[llength $values] != $samples} {
        error "[llength $values] samples, $samples expected"
    }
    set magnitudes [sfdr::spectrum $values]
    set ordered [lsort -real -decreasing $magnitudes]
    set carrier [lindex $ordered 0]
    set spur [lindex $ordered 1]
    set bin [expr {[lsearch -exact $magnitudes $carrier] + 1}]
    if {$spur <= 0.0} {
        error "the spectrum has no spur to measure"
    }
    return [list [expr {20.0 * log10($carrier / $spur)}] $bin]
}

# Print the figure
proc sfdr::report {path} {
    lassign [sfdr::sfdr [sfdr::held $path]] decibels bin
    puts "carrier in bin $bin of [expr {$sfdr::samples / 2}]"
    puts [format "sfdr_db = %.2f" $decibels]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::main sfdr frontend.txt sfdr::report $argv
}
