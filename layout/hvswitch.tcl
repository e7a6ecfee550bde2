# High-voltage switch

source layout/common.tcl

namespace eval hvswitch {
    # Metal3 tracks above the device row, from the bottom, each drawn over its own net's span
    # BP runs on top, on the side that faces the array, and the gate and Cb nets stay far from X.
    variable tracks {VSS VDD CLK TRACK track_b track_buf delay_1 delay_2 delayed charge phase_a start_b start off
        clock_b clock_d pump_a pump_b pump shift shift_b boost start_mid lift feed gate_mid bottom top gate VIN BP}
    variable track_base 17.0
    variable track_pitch 0.9
    variable ports {VIN BP TRACK CLK VDD VSS}
    variable labels {gate top bottom lift feed pump boost off start charge}

    # Generator geometry: guard margin beside the outer fingers, gate contact above the diffusion, guard above it
    variable kinds {
        nfet_01v8 {0.57 0.275 0.785}
        pfet_01v8 {0.57 0.32 0.83}
        nfet_g5v0d10v5 {0.67 0.275 0.965}
        pfet_g5v0d10v5 {0.67 0.32 1.01}
    }

    # Device groups in row order, each with its wells, the net of its guard rail, a net whose strips join
    # above the device, and its devices
    # A transistor is name, kind, finger width, length, fingers, and drain, gate and source nets, its body being the rail.
    # The resistor is name, kind, width, length and segments of its snake, and the nets of its two heads.
    # The sampling device's VIN strips join on metal3 just above it, so that no VIN stub climbs beside a BP stub.
    variable groups {
        sampling {dnwell VIN rail BP join VIN devices {
            XMS nfet_g5v0d10v5 10 0.5 4 {VIN gate BP}
        }}
        bpwell {dnwell BP rail BP devices {
            XMOFF nfet_g5v0d10v5 4 0.5 2 {BP BP gate}
            XMBP nfet_g5v0d10v5 4 0.5 1 {bottom gate BP}
            XMFOLLOW nfet_g5v0d10v5 1 0.5 1 {lift gate BP}
        }}
        pulldown {rail VSS devices {
            XMGATEHIGH nfet_g5v0d10v5 5 0.5 2 {gate VDD gate_mid}
            XMGATELOW nfet_g5v0d10v5 6 0.5 1 {gate_mid off VSS}
            XRGATE res_high_po_0p35 0.35 13.56 12 {gate feed}
        }}
        lift {nwell top rail top devices {
            XMLIFT pfet_g5v0d10v5 4 0.5 1 {feed lift top}
            XMCLAMP pfet_g5v0d10v5 1 0.5 1 {top top lift}
        }}
        boost {rail VSS devices {
            XMCHARGE nfet_g5v0d10v5 5 0.5 2 {top boost VDD}
            XMBOTTOM nfet_g5v0d10v5 5 0.5 2 {bottom off VSS}
            XMSTARTLIFT nfet_g5v0d10v5 2 0.5 1 {lift start start_mid}
            XMSTARTBP nfet_g5v0d10v5 2 0.5 1 {BP start start_mid}
            XMSTARTBOTTOM nfet_g5v0d10v5 2 0.5 1 {bottom start start_mid}
            XMRELEASE nfet_g5v0d10v5 1 0.5 1 {lift boost VDD}
            XMBOOSTDOWN nfet_g5v0d10v5 2 0.5 1 {boost shift_b VSS}
            XMSHIFTA nfet_g5v0d10v5 4 0.5 1 {shift_b charge VSS}
            XMSHIFTB nfet_g5v0d10v5 4 0.5 1 {shift phase_a VSS}
            XMPUMPA nfet_g5v0d10v5 1 0.5 1 {pump_a pump_b VDD}
            XMPUMPB nfet_g5v0d10v5 1 0.5 1 {pump_b pump_a VDD}
        }}
        pump {nwell pump rail pump devices {
            XMOUTA pfet_g5v0d10v5 1 0.5 1 {pump pump_b pump_a}
            XMOUTB pfet_g5v0d10v5 1 0.5 1 {pump pump_a pump_b}
            XMLOADA pfet_g5v0d10v5 1 1 1 {shift_b shift pump}
            XMLOADB pfet_g5v0d10v5 1 1 1 {shift shift_b pump}
            XMBOOSTUP pfet_g5v0d10v5 2 0.5 1 {boost shift_b pump}
        }}
        logicn {rail VSS devices {
            XNCLK1 nfet_01v8 0.5 0.15 1 {clock_b CLK VSS}
            XNCLK2 nfet_01v8 0.5 0.15 1 {clock_d clock_b VSS}
            XNTRACK nfet_01v8 0.42 0.15 1 {track_b TRACK VSS}
            XNBUF nfet_01v8 1 0.15 1 {track_buf track_b VSS}
            XNDELAY1 nfet_01v8 0.42 1 1 {delay_1 track_b VSS}
            XCDELAY1 nfet_01v8 6 6 1 {VSS delay_1 VSS}
            XNDELAY2 nfet_01v8 2 0.15 1 {delay_2 delay_1 VSS}
            XNDELAY3 nfet_01v8 0.42 0.15 1 {delayed delay_2 VSS}
            XNCHARGE nfet_01v8 0.42 0.15 1 {charge delayed VSS}
            XNSTARTD nfet_01v8 0.42 1 1 {start_b track_buf VSS}
            XNSTART nfet_01v8 0.84 0.15 1 {start start_b VSS}
            XNOFF nfet_01v8 2 0.15 1 {off start VSS}
            XNPHASEA nfet_01v8 0.42 0.15 1 {phase_a charge VSS}
        }}
        logicp {nwell VDD rail VDD devices {
            XPCLK1 pfet_01v8 1 0.15 1 {clock_b CLK VDD}
            XPCLK2 pfet_01v8 1 0.15 1 {clock_d clock_b VDD}
            XPTRACK pfet_01v8 0.84 0.15 1 {track_b TRACK VDD}
            XPBUF pfet_01v8 2 0.15 1 {track_buf track_b VDD}
            XPDELAY1 pfet_01v8 4 0.15 1 {delay_1 track_b VDD}
            XPDELAY2 pfet_01v8 0.84 1 1 {delay_2 delay_1 VDD}
            XCDELAY2 pfet_01v8 6 6 1 {VDD delay_2 VDD}
            XPDELAY3 pfet_01v8 0.84 0.15 1 {delayed delay_2 VDD}
            XPCHARGE pfet_01v8 0.84 0.15 1 {charge delayed VDD}
            XPSTARTD pfet_01v8 2 0.15 1 {start_b track_buf VDD}
            XCSTART pfet_01v8 6 6 1 {VDD start_b VDD}
            XPSTART pfet_01v8 1.68 0.15 1 {start start_b VDD}
            XPOFF pfet_01v8 4 0.15 1 {off start VDD}
            XPPHASEA pfet_01v8 0.84 0.15 1 {phase_a charge VDD}
        }}
    }

