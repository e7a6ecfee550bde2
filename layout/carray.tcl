# Capacitor array

source layout/common.tcl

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

# BP sits 2 um further down, away from B9, because the pin charges every fF on BP in each sample.
proc carray::bus {net} {
    variable buses
    set y [expr {1.0 + (11 - [lsearch -exact $buses $net]) * 1.4}]
    return [expr {$net eq "BP" ? $y - 2.0 : $y}]
}

# Return the span of the BP bus, from its first drop to its last
proc carray::bp_span {} {
    set drops {}
    for {set c -1} {$c <= 37} {incr c} {
        if {[net $c 32] eq "BP"} {
            lappend drops [expr {[x $c] + 1.0}]
        }
    }
    return [list [expr {[tcl::mathfunc::min {*}$drops] - 0.5}] [expr {[tcl::mathfunc::max {*}$drops] + 0.5}]]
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
    # BP is narrower and runs only between its own drops.
    foreach net $buses {
        if {$net eq "BP"} {
            lassign [bp_span] from to
            rect metal3 $from [expr {[bus BP] - 0.25}] $to [expr {[bus BP] + 0.25}]
        } else {
            rect metal3 $left [expr {[bus $net] - 0.4}] $right [expr {[bus $net] + 0.4}]
        }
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

    # Tie the substrate under the array to VSS with a tap ring
    # Without it the wires' capacitance to the substrate lands on a node that no port reaches.
    set ring [list [expr {$left - 1.5}] [expr {[bus BP] - 2.5}] [expr {$right + 1.5}] [expr {$top + 2.3}]]
    tap_ring psubdiff psubdiffcont {*}$ring

    # Label the ports
    pin X metal4 $left $top [expr {$left + 0.8}] [expr {$top + 0.8}]
    set from [lindex [bp_span] 0]
    pin BP metal3 $from [expr {[bus BP] - 0.25}] [expr {$from + 0.5}] [expr {[bus BP] + 0.25}]
    foreach net {B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT} {
        pin $net metal3 $left [expr {[bus $net] - 0.4}] [expr {$left + 0.8}] [expr {[bus $net] + 0.4}]
    }
    lassign $ring x1 y1
    pin VSS metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
    save $::build_dir/carray
}

finish carray
