# Layout primitives and the cell check

set build_dir build/layout

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

# Label a port on metal, in port order
proc pin {name layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c $layer
    port make
}

# Draw a kit device into a cell of its own
proc device {cell kind parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
    save $::build_dir/$cell
}

# Place a cell with its origin at a point in um
proc place {cell x y} {
    set x [format %.3fum $x]
    set y [format %.3fum $y]
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

# Drop a via1 with the m1 landing that its rules ask for
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via3 with its m3 and m4 landings
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a tap ring on m1 along a centre-line box
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diffusion [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $contact [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect viali [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $contact [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect viali [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
}

# Wells

# Return the wells that the schematic names, as device, p-well net and deep n-well net
# A line "* well XMS p-well BP deep n-well VIN" puts XMS in an isolated p-well on BP over a deep
# n-well on VIN. Every device that no such line names belongs outside any deep n-well.
proc intended_wells {cell} {
    set channel [open circuits/$cell.sp r]
    set wells {}
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\*\s*well\s+(\S+)\s+p-well\s+(\S+)\s+deep n-well\s+(\S+)\s*$} $line -> name pwell dnwell]} {
            dict set wells $name [list $pwell $dnwell]
        } elseif {[regexp {^\*\s*well\s} $line]} {
            close $channel
            error "circuits/$cell.sp: well line not understood: $line"
        }
    }
    close $channel
    return $wells
}

# Return the net of a layer's paint at a point in um of the loaded flat cell, or "" where there is none
proc net_at {layer x y} {
    select clear
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum [expr {$x + 0.005}]] [format %.3fum [expr {$y + 0.005}]]
    select area $layer
    if {[lindex [what -list] 0] eq {}} {
        return ""
    }
    return [getnode]
}

