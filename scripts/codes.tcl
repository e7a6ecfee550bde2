# Converter codes and total error

source [file join [file dirname [info script]] waveform.tcl]

namespace eval codes {
    variable lsb 0.008
    variable levels 5
}

# Read every conversion that DONE marks
proc codes::conversions {path} {
    lassign [waveform::read $path] names rows
    set done [waveform::column $names done]
    set calibrating [waveform::column $names calibrating]
    set input [waveform::column $names vin_src]
    set bits {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend bits [waveform::column $names dout$bit]
    }

    # Take the logic threshold from the calibration flag, which is high after reset
    set high [waveform::maximum $rows $calibrating]
    if {$high < 1.0} {
        error "CALIBRATING never reaches a logic high level (largest value $high V)"
    }
    set threshold [expr {$high / 2.0}]

    # Read each code in the middle of its DONE pulse
    set result {}
    foreach edge [waveform::rising $rows $done $threshold] {
        set middle [expr {$edge + 31.25e-9}]
        if {[waveform::at $rows $calibrating $middle] > $threshold} {
            error "DONE rises at $edge s while CALIBRATING is still high"
        }
        set code 0
        foreach column $bits {
            set code [expr {2 * $code + ([waveform::at $rows $column $middle] > $threshold)}]
        }

        # Take the level from the middle of the conversion, when the pin draws no current
        set level [waveform::at $rows $input [expr {$edge - 500e-9}]]
        lappend result [list $level $code]
    }
    return $result
}

# Return the error of each conversion and the largest magnitude
proc codes::errors {conversions} {
    variable lsb
    set errors {}
    set worst 0.0
    foreach conversion $conversions {
        lassign $conversion level code
        set error [expr {$code - $level / $lsb}]
        lappend errors $error
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    return [list $errors $worst]
}

# Print codes, errors and the figures
proc codes::report {path} {
    variable levels
    set conversions [codes::conversions $path]
    set count [llength $conversions]
    puts "done_pulses = $count"
    if {$count != $levels} {
        error "$count DONE pulses after calibration, $levels expected"
    }
    lassign [codes::errors $conversions] errors worst
    foreach conversion $conversions error $errors {
        lassign $conversion level code
        puts [format "level %.3f V, code %4d, error %+.2f LSB" $level $code $error]
    }
    puts [format "total_error_lsb = %.3f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::main codes convert.txt codes::report $argv
}
