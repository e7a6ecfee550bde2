# Output spectrum and SNDR of a coherent record

namespace eval spectrum {}

# Return the complex DFT of a real record as a flat list re0 im0 re1 im1 ...
# The record length must be a power of two.
proc spectrum::fft {values} {
    set count [llength $values]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "a record of $count samples, a power of two is needed"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "the record holds '$value', which is not a number"
        }
    }

    # Put the samples in bit-reversed order
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$index & (1 << $bit)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $bit))}]
            }
        }
        lset re $reversed [expr {double([lindex $values $index])}]
    }

    # Combine the butterflies stage by stage
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set ar [lindex $re $start]
                set ai [lindex $im $start]
                set br [lindex $re $other]
                set bi [lindex $im $other]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset re $start [expr {$ar + $tr}]
                lset im $start [expr {$ai + $ti}]
                lset re $other [expr {$ar - $tr}]
                lset im $other [expr {$ai - $ti}]
            }
        }
    }

    set result {}
    foreach r $re i $im {
        lappend result $r $i
    }
    return $result
}

# Return the power of bins 0 to N/2 of a real record
proc spectrum::power {values} {
    set count [llength $values]
    set transform [spectrum::fft $values]
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set r [lindex $transform [expr {2 * $bin}]]
        set i [lindex $transform [expr {2 * $bin + 1}]]
        lappend powers [expr {$r * $r + $i * $i}]
    }
    return $powers
}

# Return the SNDR in dB of a coherent record whose carrier lies in bin cycles
# Everything but DC and the carrier counts as noise and distortion.
proc spectrum::sndr {values cycles} {
    set count [llength $values]
    if {![string is integer -strict $cycles] || $cycles < 1 || $cycles >= $count / 2} {
        error "carrier bin '$cycles' lies outside 1 to [expr {$count / 2 - 1}]"
    }
    set powers [spectrum::power $values]
    set carrier [lindex $powers $cycles]
    set rest 0.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin != $cycles} {
            set rest [expr {$rest + [lindex $powers $bin]}]
        }
    }
    if {$carrier <= 0.0} {
        error "the record has no carrier in bin $cycles"
    }
    if {$rest <= 0.0} {
        error "the record has no noise or distortion to measure"
    }
    return [expr {10.0 * log10($carrier / $rest)}]
}

# Return the level of bins 0 to N/2 in dB of a full-scale sine
proc spectrum::dbfs {values full_scale} {
    set reference [expr {($full_scale * [llength $values] / 4.0) ** 2}]
    set levels {}
    foreach power [spectrum::power $values] {
        lappend levels [expr {10.0 * log10(max($power, 1e-300) / $reference)}]
    }
    return $levels
}

# Return the carrier's level and the largest other bin, both in dB of full scale
proc spectrum::levels {values cycles full_scale} {
    set levels [spectrum::dbfs $values $full_scale]
    set spur -inf
    set spur_bin 0
    for {set bin 1} {$bin < [llength $levels]} {incr bin} {
        if {$bin != $cycles && [lindex $levels $bin] > $spur} {
            set spur [lindex $levels $bin]
            set spur_bin $bin
        }
    }
    return [list [lindex $levels $cycles] $spur_bin $spur]
}

# Read a record of codes, one a line
proc spectrum::read {path} {
    if {![file exists $path]} {
        error "no record at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    set values {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {![string is integer -strict $line]} {
            error "$path line $number holds '$line', not a code"
        }
        lappend values $line
    }
    return $values
}