# Return the transistors of a flat extraction as point in um, body net and the nets of both diffusions
proc transistors {path} {
    set channel [open $path r]
    set devices {}
    foreach line [split [read $channel] "\n"] {
        if {![regexp {^device msubckt sky130_fd_pr__[np]fet\S*\s+(-?\d+) (-?\d+) } $line -> x y]} {
            continue
        }
        set nets [regexp -all -inline {"[^"]*"} $line]
        if {[llength $nets] < 4} {
            close $channel
            error "$path: transistor with [llength $nets] terminals: $line"
        }
        lassign [lmap net $nets {string trim $net \"}] body gate source drain
        lappend devices [list [expr {$x * 0.005}] [expr {$y * 0.005}] $body $source $drain]
    }
    close $channel
    return $devices
}

# Measure one deep n-well region and its isolated p-well, by extracting them alone
# Returns the areas in um2 and perimeters in um of both, and Magic's own capacitance in fF of the
# deep n-well to the substrate and of the p-well to the deep n-well.
proc measure_well {flat x y index} {
    global build_dir
    set figures {}
    foreach {part layers} {deep dnwell pwell {dnwell nwell}} {
        load $flat
        select clear
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum [expr {$x + 0.005}]] [format %.3fum [expr {$y + 0.005}]]
        select region dnwell
        lassign [select bbox] x1 y1
        if {"nwell" in $layers} {
            # The n-well ring reaches past the deep n-well's edge
            box values [expr {$x1 - 20}]i [expr {$y1 - 20}]i [expr {$x1 - 10}]i [expr {$y1 - 10}]i
            select more region nwell
        }
        set cut ${flat}_well${index}_$part
        select save $build_dir/$cut
        load $cut
        extract all
        set channel [open $build_dir/$cut.ext r]
        set text [read $channel]
        close $channel
        foreach line [split $text "\n"] {
            if {[regexp {^node "[^"]*" \S+ (\S+) \S+ \S+ (\S+) (\d+) (\d+) (\d+) (\d+)} $line -> cap type pw_area pw_perimeter dn_area dn_perimeter]} {
                if {$part eq "deep" && $type eq "dnw"} {
                    dict set figures dnwell_area [expr {$dn_area * 2.5e-5}]
                    dict set figures dnwell_perimeter [expr {$dn_perimeter * 0.005}]
                    dict set figures dnwell_magic_ff [expr {$cap / 1000.0}]
                } elseif {$part eq "pwell" && $type eq "pw"} {
                    dict set figures pwell_area [expr {$pw_area * 2.5e-5}]
                    dict set figures pwell_perimeter [expr {$pw_perimeter * 0.005}]
                }
            } elseif {$part eq "pwell" && [regexp {^cap "[^"]*" "[^"]*" (\S+)} $line -> cap]} {
                dict set figures pwell_magic_ff [expr {$cap / 1000.0}]
            }
        }
    }
    foreach key {dnwell_area dnwell_perimeter dnwell_magic_ff pwell_area pwell_perimeter pwell_magic_ff} {
        if {![dict exists $figures $key]} {
            error "well $index of $flat: no $key in its extraction"
        }
    }
    return $figures
}

# Check every deep n-well and isolated p-well against the schematic, and write the junctions
# Magic extracts no junction of these wells, and LVS sees only the bodies, so a device drawn in the
# wrong well or a deep n-well on the wrong net would pass it.
# Returns the number of faults found.
proc check_wells {cell} {
    global build_dir
    set intent [intended_wells $cell]
    set flat ${cell}_flat
    set faults 0

    # Find each named device's well from its own placement
    load $cell
    set boxes {}
    dict for {name nets} $intent {
        select clear
        if {[catch {select cell ${cell}_[string tolower $name]_0}] || [select bbox] eq ""} {
            puts "layout: $cell has no drawn device $name, which the schematic puts in a deep n-well"
            incr faults
            continue
        }
        dict set boxes $name [lmap value [select bbox] {expr {$value * 0.005}}]
    }
    load $flat
    set regions {}
    dict for {name box} $boxes {
        lassign $box x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        lassign [dict get $intent $name] pwell dnwell
        set found [list [net_at pwell $x $y] [net_at dnwell $x $y]]
        if {$found ne [list $pwell $dnwell]} {
            puts "layout: $cell $name sits in p-well '[lindex $found 0]' over deep n-well '[lindex $found 1]', the schematic intends $pwell over $dnwell"
            incr faults
        }
        select clear
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum [expr {$x + 0.005}]] [format %.3fum [expr {$y + 0.005}]]
        select region dnwell
        set region [select bbox]
        if {![dict exists $regions $region]} {
            dict set regions $region [list $x $y $pwell $dnwell]
        }
    }

    # Every other transistor must lie outside all deep n-wells
    foreach device [transistors $build_dir/$flat.ext] {
        lassign $device x y body source drain
        set dnwell [net_at dnwell $x $y]
        if {$dnwell eq ""} {
            continue
        }
        set named 0
        dict for {name box} $boxes {
            lassign $box x1 y1 x2 y2
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                set named 1
            }
        }
        if {!$named} {
            puts [format "layout: %s transistor at (%.2f, %.2f) um on %s and %s sits over deep n-well %s, which the schematic does not intend" \
                $cell $x $y $source $drain $dnwell]
            incr faults
        }
    }

    # Measure each deep n-well region and list its junctions
    set junctions {}
    set index 0
    dict for {region point} $regions {
        lassign $point x y pwell dnwell
        set figures [measure_well $flat $x $y [incr index]]
        puts [format "layout: %s deep n-well on %s, %.2f um2 and %.2f um, p-well on %s, %.2f um2 and %.2f um" $cell $dnwell \
            [dict get $figures dnwell_area] [dict get $figures dnwell_perimeter] $pwell \
            [dict get $figures pwell_area] [dict get $figures pwell_perimeter]]
        lappend junctions [list deep VSS $dnwell [dict get $figures dnwell_area] \
            [dict get $figures dnwell_perimeter] [dict get $figures dnwell_magic_ff]]
        if {$pwell ne $dnwell} {
            lappend junctions [list pwell $pwell $dnwell [dict get $figures pwell_area] \
                [dict get $figures pwell_perimeter] [dict get $figures pwell_magic_ff]]
        }
    }
    set channel [open $build_dir/${cell}_wells.txt w]
    puts $channel "# kind anode cathode area_um2 perimeter_um magic_ff"
    foreach junction $junctions {
        puts $channel [join $junction " "]
    }
    close $channel
    return $faults
}

# Checks

# Draw a cell, check it and print its line, and return 1 when it passes
# DRC in Magic's full rules, the well nets, extraction of the flattened cell with its capacitance,
# and netgen LVS against the schematic.
proc check {cell} {
    global build_dir
    ${cell}::draw
    load $cell
    gds write $build_dir/$cell.gds

    # Count DRC errors in the full rule set
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        puts [drc listall why]
    }

    # Extract the flattened cell with its capacitance
    flatten ${cell}_flat
    load ${cell}_flat
    extract do local
    extract no resistance
    extract path $build_dir
    set microseconds [lindex [time {extract all}] 0]
    ext2spice lvs
    ext2spice -p $build_dir -o $build_dir/$cell.lvs.spice
    ext2spice cthresh 0
    ext2spice -p $build_dir -o $build_dir/$cell.spice

    # Check the wells against the schematic
    set wells [check_wells $cell]

    # Compare with the schematic
    set report $build_dir/$cell.lvs.log
    file delete $report
    catch {exec netgen -batch lvs "$build_dir/$cell.lvs.spice ${cell}_flat" "circuits/$cell.sp $cell" \
        $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $report >& $build_dir/$cell.netgen.log}
    set lvs "no report"
    if {[file exists $report]} {
        set channel [open $report]
        set text [read $channel]
        close $channel
        set lvs mismatch
        if {[string match "*Final result: Circuits match uniquely.*" $text] && ![string match "*Property errors*" $text]} {
            set lvs match
        }
    }
    puts [format "layout: %s DRC errors %d, LVS %s, well faults %d, extraction %.2f s" $cell $errors $lvs $wells \
        [expr {$microseconds / 1e6}]]
    return [expr {$errors == 0 && $lvs eq "match" && $wells == 0}]
}

# Draw and check one cell, then leave Magic with its result
# The cells of an earlier run are removed first, because load reads them back and new paint would land on old.
proc finish {cell} {
    global build_dir
    file mkdir $build_dir
    file delete {*}[glob -nocomplain -directory $build_dir ${cell}.mag ${cell}_*.mag ${cell}_*.ext]
    addpath $build_dir
    puts "layout: drawing $cell"
    if {[catch {check $cell} passed]} {
        puts "layout: $cell stopped: $passed"
        set passed 0
    }
    puts "layout: $cell [expr {$passed ? "passed" : "failed"}]"
    exit [expr {!$passed}]
}
