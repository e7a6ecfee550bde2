# Drawn core

set build_dir build/layout
set cells {carray holdcal}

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

# Capacitor array

namespace eval carray {
    variable pitch_x 5.06
    variable pitch_y 3.6
    variable buses {BT B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 BP}

    # Columns 18 - d and 18 + d, for d from 2 to 18, hold one group, so a linear gradient cancels in it
    variable outer {B9 BP B9 B8 B9 B7 B9 B8 B9 BP B9 B6 B9 B8 B9 B7 B8}

    # The middle columns, from the top, hold the last 22 sampling units centred in column 18, the small groups
    # and the ten spare places, which are X dummies under the top ring
    variable middle {
        17 {B5 16 B4 7 B3 4 B2 2 B1 2 BT 1}
        18 {X 5 BP 22 B4 5}
        19 {X 5 B5 16 B4 4 B3 4 B2 2 B0 1}
    }
}

# Return the net of the unit in column c and row r, rows counted down from the top
# The ring is column -1, column 37, row -1 and row 32.
proc carray::net {c r} {
    variable outer
    variable middle
    if {$r == -1} {
        return X
    }
    if {$c == -1 || $c == 37} {
        return B8
    }
    if {$r == 32} {
        return [net $c 31]
    }
    if {![dict exists $middle $c]} {
        return [lindex $outer [expr {abs($c - 18) - 2}]]
    }
    foreach {group count} [dict get $middle $c] {
        if {$r < $count} {
            return $group
        }
        incr r -$count
    }
}

# Tell whether the unit in column c and row r is a dummy
proc carray::dummy {c r} {
    return [expr {$r == -1 || $r == 32 || $c == -1 || $c == 37 || [net $c $r] eq "X"}]
}

proc carray::x {c} {
    variable pitch_x
    return [expr {2.0 + ($c + 1) * $pitch_x}]
}

proc carray::y {r} {
    variable pitch_y
    return [expr {20.0 + (32 - $r) * $pitch_y}]
}

proc carray::bus {net} {
    variable buses
    return [expr {1.0 + (11 - [lsearch -exact $buses $net]) * 1.4}]
}

# Run an m2 line from a via2 at one height to a via2 on a bus
proc carray::drop {x from net} {
    set to [bus $net]
    rect metal2 [expr {$x - 0.14}] [expr {$to - 0.24}] [expr {$x + 0.14}] [expr {$from + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$from - 0.14}] [expr {$x + 0.14}] [expr {$from + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$to - 0.14}] [expr {$x + 0.14}] [expr {$to + 0.14}]
}

proc carray::draw {} {
    variable buses

    # Draw the unit, a 2 um x 2 um MIM with its bottom-plate via on the right
    # In the unit, the plate is centred at x = -0.73 and its m4 landing spans 1.61 um.
    device carray_unit sky130_fd_pr__cap_mim_m3_1 {w 2 l 2}

    # Place the array and its ring
    load carray -silent
    for {set c -1} {$c <= 37} {incr c} {
        for {set r -1} {$r <= 32} {incr r} {
            place carray_unit [x $c] [y $r]
        }
    }

    # Join bottom plates down each column on m3, beside the pads
    for {set c -1} {$c <= 37} {incr c} {
        for {set r 0} {$r < 32} {incr r} {
            set net [net $c $r]
            if {$net ne "X" && $net eq [net $c [expr {$r + 1}]]} {
                rect metal3 [expr {[x $c] + 1.43}] [expr {[y [expr {$r + 1}]] + 1.2}] [expr {[x $c] + 1.93}] [expr {[y $r] - 1.2}]
            }
        }
    }

    # Short each dummy's top plate to its bottom plate
    for {set c -1} {$c <= 37} {incr c} {
        for {set r -1} {$r <= 32} {incr r} {
            if {[dummy $c $r]} {
                rect metal4 [expr {[x $c] + 0.075}] [expr {[y $r] - 0.2}] [expr {[x $c] + 1.43}] [expr {[y $r] + 0.2}]
            }
        }
    }

    # Run X down the middle of each column from a bus above the top ring
    # Every active unit sees the same m4 above its plate, so the landing coupling cancels in the ratio.
    set top [expr {[y -1] + 2.2}]
    set left [expr {[x -1] - 1.93}]
    set right [expr {[x 37] + 1.93}]
    rect metal4 $left $top $right [expr {$top + 0.8}]
    for {set c -1} {$c <= 37} {incr c} {
        set last [expr {$c == -1 || $c == 37 ? -1 : 31}]
        set middle [expr {[x $c] - 0.73}]
        rect metal4 [expr {$middle - 0.2}] [expr {[y $last] - 1.2}] [expr {$middle + 0.2}] [expr {$top + 0.4}]
    }

    # Draw the bottom-plate buses under the ring
    foreach net $buses {
        rect metal3 $left [expr {[bus $net] - 0.4}] $right [expr {[bus $net] + 0.4}]
    }

    # Drop each column's lowest group from its ring unit to its bus
    for {set c -1} {$c <= 37} {incr c} {
        drop [expr {[x $c] + 1.0}] [y 32] [net $c 32]
    }

    # Bring the upper groups of the middle columns down on m2 lanes
    # Left lanes sit in the gap beside the column, the upper group on the outer lane, so no jog crosses a lane.
    # The sampling lane runs on the right, away from X.
    for {set c 17} {$c <= 19} {incr c} {
        set segments {}
        for {set r 0} {$r < 31} {incr r} {
            set net [net $c $r]
            if {$net ne "X" && $net ne [net $c [expr {$r + 1}]]} {
                lappend segments $net $r
            }
        }
        set lanes [expr {[llength $segments] / 2 - ("BP" in $segments)}]
        set lane 0
        foreach {net r} $segments {
            set from [y $r]
            if {$net eq "BP"} {
                drop [expr {[x $c] + 0.55}] $from BP
                continue
            }
            set position [expr {[x $c] - 1.6 - 0.42 * ($lanes - 1 - $lane)}]
            set to [bus $net]
            rect via2 [expr {[x $c] + 0.86}] [expr {$from - 0.14}] [expr {[x $c] + 1.14}] [expr {$from + 0.14}]
            rect metal2 [expr {$position - 0.14}] [expr {$from - 0.14}] [expr {[x $c] + 1.24}] [expr {$from + 0.14}]
            rect metal2 [expr {$position - 0.14}] [expr {$to - 0.24}] [expr {$position + 0.14}] [expr {$from + 0.14}]
            rect via2 [expr {$position - 0.14}] [expr {$to - 0.14}] [expr {$position + 0.14}] [expr {$to + 0.14}]
            incr lane
        }
    }

    # Label the ports
    pin X metal4 $left $top [expr {$left + 0.8}] [expr {$top + 0.8}]
    foreach net {BP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT} {
        pin $net metal3 $left [expr {[bus $net] - 0.4}] [expr {$left + 0.8}] [expr {[bus $net] + 0.4}]
    }
    save $::build_dir/carray
}

