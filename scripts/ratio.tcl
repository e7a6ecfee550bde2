# Capacitor array ratio

source [file join [file dirname [info script]] waveform.tcl]

namespace eval ratio {
    variable nominal [expr {1024.0 / 150.0}]
}

# Return the DAC and sampling capacitances in farads from the AC currents into X
proc ratio::capacitances {path} {
    lassign [waveform::read $path 1] names rows
    if {[llength $rows] != 1} {
        error "[llength $rows] frequencies in $path, one expected"
    }
    set row [lindex $rows 0]
    set frequency [lindex $row [waveform::column $names frequency]]
    if {$frequency <= 0.0} {
        error "frequency $frequency Hz is not positive"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set values {}
    foreach group {dac bp} {
        set real [lindex $row [waveform::column $names ${group}_re]]
        set imaginary [lindex $row [waveform::column $names ${group}_im]]
        set current [expr {hypot($real, $imaginary)}]
        if {$current == 0.0} {
            error "no current into X when $group is driven"
        }
        lappend values [expr {$current / $omega}]
    }
    return $values
}

# Return the error of the ratio from 1024/150 in percent
proc ratio::error_pct {dac sampling} {
    variable nominal
    return [expr {100.0 * ($dac / $sampling / $nominal - 1.0)}]
}

# Print the figures
proc ratio::report {path} {
    lassign [ratio::capacitances $path] dac sampling
    puts [format "dac_pf = %.5f" [expr {$dac * 1e12}]]
    puts [format "sampling_pf = %.5f" [expr {$sampling * 1e12}]]
    puts [format "ratio = %.6f" [expr {$dac / $sampling}]]
    puts [format "error_pct = %.4f" [ratio::error_pct $dac $sampling]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::main ratio array_ratio.txt ratio::report $argv
}
