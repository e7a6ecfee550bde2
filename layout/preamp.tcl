# Comparator preamplifier

source layout/common.tcl

namespace eval preamp {
    # Strip pitch of every 1 um transistor
    variable pitch 1.29

    # Transistors as finger width, length, fingers, gate net and the side of the gate contacts
    # Each device gets one row of gate contacts, so the strips leave on m1 from the other side.
    variable transistors {
        XMINP {5 1 2 INP below}
        XMINN {5 1 2 INN below}
        XDPAIR {5 1 1 VSS below}
        XMTAIL {2 1 4 BIAS above}
        XMREF {2 1 1 BIAS above}
        XDBIAS {2 1 1 VSS below}
        XDTAIL {2 1 1 VSS below}
    }

    # Input pair on one diffusion, ABBA ABBA in units of two fingers round a drain, dummy fingers at both ends
    variable pair_devices {XDPAIR XMINP XMINN XMINN XMINP XMINP XMINN XMINN XMINP XDPAIR}
    variable pair_strips {TAIL TAIL OUTN TAIL OUTP TAIL OUTP TAIL OUTN TAIL OUTN TAIL OUTP TAIL OUTP TAIL OUTN TAIL TAIL}

    # Mirror under the pair, the reference beside the four tail fingers
    variable mirror_devices {XDBIAS XMREF XMTAIL XDTAIL}
    variable mirror_strips {BIAS BIAS VSS TAIL VSS TAIL VSS VSS}

    # Rows as the first strip's x and the diffusion's centre y
    variable pair_row {2.0 10.09}
    variable mirror_row {8.45 2.5}

    # Horizontal tracks, INP and INN on m3 as neighbours from the left edge, the others on m2
    variable tracks {INN 4.9 INP 5.75 TAIL 6.6 OUTN 13.4 OUTP 14.2 VSS 15.0 VDD 108.85}

    # Loads side by side over the pair, a dummy outside each, lower heads 0.8 um over the VSS track
    variable loads {XDLOAD XRLOADN XRLOADP XDLOAD}
    variable load_nets {XDLOAD VSS XRLOADN OUTN XRLOADP OUTP}
    variable load_pitch 1.48
    variable load_length 90
    variable load_bottom 15.8

    # Bias resistor as the generator's snake, five segments of 63.18 um that extract as 315 um
    # BIAS runs down at x = 1.0, left of the TAIL track, to the mirror.
    variable bias_segments 5
    variable bias_segment 63.18
    variable bias_x 2.5
    variable bias_bottom 17.0
    variable bias_route 1.0

    # Output capacitor centre and the tap ring's centre line
    variable capacitor {21.5 18.5}
    variable ring {0.0 0.0 27.0 111.5}
}

proc preamp::track {net} {
    variable tracks
    return [dict get $tracks $net]
}

# Label an inner net on metal2, for probes
proc preamp::name_net {net x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $net c metal2
}

# Drop a via1 with its landings on m1 and m2
proc preamp::via1 {x y} {
    ::via1 $x $y
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# Drop a via2 with its landings on m2 and m3
proc preamp::via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.215}] [expr {$x + 0.14}] [expr {$y + 0.215}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Return the x of a row's strip
proc preamp::strip {row index} {
    variable pitch
    return [expr {[lindex $row 0] + $index * $pitch}]
}

# Place a row of transistors on one diffusion, and return its gate contacts as x, net, bottom and top
# Neighbouring cells share their end strips, where the diffusion and contacts of both coincide.
# The generator centres a device with one row of gate contacts so that its diffusion sits 0.155 um off
# the origin, away from the contacts.
proc preamp::row {devices row} {
    variable transistors
    variable pitch
    lassign $row x0 y0
    set finger 0
    set gates {}
    foreach name $devices {
        lassign [dict get $transistors $name] w l nf gate side
        set shift [expr {$side eq "below" ? 0.155 : -0.155}]
        place preamp_[string tolower $name] [expr {$x0 + ($finger + $nf / 2.0) * $pitch}] [expr {$y0 - $shift}]
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$x0 + ($finger + $k + 0.5) * $pitch}]
            if {$side eq "below"} {
                lappend gates [list $x $gate [expr {$y0 - $w / 2.0 - 0.39}] [expr {$y0 - $w / 2.0 - 0.16}]]
            } else {
                lappend gates [list $x $gate [expr {$y0 + $w / 2.0 + 0.16}] [expr {$y0 + $w / 2.0 + 0.39}]]
            }
        }
        incr finger $nf
    }
    return $gates
}