    # MIM capacitors below the row, as name, side, centre, top and bottom plate nets, and where the top plate leaves
    # Cb takes its top plate up beside the lift devices and the charge device, so the top net stays short.
    variable capacitors {
        XCB1 34 40.0 -22.2 top bottom 55.0
        XCB2 34 80.0 -22.2 top bottom 63.5
        XCPUMPA 10 108.0 -10.2 pump_a clock_d 103.5
        XCPUMPB 10 122.0 -10.2 pump_b clock_b 117.5
        XCPUMP 15 140.0 -12.7 pump VSS 133.0
    }
}

proc hvswitch::track {net} {
    variable tracks
    variable track_base
    variable track_pitch
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {
        error "no track for net $net"
    }
    return [expr {$track_base + $index * $track_pitch}]
}

# Widen a net's track span to take in a point
proc hvswitch::reach {net x} {
    variable span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Run an m2 line up from a point to a via2 on a net's track
proc hvswitch::stub {x from net} {
    set to [track $net]
    rect metal2 [expr {$x - 0.14}] $from [expr {$x + 0.14}] [expr {$to + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$to - 0.14}] [expr {$x + 0.14}] [expr {$to + 0.14}]
    reach $net $x
}

# Place a transistor with its guard's lower left corner at a point on y = 0, and return its guard box
# Each diffusion strip goes up to its net on m2, and the gate contacts are strapped on m1 to a via beside the guard.
# The strips of the joined net stop at an m3 bar above the device, which one stub left of the guard takes up.
proc hvswitch::transistor {name kind w l nf left nets {join ""}} {
    variable kinds
    lassign [dict get $kinds $kind] margin gate_offset extra
    lassign $nets drain gate source
    set cell hvswitch_[string tolower $name]
    device $cell sky130_fd_pr__$kind [list w $w l $l nf $nf viagb 100]
    load hvswitch -silent
    set pitch [expr {$l + 0.29}]
    set half_width [expr {$nf * $pitch / 2.0 + $margin}]
    set half_height [expr {$w / 2.0 + $extra}]
    set x [expr {$left + $half_width}]
    place $cell $x $half_height

    # Take every diffusion strip up to its net
    set bottom [expr {$half_height - $w / 2.0}]
    set top [expr {$half_height + $w / 2.0}]
    set bar [expr {$top + 1.45}]
    set joined {}
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + $pitch * ($k - $nf / 2.0)}]
        set net [expr {$k % 2 ? $drain : $source}]
        rect metal1 [expr {$strip - 0.13}] $bottom [expr {$strip + 0.13}] $top
        rect via1 [expr {$strip - 0.13}] [expr {$bottom + 0.03}] [expr {$strip + 0.13}] [expr {$top - 0.03}]
        if {$net eq $join} {
            rect metal2 [expr {$strip - 0.14}] $bottom [expr {$strip + 0.14}] [expr {$bar + 0.19}]
            rect via2 [expr {$strip - 0.14}] [expr {$bar - 0.14}] [expr {$strip + 0.14}] [expr {$bar + 0.14}]
            lappend joined $strip
        } else {
            stub $strip $bottom $net
        }
    }

    # Take the joined strips up in one stub, where a deep n-well's ring tap also climbs
    if {[llength $joined] > 0} {
        set side [expr {$left - 1.55}]
        rect metal3 [expr {$side - 0.25}] [expr {$bar - 0.25}] [expr {[lindex $joined end] + 0.25}] [expr {$bar + 0.25}]
        rect via2 [expr {$side - 0.14}] [expr {$bar - 0.14}] [expr {$side + 0.14}] [expr {$bar + 0.14}]
        stub $side [expr {$bar - 0.19}] $join
    }

    # Strap the upper gate contacts out beside the guard
    set y [expr {$top + $gate_offset}]
    set via [expr {$x + $half_width + 0.45}]
    set first [expr {$x - $pitch * ($nf - 1) / 2.0}]
    rect metal1 [expr {$first - 0.1}] [expr {$y - 0.115}] [expr {$via + 0.16}] [expr {$y + 0.115}]
    via1 $via $y
    stub $via [expr {$y - 0.16}] $gate

    # Widen the lower gate contacts, which are under the minimum m1 area on thin devices
    set y [expr {$bottom - $gate_offset}]
    set last [expr {$x + $pitch * ($nf - 1) / 2.0}]
    rect metal1 [expr {$first - 0.25}] [expr {$y - 0.115}] [expr {$last + 0.25}] [expr {$y + 0.115}]
    return [list [expr {$x - $half_width}] 0 [expr {$x + $half_width}] [expr {2 * $half_height}]]
}

