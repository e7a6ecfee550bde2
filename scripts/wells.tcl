# Well junctions from the drawn wells

namespace eval wells {
    variable reverse 8.19
    variable models {
        deep sky130_fd_pr__model__parasitic__diode_ps2dn
        pwell sky130_fd_pr__model__parasitic__diode_pw2dn
    }
    variable descriptions {
        deep "deep n-well on %2\$s to the substrate"
        pwell "isolated p-well on %1\$s in the deep n-well on %2\$s"
    }
}

# Read the junction table that the layout check writes
proc wells::read_table {path} {
    variable models
    if {![file readable $path]} {
        error "junction table $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set junctions {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 6} {
            error "line $number of $path has [llength $line] fields, 6 expected"
        }
        lassign $line kind anode cathode area perimeter magic
        if {![dict exists $models $kind]} {
            error "line $number of $path: unknown junction kind '$kind'"
        }
        foreach value [list $area $perimeter $magic] {
            if {![string is double -strict $value] || $value < 0} {
                error "line $number of $path: '$value' is not a size"
            }
        }
        if {$area <= 0} {
            error "line $number of $path: the junction has no area"
        }
        lappend junctions [list $kind $anode $cathode $area $perimeter $magic]
    }
    if {[llength $junctions] == 0} {
        error "junction table $path lists no junction"
    }
    return $junctions
}

# Write the deck that ramps every junction from zero to full reverse bias and integrates its charge
proc wells::deck {junctions library} {
    variable models
    variable reverse
    set text "Well junction charge\n.lib $library tt\n.temp 27\n"
    set index 0
    foreach junction $junctions {
        lassign $junction kind anode cathode area perimeter
        incr index
        append text "V$index c$index 0 pwl(0 0 1u $reverse)\n"
        append text "X$index 0 c$index [dict get $models $kind] area=$area perim=$perimeter\n"
    }
    append text ".control\ntran 1n 1u 0 1n\n"
    for {set k 1} {$k <= $index} {incr k} {
        append text "meas tran charge_$k integ i(V$k) from=0 to=1u\n"
        append text "echo \"charge $k = \$&charge_$k\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Return each junction's charge in C, read from ngspice's output
proc wells::charges {output count} {
    set charges {}
    for {set k 1} {$k <= $count} {incr k} {
        set lines [regexp -all -inline -line "^charge $k = (\\S+)$" $output]
        if {[llength $lines] != 2 || ![regexp {^-?[0-9.]+(?:[eE][-+]?[0-9]+)?$} [lindex $lines 1]]} {
            error "ngspice gave no charge for junction $k"
        }
        # The source delivers the charge, so its current is negative
        set charge [expr {-[lindex $lines 1]}]
        if {$charge <= 0} {
            error "junction $k took no charge ($charge C)"
        }
        lappend charges $charge
    }
    return $charges
}

# Return the subcircuit, each junction as the capacitance that moves its charge, less Magic's own
proc wells::subcircuit {name ports junctions charges} {
    variable reverse
    variable descriptions
    set text "* Well junctions of [regsub {_wells$} $name {}]\n"
    append text "* Written by scripts/wells.tcl from the drawn wells (make wells), do not edit.\n\n"
    append text ".subckt $name [join $ports]\n\n"
    append text "* Magic extracts no device for these junctions, so they sit beside the drawn cell, and every bench\n"
    append text "* that holds the cell instances them. The kit's diode models stall the transient at 105 C, because\n"
    append text "* the internal node of their series resistance is stiff at any area. Each junction is therefore the\n"
    append text "* capacitance that moves the same charge as the kit's model at tt, area and perimeter, from zero to\n"
    append text "* $reverse V of reverse bias, less the linear capacitance that Magic already extracts for the same well.\n"
    append text "* No junction here conducts while BP stays between -0.3 V and VIN, which the stress bench holds.\n\n"
    foreach junction $junctions charge $charges {
        lassign $junction kind anode cathode area perimeter magic
        foreach net [list $anode $cathode] {
            if {$net ni $ports} {
                error "junction net $net is not a port of $name"
            }
        }
        set total [expr {$charge / $reverse * 1e15}]
        set value [expr {$total - $magic}]
        if {$value <= 0} {
            error "junction $kind $anode $cathode: Magic already extracts more than the whole junction"
        }
        set element [expr {$kind eq "deep" ? "CDEEP_$cathode" : "CPWELL_${anode}_$cathode"}]
        set what [format [dict get $descriptions $kind] $anode $cathode]
        append text [format "%s %s %s %.2ff \$ %s, %.1f um2 and %.1f um, %.1f fF in all\n" \
            $element $anode $cathode $value $what $area $perimeter $total]
    }
    append text "\n.ends $name\n"
    return $text
}

proc wells::main {name ports table output} {
    global env
    set junctions [wells::read_table $table]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set folder [file join build wells]
    file mkdir $folder
    set deck [file join $folder ${name}_charge.sp]
    set channel [open $deck w]
    puts -nonewline $channel [wells::deck $junctions $library]
    close $channel
    puts "wells: ngspice -b $deck"
    if {[catch {exec ngspice -b $deck 2>@1} result]} {
        if {![string match "*charge 1 = *" $result]} {
            error "ngspice failed on $deck: [string range $result end-400 end]"
        }
    }
    set charges [wells::charges $result [llength $junctions]]
    set channel [open $output w]
    puts -nonewline $channel [wells::subcircuit $name $ports $junctions $charges]
    close $channel
    puts "wells: wrote $output with [llength $junctions] junctions"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/wells.tcl NAME PORTS TABLE OUTPUT"
        exit 2
    }
    if {[catch {wells::main {*}$argv} message]} {
        puts stderr "wells: $message"
        exit 1
    }
}
