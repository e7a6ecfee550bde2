# Device stress from the simulated netlist

namespace eval stress {
    variable figures {gate_v drain_v lv_device_v}
    variable listing stress_netlist.txt
    variable save_script stress_save.ngs
    variable measure_script stress_measure.ngs
    variable table stress_values.txt

    # Measurements of each device class, with the figure that holds them
    # The g5v0d10v5 gate is held against the channel, which is pinned at whichever diffusion acts as
    # source (the lower one in an NMOS, the higher in a PMOS), and against the body. Its gate-to-drain
    # voltage with the device off is bounded by the drain rating instead, so it is only printed.
    variable rules {
        high {
            gate_v {gate channel} gate_v {gate body}
            drain_v {drain source}
            gate_drain {gate drain}
        }
        low {
            lv_device_v {drain gate} lv_device_v {drain source} lv_device_v {drain body}
            lv_device_v {gate source} lv_device_v {gate body} lv_device_v {source body}
        }
    }
}

# Return the class of a kit transistor from the name of its element inside the kit's subcircuit
proc stress::class {leaf} {
    if {[regexp {^msky130_fd_pr__([np]fet_g5v0d10v5)$} $leaf -> type]} {
        return [list high $type]
    }
    if {[regexp {^msky130_fd_pr__([np]fet_01v8(?:_lvt|_hvt)?)$} $leaf -> type]} {
        return [list low $type]
    }
    return {}
}