# Place the gate resistor as the generator's snake, both heads at the bottom, and return its guard box
# Twelve segments of 13.56 um extract as 160 um, the schematic's length.
proc hvswitch::resistor {name kind w l nx left nets} {
    lassign $nets first second
    set cell hvswitch_[string tolower $name]
    device $cell sky130_fd_pr__$kind [list w $w l $l nx $nx snake 1 viagb 100]
    load hvswitch -silent
    set half_width [expr {($nx - 1) * 0.83 / 2.0 + 0.74}]
    set half_height [expr {$l / 2.0 + 0.565}]
    set x [expr {$left + $half_width}]
    place $cell $x $half_height

    # Contact both heads on m1 and take them up
    foreach net [list $first $second] side {-1 1} {
        set head [expr {$x + $side * ($nx - 1) * 0.83 / 2.0}]
        rect viali [expr {$head - 0.085}] 0.725 [expr {$head + 0.085}] 2.565
        rect metal1 [expr {$head - 0.13}] 0.635 [expr {$head + 0.13}] 2.655
        rect via1 [expr {$head - 0.13}] 0.665 [expr {$head + 0.13}] 2.625
        stub $head 0.635 $net
    }
    return [list [expr {$x - $half_width}] 0 [expr {$x + $half_width}] [expr {2 * $half_height}]]
}

# Isolate a guard box in a deep n-well, with its n-well ring tapped on m1, and return the tap centre line
proc hvswitch::deep_well {box} {
    lassign $box x1 y1 x2 y2
    rect dnwell [expr {$x1 - 2.7}] [expr {$y1 - 2.7}] [expr {$x2 + 2.7}] [expr {$y2 + 2.7}]
    rect nwell [expr {$x1 - 3.2}] [expr {$y1 - 3.2}] [expr {$x2 + 3.2}] [expr {$y2 + 3.2}]
    box values {*}[lmap value [list [expr {$x1 - 1.1}] [expr {$y1 - 1.1}] [expr {$x2 + 1.1}] [expr {$y2 + 1.1}]] {format %.3fum $value}]
    erase nwell
    set ring [list [expr {$x1 - 2.15}] [expr {$y1 - 2.15}] [expr {$x2 + 2.15}] [expr {$y2 + 2.15}]]
    tap_ring mvnsubdiff mvnsubdiffcont {*}$ring
    return $ring
}

