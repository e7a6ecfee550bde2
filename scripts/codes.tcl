# Converter codes, calibration and total error

source [file join [file dirname [info script]] waveform.tcl]

namespace eval codes {
    variable lsb 0.008
    variable levels 5
    variable calibrations 4
    variable pedestal 64
    variable bits {9 8 7 6 5 4 3 2 1 0}

    # The controller's outputs have settled for the last decision by then, and the R15 edge has not yet moved them.
    variable before_r15 3e-9
}

# Read a waveform table, once while a report holds it
proc codes::table {path} {
    variable held
    if {[info exists held] && [lindex $held 0] eq $path} {
        return [lindex $held 1]
    }
    return [waveform::read $path]
}

# Take the logic threshold from the calibration flag, which is high after reset
proc codes::threshold {names rows} {
    set high [waveform::maximum $rows [waveform::column $names calibrating]]
    if {$high < 1.0} {
        error "CALIBRATING never reaches a logic high level (largest value $high V)"
    }
    return [expr {$high / 2.0}]
}

# Read the bits of a bus of columns at one time
proc codes::word {rows columns time threshold} {
    set word 0
    foreach column $columns {
        set word [expr {2 * $word + ([waveform::at $rows $column $time] > $threshold)}]
    }
    return $word
}

# Return the columns of a bus, most significant bit first
proc codes::bus {names prefix bits} {
    return [lmap bit $bits {waveform::column $names $prefix$bit}]
}

# Return the first fall of TOPRST, the first sampling instant
proc codes::first_sample {names rows threshold} {
    set falls [waveform::falling $rows [waveform::column $names toprst] $threshold]
    if {[llength $falls] == 0} {
        error "TOPRST never falls, so no conversion started"
    }
    return [lindex $falls 0]
}

# Read every conversion that DONE marks
proc codes::conversions {path} {
    variable bits
    lassign [codes::table $path] names rows
    set threshold [codes::threshold $names $rows]
    set done [waveform::column $names done]
    set calibrating [waveform::column $names calibrating]
    set input [waveform::column $names vin_src]
    set outputs [codes::bus $names dout $bits]

    # Read each code in the middle of its DONE pulse
    set result {}
    foreach edge [waveform::rising $rows $done $threshold] {
        set middle [expr {$edge + 31.25e-9}]
        if {[waveform::at $rows $calibrating $middle] > $threshold} {
            error "DONE rises at $edge s while CALIBRATING is still high"
        }
        set code [codes::word $rows $outputs $middle $threshold]

        # Take the level from the middle of the conversion, when the pin draws no current
        set level [waveform::at $rows $input [expr {$edge - 500e-9}]]
        lappend result [list $level $code]
    }
    return $result
}

# Read the raw code of every conversion at its R15 edge
# TOPRST rises at R15, where the DAC lines hold the decided bits 9 to 1 and the
# trial of bit 0, and the comparator holds the decision on bit 0. TOPRST also
# rises with the supply at power-up, so edges count only after its first fall.
proc codes::raw {path} {
    variable bits
    variable before_r15
    lassign [codes::table $path] names rows
    set threshold [codes::threshold $names $rows]
    set toprst [waveform::column $names toprst]
    set calibrating [waveform::column $names calibrating]
    set comparator [waveform::column $names comp]
    set lines [codes::bus $names d [lrange $bits 0 end-1]]

    set first [codes::first_sample $names $rows $threshold]
    set result {}
    foreach edge [waveform::rising $rows $toprst $threshold] {
        if {$edge <= $first} {
            continue
        }
        set time [expr {$edge - $before_r15}]
        set decided [codes::word $rows $lines $time $threshold]
        set rejected [expr {[waveform::at $rows $comparator $time] > $threshold}]
        set raw [expr {2 * $decided + !$rejected}]
        set calibrating_now [expr {[waveform::at $rows $calibrating $time] > $threshold}]
        lappend result [list $calibrating_now $raw]
    }
    return $result
}

# Return the reset switches' gate level at the first sampling instant, the first fall of TOPRST
proc codes::first_sample_gate {path} {
    lassign [codes::table $path] names rows
    set threshold [codes::threshold $names $rows]
    set time [codes::first_sample $names $rows $threshold]
    return [waveform::at $rows [waveform::column $names resetg] $time]
}

# Return the calibration's code shifts and the offset it gives
# The offset is round((S - 256) / 4) with halves rounded up, as the controller takes it.
proc codes::calibration {raws} {
    variable calibrations
    variable pedestal
    set shifts {}
    set sum 0
    foreach entry [lrange $raws 0 [expr {$calibrations - 1}]] {
        lassign $entry calibrating raw
        if {!$calibrating} {
            error "conversion [expr {[llength $shifts] + 1}] is not a calibration conversion"
        }
        lappend shifts [expr {$raw - $pedestal}]
        incr sum $raw
    }
    if {[llength $shifts] != $calibrations} {
        error "[llength $shifts] calibration conversions, $calibrations expected"
    }
    foreach entry [lrange $raws $calibrations end] {
        if {[lindex $entry 0]} {
            error "more than $calibrations calibration conversions"
        }
    }
    set offset [expr {int(floor(($sum - $calibrations * $pedestal + $calibrations / 2) / double($calibrations)))}]
    return [list $shifts $offset]
}

# Return the code that the controller must give for a raw code
proc codes::corrected {raw offset} {
    set code [expr {$raw - $offset}]
    return [expr {$code < 0 ? 0 : ($code > 1023 ? 1023 : $code)}]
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

# Print codes, calibration, errors and the figures
proc codes::report {path} {
    variable held
    set held [list $path [waveform::read $path]]
    try {
        codes::summary $path
    } finally {
        unset held
    }
}

# Print the summary of one held run
proc codes::summary {path} {
    variable levels
    variable calibrations
    set conversions [codes::conversions $path]
    set count [llength $conversions]
    puts "done_pulses = $count"
    if {$count != $levels} {
        error "$count DONE pulses after calibration, $levels expected"
    }

    # Check the correction against the raw codes
    set raws [codes::raw $path]
    if {[llength $raws] != $calibrations + $levels} {
        error "[llength $raws] conversions reached R15, [expr {$calibrations + $levels}] expected"
    }
    lassign [codes::calibration $raws] shifts offset
    set index 0
    set worst_shift 0
    foreach shift $shifts {
        incr index
        puts [format "calibration %d, raw %d, code shift %+d LSB" $index [expr {$shift + 64}] $shift]
        if {abs($shift) > $worst_shift} {
            set worst_shift [expr {abs($shift)}]
        }
    }
    puts [format "offset applied %+d LSB" $offset]
    puts [format "reset gate at the first sampling instant %.3f V" [codes::first_sample_gate $path]]
    foreach conversion $conversions entry [lrange $raws $calibrations end] {
        set code [lindex $conversion 1]
        set raw [lindex $entry 1]
        set expected [codes::corrected $raw $offset]
        if {$code != $expected} {
            error "DOUT $code after raw code $raw, the correction by $offset LSB gives $expected"
        }
    }

    lassign [codes::errors $conversions] errors worst
    foreach conversion $conversions error $errors entry [lrange $raws $calibrations end] {
        lassign $conversion level code
        puts [format "level %.3f V, raw %4d, code %4d, error %+.2f LSB" $level [lindex $entry 1] $code $error]
    }
    puts "cal_shift_lsb = $worst_shift"
    puts [format "total_error_lsb = %.3f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::main codes convert.txt codes::report $argv
}