proc preamp::draw {} {
    variable transistors
    variable pitch
    variable pair_devices
    variable pair_strips
    variable mirror_devices
    variable mirror_strips
    variable pair_row
    variable mirror_row
    variable loads
    variable load_nets
    variable load_pitch
    variable load_length
    variable load_bottom
    variable bias_segments
    variable bias_segment
    variable bias_x
    variable bias_bottom
    variable bias_route
    variable capacitor
    variable ring

    # Draw the device cells, transistors without their guards
    dict for {name setting} $transistors {
        lassign $setting w l nf gate side
        set contacts [expr {$side eq "below" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        device preamp_[string tolower $name] sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf guard 0 {*}$contacts]
    }
    foreach name {XRLOADN XRLOADP XDLOAD} {
        device preamp_[string tolower $name] sky130_fd_pr__res_high_po_0p69 [list w 1 l $load_length guard 0]
    }
    device preamp_xrbias sky130_fd_pr__res_high_po_0p69 [list w 1 l $bias_segment nx $bias_segments snake 1 guard 0]
    device preamp_xclimit sky130_fd_pr__cap_mim_m3_1 {w 3 l 3}
    load preamp -silent
    lassign $ring ring_left ring_bottom ring_right ring_top

    # Place the input pair
    set pair_gates [row $pair_devices $pair_row]
    set bottom [expr {[lindex $pair_row 1] - 2.5}]
    set top [expr {[lindex $pair_row 1] + 2.5}]

    # Take the sources down to TAIL on m2 and the drains up on m1 to their outputs
    foreach net $pair_strips index [lsearch -all $pair_strips *] {
        set x [strip $pair_row $index]
        if {$net eq "TAIL"} {
            rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
            rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.03}] [expr {$x + 0.13}] [expr {$top - 0.03}]
            rect metal2 [expr {$x - 0.14}] [expr {[track TAIL] - 0.2}] [expr {$x + 0.14}] $top
        } else {
            rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {[track $net] + 0.2}]
            via1 $x [track $net]
        }
    }

    # Take the gates down on m1 to the input tracks, and the dummies' gates on to the ring
    foreach gate $pair_gates {
        lassign $gate x net low high
        if {$net eq "VSS"} {
            rect metal1 [expr {$x - 0.13}] $ring_bottom [expr {$x + 0.13}] $high
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {[track $net] - 0.2}] [expr {$x + 0.13}] $high
            via1 $x [track $net]
            via2 $x [track $net]
        }
    }

    # Place the mirror under the input tracks
    set mirror_gates [row $mirror_devices $mirror_row]
    set bottom [expr {[lindex $mirror_row 1] - 1.0}]
    set top [expr {[lindex $mirror_row 1] + 1.0}]
    lassign [list [expr {$top + 0.16}] [expr {$top + 0.39}]] bar_bottom bar_top

    # Take the sources down to the ring, TAIL up on m2, and BIAS up into the bar over the gates
    set bias_edges {}
    foreach net $mirror_strips index [lsearch -all $mirror_strips *] {
        set x [strip $mirror_row $index]
        switch $net {
            VSS {
                rect metal1 [expr {$x - 0.13}] $ring_bottom [expr {$x + 0.13}] $top
            }
            TAIL {
                rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
                rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.03}] [expr {$x + 0.13}] [expr {$top - 0.03}]
                rect metal2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] [expr {[track TAIL] + 0.2}]
            }
            BIAS {
                rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $bar_top
                lappend bias_edges [expr {$x - 0.13}] [expr {$x + 0.13}]
            }
        }
    }

    # Strap the gates into the BIAS bar, and tie the dummies' gates to the ring
    # A dummy's gate contact lies 0.035 um from a VSS strip beside it, so both join in one block.
    foreach gate $mirror_gates {
        lassign $gate x net low high
        if {$net eq "BIAS"} {
            lappend bias_edges [expr {$x - 0.48}] [expr {$x + 0.48}]
            continue
        }
        set index [expr {int(round(($x - [lindex $mirror_row 0]) / $pitch - 0.5))}]
        set left [expr {[lindex $mirror_strips $index] eq "VSS" ? [strip $mirror_row $index] - 0.13 : $x - 0.48}]
        incr index
        set right [expr {[lindex $mirror_strips $index] eq "VSS" ? [strip $mirror_row $index] + 0.13 : $x + 0.48}]
        rect metal1 $left $ring_bottom $right $high
    }
    set bar_left [tcl::mathfunc::min {*}$bias_edges]
    rect metal1 $bar_left $bar_bottom [tcl::mathfunc::max {*}$bias_edges] $bar_top

    # Run TAIL between both rows, the inputs to the last gate and the outputs to the right edge
    set first [strip $pair_row 0]
    set last [strip $pair_row [expr {[llength $pair_strips] - 1}]]
    rect metal2 [expr {$first - 0.14}] [expr {[track TAIL] - 0.2}] [expr {$last + 0.14}] [expr {[track TAIL] + 0.2}]
    set gate_end [expr {[lindex $pair_gates end-1 0] + 0.25}]
    foreach net {INP INN} {
        rect metal3 $ring_left [expr {[track $net] - 0.25}] $gate_end [expr {[track $net] + 0.25}]
    }
    set output_start [expr {[strip $pair_row 2] - 0.2}]
    foreach net {OUTN OUTP} {
        rect metal2 $output_start [expr {[track $net] - 0.2}] $ring_right [expr {[track $net] + 0.2}]
    }

    # Place the loads and their dummies, centred over the pair
    # The generator puts each head's m1 from 0.055 um to 2.05 um beyond the body.
    set centre [strip $pair_row [expr {([llength $pair_strips] - 1) / 2}]]
    set middle [expr {$load_bottom + $load_length / 2.0 + 2.05}]
    set low [expr {$middle - $load_length / 2.0 - 1.0}]
    set high [expr {$middle + $load_length / 2.0 + 1.0}]
    set load_xs {}
    foreach name $loads index [lsearch -all $loads *] {
        set x [expr {$centre + ($index - ([llength $loads] - 1) / 2.0) * $load_pitch}]
        lappend load_xs $x
        place preamp_[string tolower $name] $x $middle
        set net [dict get $load_nets $name]
        rect metal1 [expr {$x - 0.13}] [expr {[track $net] - 0.2}] [expr {$x + 0.13}] $low
        via1 $x [track $net]
        if {$net eq "VSS"} {
            rect metal1 [expr {$x - 0.13}] $high [expr {$x + 0.13}] $ring_top
        } else {
            via1 $x [track VDD]
        }
    }

    # Join the dummies' lower heads to the ring on the VSS track
    rect metal2 [expr {[lindex $load_xs 0] - 0.2}] [expr {[track VSS] - 0.2}] $ring_right [expr {[track VSS] + 0.2}]
    via1 $ring_right [track VSS]

    # Place the bias snake left of the loads, the BIAS head at the bottom and the VDD head at the top
    # The snake's heads carry no m1, so each gets its own contacts and via1 row.
    set span [expr {($bias_segments - 1) * $load_pitch}]
    set bias_middle [expr {$bias_bottom + $bias_segment / 2.0 + 4.27}]
    place preamp_xrbias [expr {$bias_x + $span / 2.0}] $bias_middle
    set bias_head [expr {$bias_middle - $bias_segment / 2.0 - 3.19}]
    set vdd_head [expr {$bias_middle + $bias_segment / 2.0 + 3.19}]
    foreach {x y} [list $bias_x $bias_head [expr {$bias_x + $span}] $vdd_head] {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.92}] [expr {$x + 0.085}] [expr {$y + 0.92}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 1.01}] [expr {$x + 0.13}] [expr {$y + 1.01}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.98}] [expr {$x + 0.13}] [expr {$y + 0.98}]
        rect metal2 [expr {$x - 0.14}] [expr {$y - 1.01}] [expr {$x + 0.14}] [expr {$y + 1.01}]
    }

    # Bring VDD from the loads' upper heads down to the snake
    set x [expr {$bias_x + $span}]
    rect metal2 [expr {$x - 0.14}] $vdd_head [expr {$x + 0.14}] [track VDD]
    rect metal2 [expr {$x - 0.14}] [expr {[track VDD] - 0.2}] [expr {[lindex $load_xs 2] + 0.2}] [expr {[track VDD] + 0.2}]

    # Bring BIAS down the left edge and into the mirror's bar
    set y [expr {($bar_bottom + $bar_top) / 2.0}]
    set x [expr {$bar_left + 0.13}]
    rect metal2 [expr {$bias_route - 0.14}] [expr {$bias_head - 0.14}] [expr {$bias_x + 0.14}] [expr {$bias_head + 0.14}]
    rect metal2 [expr {$bias_route - 0.14}] [expr {$y - 0.14}] [expr {$bias_route + 0.14}] [expr {$bias_head + 0.14}]
    rect metal2 [expr {$bias_route - 0.14}] [expr {$y - 0.14}] $x [expr {$y + 0.14}]
    via1 $x $y

    # Place the output capacitor, its top plate on OUTP and its bottom plate on OUTN
    # The top plate's m4 is centred 0.73 um left of the cell's origin.
    lassign $capacitor x y
    place preamp_xclimit $x $y
    set plate [expr {$x - 0.73}]
    rect metal4 [expr {$plate - 0.3}] [expr {[track OUTP] - 0.25}] [expr {$plate + 0.3}] [expr {$y - 1.0}]
    via3 $plate [track OUTP]
    via2 $plate [track OUTP]
    set tab [expr {$x + 1.5}]
    rect metal3 [expr {$tab - 0.25}] [expr {[track OUTN] - 0.2}] [expr {$tab + 0.25}] [expr {$y - 1.5}]
    via2 $tab [track OUTN]

    # Tie the substrate to VSS with a tap ring round the cell
    tap_ring psubdiff psubdiffcont {*}$ring

    # Label the ports
    foreach net {INP INN} {
        pin $net metal3 $ring_left [expr {[track $net] - 0.25}] [expr {$ring_left + 0.5}] [expr {[track $net] + 0.25}]
    }
    foreach net {OUTP OUTN} {
        pin $net metal2 [expr {$ring_right - 0.5}] [expr {[track $net] - 0.2}] $ring_right [expr {[track $net] + 0.2}]
    }
    set x [lindex $load_xs 2]
    pin VDD metal2 [expr {$x - 0.3}] [expr {[track VDD] - 0.2}] [expr {$x + 0.2}] [expr {[track VDD] + 0.2}]
    pin VSS metal1 [expr {$ring_left - 0.115}] [expr {$ring_bottom - 0.115}] [expr {$ring_left + 0.115}] [expr {$ring_bottom + 0.115}]

    # Name the inner nets for probes
    set y [track TAIL]
    name_net TAIL [expr {$first - 0.14}] [expr {$y - 0.2}] [expr {$first + 0.14}] [expr {$y + 0.2}]
    name_net BIAS [expr {$bias_route - 0.14}] [expr {$y - 0.2}] [expr {$bias_route + 0.14}] [expr {$y + 0.2}]
    save $::build_dir/preamp
}

finish preamp