# Read the transistors of a listing written by 'listing expand'
# Every other element (capacitors, resistors, diodes, sources) is counted and left out.
proc stress::devices {path} {
    if {![file readable $path]} {
        error "netlist listing $path is missing"
    }
    set channel [open $path r]
    set devices {}
    set others 0
    set number 0
    set cards 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*\d+\s+:\s+(\S.*)$} $line -> card]} {
            if {$cards > 0} {
                close $channel
                error "line $number of $path is not a listing line: '[string range $line 0 60]'"
            }
            continue
        }
        incr cards
        set first [string tolower [string index $card 0]]
        if {$first eq "." || $first eq "*"} {
            continue
        }
        if {$first ne "m"} {
            incr others
            continue
        }

        # Take the four terminals and the class
        set fields [regexp -all -inline {\S+} $card]
        if {[llength $fields] < 6} {
            close $channel
            error "line $number of $path has a transistor with [llength $fields] fields"
        }
        lassign $fields name drain gate source body
        set leaf [lindex [split $name .] end]
        set class [stress::class $leaf]
        if {$class eq {}} {
            close $channel
            error "transistor $name has no stress pairs: $leaf is neither a g5v0d10v5 nor a 1.8 V device"
        }
        foreach node [list $drain $gate $source $body] {
            if {![regexp {^[A-Za-z0-9_.#]+$} $node]} {
                close $channel
                error "transistor $name has a terminal on '$node', which ngspice cannot name in v()"
            }
        }
        regsub {^m\.} [join [lrange [split $name .] 0 end-1] .] {} instance
        lappend devices [list $instance {*}$class $drain $gate $source $body]
    }
    close $channel
    if {$cards == 0} {
        error "$path holds no listing"
    }
    if {[llength $devices] == 0} {
        error "$path holds no transistor"
    }
    return [list $devices $others]
}

# Return every measurement of every device, as figure, device, type, terminals and key
# A key names what ngspice measures: "a,b" for a node pair and "n:g,d,s" or "p:g,d,s" for a gate
# against its channel. A pair of one node gets an empty key, with nothing to measure.
proc stress::items {devices} {
    variable rules
    set items {}
    foreach device $devices {
        lassign $device instance class type drain gate source body
        set nodes [dict create drain $drain gate $gate source $source body $body]
        foreach {figure terminals} [dict get $rules $class] {
            lassign $terminals first second
            if {$second eq "channel"} {
                set ends [lsort -unique [list $drain $source]]
                if {[llength $ends] == 1} {
                    set key [stress::key $gate $drain]
                } else {
                    set key "[string index $type 0]:$gate,[join $ends ,]"
                }
            } else {
                set key [stress::key [dict get $nodes $first] [dict get $nodes $second]]
            }
            lappend items [list $figure $instance $type $first $second $key]
        }
    }
    return $items
}

# Return the key of a node pair, in one order, or an empty key for one node
proc stress::key {first second} {
    if {$first eq $second} {
        return ""
    }
    return [join [lsort [list $first $second]] ,]
}

# Return the nodes of a key
proc stress::nodes {key} {
    regsub {^[np]:} $key {} list
    return [split $list ,]
}

# Return the ngspice expression for a node
proc stress::voltage {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# Return the ngspice expression of a key
proc stress::expression {key} {
    if {[regexp {^([np]):([^,]+),([^,]+),([^,]+)$} $key -> polarity gate one two]} {
        set one [stress::voltage $one]
        set two [stress::voltage $two]
        set sign [expr {$polarity eq "n" ? "-" : "+"}]
        return "abs([stress::voltage $gate] - ($one + $two $sign abs($one - $two)) / 2)"
    }
    lassign [stress::nodes $key] one two
    return "abs([stress::voltage $one] - [stress::voltage $two])"
}

# Return the keys that need a measurement, and the nodes they need
proc stress::measured {items} {
    set keys [dict create]
    foreach item $items {
        set key [lindex $item 5]
        if {$key ne ""} {
            dict set keys $key 1
        }
    }
    set nodes [dict create]
    foreach key [dict keys $keys] {
        foreach node [stress::nodes $key] {
            if {$node ne "0"} {
                dict set nodes $node 1
            }
        }
    }
    return [list [dict keys $keys] [dict keys $nodes]]
}

# Write the ngspice scripts that list the nodes to save and measure each key
proc stress::prepare {folder} {
    variable listing
    variable save_script
    variable measure_script
    variable table
    lassign [stress::devices [file join $folder $listing]] devices others
    lassign [stress::measured [stress::items $devices]] keys nodes

    # List every node that a measurement needs
    # A save command inside a sourced script does not reach the next run, so the deck saves this list itself.
    set channel [open [file join $folder $save_script] w]
    puts $channel "*ng_script"
    puts $channel "set stress_nodes = ( [join $nodes " "] )"
    close $channel

    # Measure the largest value of each key and when it comes
    # Each key starts from no vectors, so a failed one leaves its line short instead of repeating the last.
    set channel [open [file join $folder $measure_script] w]
    puts $channel "*ng_script"
    puts $channel "echo \"key volts seconds\" > $table"
    puts $channel "let stress_value = 0"
    puts $channel "let stress_most = 0"
    puts $channel "let stress_when = 0"
    foreach key $keys {
        puts $channel "unlet stress_value stress_most stress_when"
        puts $channel "let stress_value = [stress::expression $key]"
        puts $channel "let stress_most = vecmax(stress_value)"
        puts $channel "let stress_when = vecmax(time * (stress_value ge stress_most))"
        puts $channel "echo \"$key \$&stress_most \$&stress_when\" >> $table"
    }
    close $channel
    return "stress: [llength $devices] transistors, $others other elements, [llength $keys] measurements, [llength $nodes] nodes saved"
}

# Read the measured table
proc stress::table {path} {
    if {![file readable $path]} {
        error "measurement table $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "key volts seconds"} {
        error "$path does not begin with its heading"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "line $number of $path has [llength $fields] fields, 3 expected: '$line'"
        }
        lassign $fields key volts seconds
        foreach value [list $volts $seconds] {
            if {![string is double -strict $value]} {
                error "line $number of $path holds '$value', not a number"
            }
        }
        if {[dict exists $values $key]} {
            error "line $number of $path measures $key a second time"
        }
        dict set values $key [list $volts $seconds]
    }
    return $values
}

# Return the worst item of each figure, as value, device, type, terminals and time
proc stress::worst {items values} {
    variable figures
    set worst [dict create]
    foreach item $items {
        lassign $item figure instance type first second key
        if {$key eq ""} {
            set result [list 0.0 {}]
        } elseif {[dict exists $values $key]} {
            set result [dict get $values $key]
        } else {
            error "no value for $key, which $instance needs ($first to $second): a node was not saved or measured"
        }
        lassign $result volts seconds
        if {![dict exists $worst $figure] || $volts > [lindex [dict get $worst $figure] 0]} {
            dict set worst $figure [list $volts $instance $type $first $second $seconds]
        }
    }
    foreach figure $figures {
        if {![dict exists $worst $figure]} {
            error "no device gives $figure"
        }
    }
    return $worst
}

# Describe the worst item of a figure
proc stress::describe {name worst} {
    lassign $worst volts instance type first second seconds
    set pair "$first to $second"
    if {$second eq "channel"} {
        set pair "gate to channel ([expr {[string index $type 0] eq "n" ? "lower" : "higher"}] of drain and source)"
    }
    if {$seconds eq {}} {
        return "stress: $name comes from $instance ($type), $pair, which share a node"
    }
    return [format "stress: %s comes from %s (%s), %s, at %.2f ns" $name $instance $type $pair [expr {$seconds * 1e9}]]
}

# Return the figures and the item behind each, as printed lines
proc stress::report {folder} {
    variable listing
    variable table
    variable figures
    lassign [stress::devices [file join $folder $listing]] devices others
    set items [stress::items $devices]
    set worst [stress::worst $items [stress::table [file join $folder $table]]]
    set lines [list "stress: [llength $devices] transistors, [llength $items] terminal pairs"]
    foreach figure $figures {
        lappend lines [format "%s = %.4f" $figure [lindex [dict get $worst $figure] 0]]
        lappend lines [stress::describe $figure [dict get $worst $figure]]
    }
    if {[dict exists $worst gate_drain]} {
        lappend lines [format "stress: largest g5v0d10v5 gate to drain, held by the drain rating, %.4f V" \
            [lindex [dict get $worst gate_drain] 0]]
        lappend lines [stress::describe "the gate-to-drain maximum" [dict get $worst gate_drain]]
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv command folder
    if {$folder eq "" && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    }
    if {$command ni {prepare report} || $folder eq ""} {
        puts stderr "usage: tclsh scripts/stress.tcl prepare|report FOLDER (or run under signoff)"
        exit 2
    }
    if {[catch {stress::$command $folder} message]} {
        puts stderr "stress: $message"
        exit 1
    }
    puts $message
}