# Place a MIM capacitor and take both plates up to their tracks on m4
proc hvswitch::capacitor {name side x y nets plate} {
    lassign $nets upper lower
    set cell hvswitch_[string tolower $name]
    device $cell sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]
    load hvswitch -silent
    place $cell $x $y
    set half [expr {$side / 2.0}]

    # Bottom plate from its via strip on the right
    set strip [expr {$x + $half + 0.67}]
    foreach {position width from net} [list $plate 1.0 [expr {$y + $half - 1.0}] $upper $strip 0.48 [expr {$y + $half}] $lower] {
        set to [track $net]
        rect metal4 [expr {$position - $width / 2.0}] $from [expr {$position + $width / 2.0}] [expr {$to + 0.3}]
        rect via3 [expr {$position - 0.16}] [expr {$to - 0.16}] [expr {$position + 0.16}] [expr {$to + 0.16}]
        reach $net $position
    }
}

proc hvswitch::draw {} {
    variable groups
    variable capacitors
    variable tracks
    variable ports
    variable labels
    variable span
    array unset span
    load hvswitch -silent

    # Place the groups from left to right, each on its guard rail
    # A deep n-well's ring reaches 3.2 um past its guards, and two deep n-wells keep 6.3 um apart
    set cursor 0.5
    set previous 0
    foreach {group setting} $groups {
        set deep [dict exists $setting dnwell]
        if {$deep} {
            set cursor [expr {$cursor + ($previous ? 5.8 : 0.0) + 3.2}]
        } elseif {$previous} {
            set cursor [expr {$cursor + 2.0}]
        }
        set previous $deep
        set boxes {}
        foreach {name kind w l nf nets} [dict get $setting devices] {
            if {[string match res_* $kind]} {
                set box [resistor $name $kind $w $l $nf $cursor $nets]
            } else {
                set join [expr {[dict exists $setting join] ? [dict get $setting join] : ""}]
                set box [transistor $name $kind $w $l $nf $cursor $nets $join]
            }
            lappend boxes $box
            set cursor [expr {[lindex $box 2] + 1.2}]
        }
        set left [lindex $boxes 0 0]
        set right [lindex $boxes end 2]
        set top [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]

        # Tie the guards along their lower sides
        set net [dict get $setting rail]
        rect metal1 [expr {$left - 0.16}] -0.115 [expr {$right + 0.13}] 0.115

        if {[dict exists $setting dnwell]} {
            set ring [deep_well [list $left 0.0 $right $top]]
            set ring_net [dict get $setting dnwell]
            if {$ring_net eq $net} {
                # Same net, so the rail runs on into the ring
                rect metal1 [expr {[lindex $ring 0] - 0.115}] -0.115 $left 0.115
            } else {
                via1 $left 0.0
                stub $left -0.16 $net
            }
            set tap [expr {[lindex $ring 0] + 0.6}]
            via1 $tap [lindex $ring 3]
            stub $tap [expr {[lindex $ring 3] - 0.16}] $ring_net
            set cursor [expr {$right + 3.2}]
        } else {
            via1 $left 0.0
            stub $left -0.16 $net
            set cursor [expr {$right + 3.0}]
        }

        # Join the n-wells of the group
        if {[dict exists $setting nwell]} {
            set extra [expr {[string match *g5v0d10v5 [lindex [dict get $setting devices] 1]] ? 0.475 : 0.265}]
            rect nwell [expr {$left - $extra}] [expr {-$extra}] [expr {$right + $extra}] [expr {$top + $extra}]
        }
    }

    foreach {name side x y upper lower plate} $capacitors {
        capacitor $name $side $x $y [list $upper $lower] $plate
    }

    # Draw each track over its span, the ports from the left edge
    foreach net $tracks {
        lassign $span($net) low high
        if {$net in $ports} {
            set low [expr {min($low, 0.0)}]
            set high [expr {max($high, 0.0)}]
        }
        set y [track $net]
        rect metal3 [expr {$low - 0.25}] [expr {$y - 0.25}] [expr {$high + 0.25}] [expr {$y + 0.25}]
    }

    # Label the ports and the nets that benches probe
    foreach net $ports {
        set y [track $net]
        pin $net metal3 -0.25 [expr {$y - 0.25}] 0.25 [expr {$y + 0.25}]
    }
    foreach net $labels {
        set y [track $net]
        set x [lindex $span($net) 0]
        box values {*}[lmap value [list [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]] {format %.3fum $value}]
        label $net c metal3
    }
    save $::build_dir/hvswitch
}

finish hvswitch
