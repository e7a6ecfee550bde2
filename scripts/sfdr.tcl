# Front-end spectrum and SFDR

source [file join [file dirname [info script]] waveform.tcl]

namespace eval sfdr {
    variable samples 128
    variable lead 2e-9
    variable units 1220
    variable vref 1.2
    variable residue_limit 16
    variable residues {}
}

# Read each sample as the DAC code plus the residue, just before TOPRST rises at R15
# The residue Y - X counts in LSB at X, that is VREF over the units of capacitance on X
# (1,174 array units and about 46 of wire, preamp gate and switch junction at tt, within 1 %
# at ss and ff). A larger residue than the limit means X was read away from where the comparator
# decides. Within 16 LSB the preamp's 2 % change of capacitance over 1 V moves a sample by less
# than 0.01 LSB.
proc sfdr::samples {path} {
    variable samples
    variable lead
    variable units
    variable vref
    variable residue_limit
    variable residues
    lassign [waveform::read $path] names rows
    set reset [waveform::column $names toprst]
    set top [waveform::column $names x]
    set dummy [waveform::column $names y]
    set bits {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend bits [waveform::column $names d$bit]
    }

    # Take the logic levels from TOPRST
    set high [waveform::maximum $rows $reset]
    if {$high < 1.0} {
        error "TOPRST never reaches a logic high level (largest value $high V)"
    }
    set edges [waveform::rising $rows $reset [expr {$high / 2.0}]]
    set first [expr {[llength $edges] - $samples}]
    if {$first < 0} {
        error "[llength $edges] TOPRST edges, $samples needed"
    }

    set values {}
    set residues {}
    foreach edge [lrange $edges $first end] {
        set time [expr {$edge - $lead}]

        # Read the code, which must sit at a logic level
        set code 0
        foreach column $bits {
            set level [waveform::at $rows $column $time]
            if {$level > 0.1 * $high && $level < 0.9 * $high} {
                error "a DAC input sits at $level V at $time s"
            }
            set code [expr {2 * $code + ($level > $high / 2.0)}]
        }

        # Add the residue
        set residue [expr {([waveform::at $rows $dummy $time] - [waveform::at $rows $top $time]) * $units / $vref}]
        if {abs($residue) > $residue_limit} {
            error [format "X lies %.1f LSB from Y at %g s, more than %g" $residue $time $residue_limit]
        }
        lappend residues $residue
        lappend values [expr {$code + $residue}]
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

# Return the level in dBc of harmonics 2 to 5 of the carrier bin, folded into the first Nyquist zone
proc sfdr::harmonics {values carrier} {
    set count [llength $values]
    set magnitudes [sfdr::spectrum $values]
    set reference [lindex $magnitudes [expr {$carrier - 1}]]
    set levels {}
    for {set order 2} {$order <= 5} {incr order} {
        set bin [expr {($order * $carrier) % $count}]
        if {$bin > $count / 2} {
            set bin [expr {$count - $bin}]
        }
        set magnitude [lindex $magnitudes [expr {$bin - 1}]]
        if {$bin == 0 || $magnitude <= 0.0} {
            lappend levels $order $bin {}
        } else {
            lappend levels $order $bin [expr {20.0 * log10($magnitude / $reference)}]
        }
    }
    return $levels
}

# Print the figure, with the harmonics and the range of the residue for diagnosis
proc sfdr::report {path} {
    variable samples
    set values [sfdr::samples $path]
    lassign [sfdr::sfdr $values] decibels bin
    puts "carrier in bin $bin of [expr {$samples / 2}]"
    foreach {order harmonic level} [sfdr::harmonics $values $bin] {
        if {$level ne {}} {
            puts [format "harmonic %d in bin %d at %.1f dBc" $order $harmonic $level]
        }
    }
    puts [format "residue from %.2f to %.2f LSB" [tcl::mathfunc::min {*}$sfdr::residues] [tcl::mathfunc::max {*}$sfdr::residues]]
    puts [format "sfdr_db = %.2f" $decibels]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waveform::main sfdr frontend.txt sfdr::report $argv
}
