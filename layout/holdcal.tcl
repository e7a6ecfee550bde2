# Hold and calibration switches

source layout/common.tcl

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

finish holdcal
