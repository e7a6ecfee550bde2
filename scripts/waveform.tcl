# Waveform table reading

namespace eval waveform {}

# Read a wrdata table written with wr_singlescale and wr_vecnames
proc waveform::read {path {minimum 2}} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < $minimum + 1} {
        error "waveform file $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "line $number of $path has [llength $fields] fields, $width expected"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "line $number of $path holds '$field', not a number"
            }
        }
        lappend rows $fields
    }
    return [list $names $rows]
}

# Return the column index of a vector, case-insensitive
proc waveform::column {names name} {
    set index [lsearch -exact [string tolower $names] [string tolower $name]]
    if {$index < 0} {
        error "waveform has no column $name"
    }
    return $index
}

# Interpolate a column linearly at a time
proc waveform::at {rows column time} {
    set last [expr {[llength $rows] - 1}]
    if {$time > [lindex $rows $last 0]} {
        error "time $time lies beyond the waveform, which ends at [lindex $rows $last 0]"
    }
    if {$time <= [lindex $rows 0 0]} {
        return [lindex $rows 0 $column]
    }
    set high [waveform::index $rows $time]
    set low [expr {$high - 1}]
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Return the index of the first row at or after a time, or the row count past the end
proc waveform::index {rows time} {
    set count [llength $rows]
    if {$count == 0 || [lindex $rows end 0] < $time} {
        return $count
    }
    if {[lindex $rows 0 0] >= $time} {
        return 0
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] < $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# List the times at which a column crosses a threshold in one direction
proc waveform::crossings {rows column threshold direction} {
    set edges {}
    set previous {}
    foreach row $rows {
        set value [lindex $row $column]
        if {$previous ne {}} {
            set last [lindex $previous $column]
            if {$direction * ($last - $threshold) < 0 && $direction * ($value - $threshold) >= 0} {
                set t0 [lindex $previous 0]
                set t1 [lindex $row 0]
                lappend edges [expr {$t0 + ($t1 - $t0) * ($threshold - $last) / ($value - $last)}]
            }
        }
        set previous $row
    }
    return $edges
}

# List the times at which a column rises through a threshold
proc waveform::rising {rows column threshold} {
    return [waveform::crossings $rows $column $threshold 1]
}

# List the times at which a column falls through a threshold
proc waveform::falling {rows column threshold} {
    return [waveform::crossings $rows $column $threshold -1]
}

# Return the largest value of a column
proc waveform::maximum {rows column} {
    set largest -1e300
    foreach row $rows {
        set value [lindex $row $column]
        if {$value > $largest} {
            set largest $value
        }
    }
    return $largest
}

# Run a report on the file named on the command line, or on the one signoff's run wrote
proc waveform::main {tool file report arguments} {
    global env
    if {[llength $arguments] > 0} {
        set path [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $file]
    } else {
        puts stderr "$tool: give the waveform file, or run under signoff"
        exit 2
    }
    if {[catch {$report $path} message]} {
        puts stderr "$tool: $message"
        exit 1
    }
}