# Hold and calibration switches

namespace eval holdcal {
    # Hold device at the origin, calibration device to its right, each in its own guard ring
    variable devices {
        hold {nf 4 x 0.0 gate HOLD}
        cal {nf 1 x 4.205 gate CAL}
    }
}

proc holdcal::draw {} {
    variable devices
    foreach {name setting} $devices {
        device holdcal_$name sky130_fd_pr__nfet_g5v0d10v5 [list w 5 l 0.5 nf [dict get $setting nf]]
    }
    load holdcal -silent

    # Draw the BP bus above the rings and the VSS bus over their lower sides
    rect metal2 -2.6 4.2 5.6 4.7
    rect metal2 -2.6 -3.75 5.6 -3.2

    foreach {name setting} $devices {
        set nf [dict get $setting nf]
        set center [dict get $setting x]
        place holdcal_$name $center 0.0

        # Take drains up to BP and sources down to VSS, every other diffusion
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$center + 0.79 * ($k - $nf / 2.0)}]
            foreach y {-1.8 -0.6 0.6 1.8} {
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            if {$k % 2} {
                rect metal2 [expr {$x - 0.14}] -2.1 [expr {$x + 0.14}] 4.7
            } else {
                rect metal2 [expr {$x - 0.14}] -3.75 [expr {$x + 0.14}] 2.1
            }
        }

        # Strap the lower gate contacts and take the gate out below the ring
        set half [expr {0.79 * $nf / 2.0 - 0.165}]
        rect metal1 [expr {$center - $half}] -2.89 [expr {$center + $half}] -2.66
        rect metal1 [expr {$center - 0.15}] -5.6 [expr {$center + 0.15}] -2.66

        # Tie the ring to VSS on both sides of the gate line
        set edge [expr {0.79 * $nf / 2.0 + 0.64}]
        foreach {from to} [list [expr {$center - $edge}] [expr {$center - 0.45}] [expr {$center + 0.45}] [expr {$center + $edge}]] {
            rect metal1 $from -3.61 $to -3.32
            for {set x [expr {$from + 0.2}]} {$x < $to - 0.2} {set x [expr {$x + 0.5}]} {
                rect viali [expr {$x - 0.085}] -3.55 [expr {$x + 0.085}] -3.38
                rect via1 [expr {$x - 0.13}] -3.595 [expr {$x + 0.13}] -3.335
            }
        }
    }

    # Label the ports
    pin BP metal2 -2.6 4.2 -2.1 4.7
    foreach {name setting} $devices {
        set center [dict get $setting x]
        pin [dict get $setting gate] metal1 [expr {$center - 0.15}] -5.6 [expr {$center + 0.15}] -5.3
    }
    pin VSS metal2 -2.6 -3.75 -2.1 -3.2
    save $::build_dir/holdcal
}

# Check a cell, and return 1 when it passes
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
    puts [format "layout: %s DRC errors %d, LVS %s, extraction %.2f s" $cell $errors $lvs [expr {$microseconds / 1e6}]]
    return [expr {$errors == 0 && $lvs eq "match"}]
}

# Draw and check every cell
# Remove the cells of an earlier run first, because load reads them back and new paint would land on old.
file mkdir $build_dir
file delete {*}[glob -nocomplain -directory $build_dir *.mag *.ext]
addpath $build_dir
set failures 0
foreach cell $cells {
    puts "layout: drawing $cell"
    if {[catch {check $cell} passed]} {
        puts "layout: $cell stopped: $passed"
        set passed 0
    }
    if {!$passed} {
        incr failures
    }
}
puts "layout: [llength $cells] cells, $failures failed"
exit [expr {$failures > 0}]
