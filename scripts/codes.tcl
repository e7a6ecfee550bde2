# Converter codes, calibration and total error

source [file join [file dirname [info script]] waveform.tcl]

namespace eval codes {
    variable lsb 0.008
    variable levels 5
    variable calibrations 4
    variable pedestal 64
    variable bits {9 8 7 6 5 4 3 2 1 0}

    # The controller refuses a calibration result further than this from the pedestal, at most this often
    variable accepted_shift 15
    variable most_refused 4

    # Clock period, and half an LSB at X for the trials' settling
    # A trial is read 1 ns before its falling edge, ahead of the latch's kickback.
    variable period 62.5e-9
    variable settle_tolerance 0.5e-3
    variable before_decision 1e-9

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

# Return the calibration's code shifts, the offset it gives and the shifts it refused
# The offset is round((S - 256) / 4) with halves rounded up over the kept results, as the controller
# takes it. A result further than 15 LSB from the pedestal is refused, at most four times.
proc codes::calibration {raws} {
    variable calibrations
    variable pedestal
    variable accepted_shift
    variable most_refused
    set shifts {}
    set refused {}
    set sum 0
    set index 0
    foreach entry $raws {
        lassign $entry calibrating raw
        incr index
        if {[llength $shifts] == $calibrations} {
            if {$calibrating} {
                error "conversion $index calibrates after $calibrations kept results"
            }
            continue
        }
        if {!$calibrating} {
            error "conversion $index is not a calibration conversion, [llength $shifts] results kept"
        }
        set shift [expr {$raw - $pedestal}]
        if {abs($shift) > $accepted_shift && [llength $refused] < $most_refused} {
            lappend refused $shift
        } else {
            lappend shifts $shift
            incr sum $raw
        }
    }
    if {[llength $shifts] != $calibrations} {
        error "[llength $shifts] calibration results kept, $calibrations expected"
    }
    set offset [expr {int(floor(($sum - $calibrations * $pedestal + $calibrations / 2) / double($calibrations)))}]
    return [list $shifts $offset $refused]
}

# Return X's peak during the searches and the slowest trial's settling margin
# Each search runs from R5, a period after TOPRST falls, to R15, where TOPRST rises. Trial j of a
# conversion starts at R(5 + j) and is decided at the falling edge after it. Its margin is the time
# from the moment X - Y stays within half an LSB of its value 1 ns before that edge to that instant.
proc codes::search {path} {
    variable period
    variable settle_tolerance
    variable before_decision
    lassign [codes::table $path] names rows
    set threshold [codes::threshold $names $rows]
    set toprst [waveform::column $names toprst]
    set x [waveform::column $names x]
    set y [waveform::column $names y]
    set rises [waveform::rising $rows $toprst $threshold]
    set peak -1e300
    set peak_time 0
    set margin 1e300
    set slowest {}
    set conversion 0
    foreach fall [waveform::falling $rows $toprst $threshold] {
        set end {}
        foreach rise $rises {
            if {$rise > $fall} {
                set end $rise
                break
            }
        }
        if {$end eq {}} {
            continue
        }
        incr conversion

        # Take the peak over the whole search
        set first [waveform::index $rows [expr {$fall + $period}]]
        set last [waveform::index $rows $end]
        for {set index $first} {$index < $last} {incr index} {
            set value [lindex $rows $index $x]
            if {$value > $peak} {
                set peak $value
                set peak_time [lindex $rows $index 0]
            }
        }

        # Time each trial's settling against its decision
        for {set trial 0} {$trial < 10} {incr trial} {
            set start [expr {$fall + (1 + $trial) * $period}]
            set decision [expr {$start + $period / 2.0 - $before_decision}]
            set final [expr {[waveform::at $rows $x $decision] - [waveform::at $rows $y $decision]}]
            set settled $start
            set last_row [waveform::index $rows $decision]
            for {set index [waveform::index $rows $start]} {$index < $last_row} {incr index} {
                set row [lindex $rows $index]
                if {abs([lindex $row $x] - [lindex $row $y] - $final) > $settle_tolerance} {
                    set settled [lindex $rows [expr {$index + 1}] 0]
                }
            }
            if {$decision - $settled < $margin} {
                set margin [expr {$decision - $settled}]
                set slowest [list $conversion [expr {9 - $trial}]]
            }
        }
    }
    if {$conversion == 0} {
        error "no search runs from a fall of TOPRST to its rise"
    }
    return [list $peak $peak_time $margin {*}$slowest]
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
    lassign [codes::calibration $raws] shifts offset refused
    set made [expr {$calibrations + [llength $refused]}]
    if {[llength $raws] != $made + $levels} {
        error "[llength $raws] conversions reached R15, [expr {$made + $levels}] expected"
    }
    set index 0
    set worst_shift 0
    foreach shift $refused {
        incr index
        puts [format "calibration result %d refused, raw %d, code shift %+d LSB" $index [expr {$shift + 64}] $shift]
    }
    foreach shift [concat $shifts $refused] {
        if {abs($shift) > $worst_shift} {
            set worst_shift [expr {abs($shift)}]
        }
    }
    foreach shift $shifts {
        incr index
        puts [format "calibration %d, raw %d, code shift %+d LSB" $index [expr {$shift + 64}] $shift]
    }
    puts [format "offset applied %+d LSB" $offset]
    puts [format "reset gate at the first sampling instant %.3f V" [codes::first_sample_gate $path]]
    foreach conversion $conversions entry [lrange $raws $made end] {
        set code [lindex $conversion 1]
        set raw [lindex $entry 1]
        set expected [codes::corrected $raw $offset]
        if {$code != $expected} {
            error "DOUT $code after raw code $raw, the correction by $offset LSB gives $expected"
        }
    }

    lassign [codes::errors $conversions] errors worst
    foreach conversion $conversions error $errors entry [lrange $raws $made end] {
        lassign $conversion level code
        puts [format "level %.3f V, raw %4d, code %4d, error %+.2f LSB" $level [lindex $entry 1] $code $error]
    }

    # Report the search
    lassign [codes::search $path] peak peak_time margin conversion bit
    puts [format "x_search_peak_v = %.3f" $peak]
    puts [format "X peaks at %.3f V at %.1f ns, during a search" $peak [expr {$peak_time * 1e9}]]
    puts [format "settle_margin_ns = %.1f" [expr {$margin * 1e9}]]
    puts [format "the slowest trial, bit %d of conversion %d, settles within half an LSB %.1f ns before it is read" \
        $bit $conversion [expr {$margin * 1e9}]]
    puts "cal_shift_lsb = $worst_shift"
    puts [format "total_error_lsb = %.3f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::main codes convert.txt codes::report $argv
}
