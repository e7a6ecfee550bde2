# Comparator latch

source layout/common.tcl

namespace eval latch {
    # Core columns, at x = -column on the INP side and +column on the INN side
    # Each input device's drain strip sits on the column, with the source strip of its cross-coupled NMOS above it.
    variable column 3.9
    variable reset_x 1.54
    variable cap_x 8.0

    # Heights of the core rows and links, from the input pair's centre
    variable link_y 2.23
    variable tail_bus_y -2.3

    # Logic rows above the core, with the track channel between them
    # A half row is listed outward from the axis, as name, kind, width, centre distance from the axis, and
    # inner strip, outer strip and gate nets on the INP side. The INN side is its mirror image.
    variable logic_n_y 13.8
    variable logic_p_y 26.31
    variable logic_n {
        XMSETN nfet 0.5 1.6 {VSS SET REGP}
        XMQBNA nfet 0.5 5.29 {VSS QBI SET}
        XMQBNB nfet 0.5 7.99 {VSS QBI QI}
        XMOUTPN nfet 1 10.69 {VSS Q QBI}
    }
    variable logic_p {
        XMSETP pfet 1 1.6 {VDD SET REGP}
        XMQBPB pfet 1 5.29 {QBMID QBI SET}
        XMQBPA pfet 1 7.99 {VDD QBMID QI}
        XMOUTPP pfet 2 10.69 {VDD Q QBI}
    }
    variable mirror {
        XMSETN XMRESETN XMQBNA XMQNA XMQBNB XMQNB XMOUTPN XMOUTNN
        XMSETP XMRESETP XMQBPB XMQPB XMQBPA XMQPA XMOUTPP XMOUTNP
        REGP REGN SET RESET QBI QI QI QBI Q QB QBMID QMID
    }
    variable tracks {REGP 17.3 REGN 17.3 SET 18.2 RESET 18.2 QBI 19.1 QI 20.0 Q 20.9 QB 20.9 QBMID 21.8 QMID 21.8}

    # Supply verticals and the tap ring
    variable supply_x 12.9
    variable tap_x 13.9
    variable ring [list -$tap_x -15.2 $tap_x 27.7]
}

# Return the bounding box in um of one layer of a device cell
proc latch::measure {cell layer} {
    load $cell -silent
    select top cell
    box values {*}[lmap value [select bbox] {format %di $value}]
    select clear
    select area $layer
    set result [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    return $result
}

# Draw and place a transistor, and return its strips, diffusion edges, gate contact height and ring
# The gate contacts sit on one side only (top or bottom), and the ring carries m1 on the side named by tie.
# The anchor puts the device's centre, the bottom of its ring or the top of its ring at y.
proc latch::mos {name kind w l nf x y anchor contacts tie} {
    set cell latch_[string tolower $name]
    set parameters [list w $w l $l nf $nf topc [expr {$contacts eq "top"}] botc [expr {$contacts eq "bottom"}]]
    foreach side {t b l r} {
        lappend parameters viag$side [expr {$side eq $tie ? 100 : 0}]
    }
    device $cell sky130_fd_pr__${kind}_01v8 $parameters
    set type [string index $kind 0]
    lassign [measure $cell ${type}diff] diff_x1 diff_y1 diff_x2 diff_y2
    lassign [measure $cell [expr {$type eq "n" ? "psubdiffcont" : "nsubdiffcont"}]] ring_x1 ring_y1 ring_x2 ring_y2
    lassign [measure $cell polycont] - pad_y1 - pad_y2
    set half [expr {$ring_y2 - 0.085}]
    switch $anchor {
        bottom {set y [expr {$y + $half}]}
        top {set y [expr {$y - $half}]}
    }
    load latch -silent
    place $cell $x $y
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + $diff_x1 + 0.145 + $k * $pitch}]
    }
    return [dict create strips $strips bottom [expr {$y + $diff_y1}] top [expr {$y + $diff_y2}] \
        pad [expr {$y + ($pad_y1 + $pad_y2) / 2.0}] \
        ring [list [expr {$x + $ring_x1 + 0.085}] [expr {$y - $half}] [expr {$x + $ring_x2 - 0.085}] [expr {$y + $half}]]]
}

# Draw and place a MIM capacitor, flipped on the INP side so that both top plates face the axis
proc latch::capacitor {name side y} {
    variable cap_x
    set cell latch_[string tolower $name]
    device $cell sky130_fd_pr__cap_mim_m3_1 {w 2 l 2}
    load latch -silent
    place $cell [expr {$side * $cap_x}] $y
    if {$side < 0} {
        sideways
    }
}

# Wires on a centre line
proc latch::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc latch::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias with the landings that their rules ask for
proc latch::via1 {x y} {
    ::via1 $x $y
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
}

proc latch::via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Put a via1 on a diffusion strip, over a widened strip
proc latch::strip_via {x bottom top y} {
    rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Widen a gate contact so that a via1 lands on it
proc latch::pad_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw one half of the StrongARM core, side -1 for INP and +1 for INN
# The halves are mirror images, except that each drain crosses to the other side's gates at its own height.
proc latch::core_half {side} {
    variable column
    variable reset_x
    variable cap_x
    variable link_y
    variable tail_bus_y
    variable tap_x
    variable core
    set s $side
    set tag [expr {$s < 0 ? "P" : "N"}]
    set outer [expr {$s < 0 ? "l" : "r"}]

    # Place the input device, its cross-coupled NMOS and PMOS, and the two resets
    set input [mos XMIN$tag nfet 2 0.3 2 [expr {$s * $column}] 0.0 centre bottom b]
    set ring_top [lindex [dict get $input ring] 3]
    set regn [mos XMREGN$tag nfet 2 0.15 1 [expr {$s * ($column + 0.22)}] [expr {$ring_top + 1.2}] bottom top $outer]
    set gap_bottom [lindex [dict get $regn ring] 3]
    set regp [mos XMREGP$tag pfet 2 0.15 1 [expr {$s * ($column + 0.22)}] [expr {$gap_bottom + 2.2}] bottom bottom t]
    set well_bottom [lindex [dict get $regp ring] 1]
    set reset_int [mos XMRSTI$tag pfet 0.42 1 1 [expr {$s * $reset_x}] $well_bottom bottom top ""]
    set reset_reg [mos XMRST$tag pfet 0.42 1 1 [expr {$s * $reset_x}] [expr {[lindex [dict get $reset_int ring] 3] + 0.6}] bottom bottom t]
    set rail_y [lindex [dict get $reset_reg ring] 3]
    dict set core rail_y $rail_y
    dict set core well [list $well_bottom $rail_y]

    # Strip positions, inner and outer from the axis
    set inner_x [expr {$s * $column}]
    set drain_x [expr {$s * ($column + 0.44)}]
    set gate_x [expr {$s * ($column + 0.22)}]
    set reset_inner [expr {$s * ($reset_x - 0.645)}]
    set reset_outer [expr {$s * ($reset_x + 0.645)}]

    # Take the input device's sources down to the tail bus, its gates out to the port
    foreach x [list [expr {$s * ($column - 0.59)}] [expr {$s * ($column + 0.59)}]] {
        strip_via $x [dict get $input bottom] [dict get $input top] [expr {[dict get $input bottom] + 0.5}]
        vwire metal2 $x $tail_bus_y [expr {[dict get $input bottom] + 0.5}] 0.28
    }
    set pad [dict get $input pad]
    hwire metal1 [expr {$s * ($column - 0.44)}] [expr {$s * 5.3}] $pad 0.23
    via1 [expr {$s * 5.3}] $pad
    hwire metal2 [expr {$s * 5.3}] [expr {$s * 14.4}] $pad 0.28
    dict set core input_pad $pad

    # Join the integration node: input drain, cross-coupled source, reset drain and capacitor
    vwire metal1 $inner_x [dict get $input top] [dict get $regn bottom] 0.23
    hwire metal1 $reset_outer [expr {$s * 4.2}] $link_y 0.26
    rect metal1 [expr {$reset_outer - 0.115}] $link_y [expr {$reset_outer + 0.115}] [expr {[dict get $reset_int bottom] + 0.1}]
    via1 [expr {$s * 4.2}] $link_y
    via2 [expr {$s * 4.2}] $link_y
    via3 [expr {$s * 4.2}] $link_y
    capacitor XCINT$tag $s $link_y
    hwire metal4 [expr {$s * 4.2}] [expr {$s * ($cap_x - 1.3)}] $link_y 0.5

    # Run the regeneration node up its drain column from the NMOS drain to the track channel
    set column_top [expr {[dict get $core channel] + 0.19}]
    foreach device [list $regn $regp] {
        set middle [expr {([dict get $device bottom] + [dict get $device top]) / 2.0}]
        strip_via $drain_x [dict get $device bottom] [dict get $device top] $middle
    }
    set middle [expr {([dict get $regn bottom] + [dict get $regn top]) / 2.0}]
    rect metal2 [expr {$drain_x - 0.14}] [expr {$middle - 0.13}] [expr {$drain_x + 0.14}] $column_top
    via2 $drain_x [dict get $core channel]
    reach REG$tag $drain_x

    # Hang the regeneration capacitor on the drain column
    set cap_y [expr {$gap_bottom - 0.1}]
    capacitor XCREG$tag $s $cap_y
    via2 $drain_x $cap_y
    via3 $drain_x $cap_y
    hwire metal4 $drain_x [expr {$s * ($cap_x - 1.3)}] $cap_y 0.5

    # Strap the cross-coupled gates and cross the drain over to the other side's gates
    # The INP drain crosses 0.45 um above the middle of the gap, the INN drain 0.45 um below it.
    set gap_middle [expr {($gap_bottom + [lindex [dict get $regp ring] 1]) / 2.0}]
    vwire metal1 $gate_x [dict get $regn pad] [dict get $regp pad] 0.23
    set arrive [expr {$gap_middle + $s * 0.45}]
    set leave [expr {$gap_middle - $s * 0.45}]
    hwire metal1 $gate_x [expr {$s * ($column - 0.3)}] $arrive 0.26
    via1 [expr {$s * ($column - 0.3)}] $arrive
    hwire metal2 $drain_x [expr {-$s * ($column - 0.3)}] $leave 0.28

    # Tie the cross-coupled NMOS ring out to the tap ring
    set ring [dict get $regn ring]
    set edge [expr {$s < 0 ? [lindex $ring 0] : [lindex $ring 2]}]
    hwire metal1 $edge [expr {$s * $tap_x}] [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}] 0.23

    # Take the PMOS source up to the supply rail
    rect metal1 [expr {$inner_x - 0.115}] [dict get $regp top] [expr {$inner_x + 0.115}] $rail_y

    # Resets: sources to the rail, drains to their nodes, gates strapped between the pair
    set middle [expr {([dict get $reset_int bottom] + [dict get $reset_int top]) / 2.0}]
    strip_via $reset_inner [dict get $reset_int bottom] [dict get $reset_int top] $middle
    set upper [expr {([dict get $reset_reg bottom] + [dict get $reset_reg top]) / 2.0}]
    strip_via $reset_inner [dict get $reset_reg bottom] [dict get $reset_reg top] $upper
    vwire metal2 $reset_inner $middle $upper 0.28
    rect metal1 [expr {$reset_inner - 0.115}] [dict get $reset_reg top] [expr {$reset_inner + 0.115}] $rail_y
    strip_via $reset_outer [dict get $reset_reg bottom] [dict get $reset_reg top] $upper
    hwire metal2 $reset_outer $drain_x $upper 0.28
    vwire metal1 [expr {$s * $reset_x}] [dict get $reset_int pad] [dict get $reset_reg pad] 0.23
    dict set core clock_y [expr {([dict get $reset_int pad] + [dict get $reset_reg pad]) / 2.0}]

    # Tie the input ring and both capacitors' bottom plates to the tap ring
    set ring [dict get $input ring]
    hwire metal1 [lindex $ring [expr {$s < 0 ? 2 : 0}]] [expr {$s * $tap_x}] [lindex $ring 1] 0.23
    set plate [expr {$s * ($cap_x + 1.67)}]
    foreach y [list $link_y $cap_y] {
        via1 $plate $y
        rect metal2 [expr {$plate - 0.14}] [expr {$y - 0.19}] [expr {$plate + 0.14}] [expr {$y + 0.19}]
        rect via2 [expr {$plate - 0.14}] [expr {$y - 0.14}] [expr {$plate + 0.14}] [expr {$y + 0.14}]
    }
    vwire metal1 $plate [lindex $ring 1] $cap_y 0.26

    # Label the inner nodes that benches probe
    set name INT$tag
    box values {*}[lmap value [list [expr {$inner_x - 0.1}] [expr {$link_y - 0.1}] [expr {$inner_x + 0.1}] [expr {$link_y + 0.1}]] {format %.3fum $value}]
    label $name c metal1
    set name REG$tag
    set y [expr {$gap_middle - $s * 0.45}]
    box values {*}[lmap value [list [expr {$drain_x - 0.1}] [expr {$y - 0.1}] [expr {$drain_x + 0.1}] [expr {$y + 0.1}]] {format %.3fum $value}]
    label $name c metal2
}

# Draw the tail and the clock inverter on the axis, below the input pair
# The inverted clock climbs the axis on m3 to the reset gates, so that it couples alike to both halves.
proc latch::axis {} {
    variable column
    variable tail_bus_y
    variable tap_x
    variable ring
    variable core

    # Draw the tail as one 4 um finger, to the schematic's total width
    # With two 0.15 um fingers the generator puts one gate contact at each end, and no strip could leave the device.
    set tail [mos XMTAIL nfet 4 0.15 1 0.0 [expr {$tail_bus_y - 0.6}] top bottom t]
    set tail_ring [dict get $tail ring]
    set low [expr {[lindex $tail_ring 1] - 0.8}]
    set clock_n [mos XMCLKN nfet 0.42 0.15 1 0.0 $low top bottom t]
    set low [expr {[lindex [dict get $clock_n ring] 1] - 1.2}]
    set clock_p [mos XMCLKP pfet 0.84 0.15 1 0.0 $low top top b]
    dict set core bottom_rail [lindex [dict get $clock_p ring] 1]

    # Tail: source up into its ring, drain up to the bus
    lassign [dict get $tail strips] source drain
    rect metal1 [expr {$source - 0.115}] [dict get $tail top] [expr {$source + 0.115}] [lindex $tail_ring 3]
    strip_via $drain [dict get $tail bottom] [dict get $tail top] [expr {[dict get $tail top] - 0.3}]
    vwire metal2 $drain [expr {[dict get $tail top] - 0.3}] $tail_bus_y 0.28
    hwire metal2 [expr {-$column - 0.59}] [expr {$column + 0.59}] $tail_bus_y 0.28
    hwire metal1 -$tap_x $tap_x [lindex $tail_ring 3] 0.23

    # Clock inverter: sources into their rings, drains on one m2 line up to the tail gate
    lassign [dict get $clock_n strips] source drain
    rect metal1 [expr {$source - 0.115}] [dict get $clock_n top] [expr {$source + 0.115}] [lindex [dict get $clock_n ring] 3]
    hwire metal1 -$tap_x $tap_x [lindex [dict get $clock_n ring] 3] 0.23
    set drain_n [expr {([dict get $clock_n bottom] + [dict get $clock_n top]) / 2.0}]
    strip_via $drain [dict get $clock_n bottom] [dict get $clock_n top] $drain_n
    lassign [dict get $clock_p strips] source drain
    rect metal1 [expr {$source - 0.115}] [lindex [dict get $clock_p ring] 1] [expr {$source + 0.115}] [dict get $clock_p bottom]
    set drain_p [expr {([dict get $clock_p bottom] + [dict get $clock_p top]) / 2.0}]
    strip_via $drain [dict get $clock_p bottom] [dict get $clock_p top] $drain_p
    set tail_pad [dict get $tail pad]
    rect metal2 [expr {$drain - 0.14}] [expr {$drain_p - 0.13}] [expr {$drain + 0.14}] [expr {$tail_pad + 0.13}]
    pad_via 0.0 $tail_pad
    set clock_bottom [expr {[lindex $tail_ring 1] - 0.25}]
    rect metal2 -0.16 [expr {$clock_bottom - 0.14}] [expr {$drain + 0.14}] [expr {$tail_pad + 0.13}]
    via2 0.0 $clock_bottom
    set clock_y [dict get $core clock_y]
    vwire metal3 0.0 $clock_bottom $clock_y 0.4
    via2 0.0 $clock_y
    via1 0.0 $clock_y
    hwire metal1 -1.54 1.54 $clock_y 0.23

    # Clock input: gates strapped between the pair, out to the left and down to the port
    set pad_n [dict get $clock_n pad]
    set pad_p [dict get $clock_p pad]
    vwire metal1 0.0 $pad_p $pad_n 0.23
    set jog [expr {([lindex [dict get $clock_n ring] 1] + [lindex [dict get $clock_p ring] 3]) / 2.0}]
    hwire metal1 0.0 -1.0 $jog 0.23
    via1 -1.0 $jog
    vwire metal2 -1.0 $jog [expr {[lindex $ring 1] - 0.6}] 0.28
    dict set core clock_port $jog
}

# Draw one half of the logic rows, side -1 for the SET half and +1 for the RESET half
# NMOS hang their VSS strips down to the rail and take the rest up to the channel on m2.
# PMOS take their VDD strips up to the rail and the rest down to the channel.
proc latch::logic_half {side} {
    variable logic_n
    variable logic_p
    variable logic_n_y
    variable logic_p_y
    variable mirror
    variable tracks
    variable span
    set s $side
    foreach {list row_y anchor contacts tie rail direction} [list $logic_n $logic_n_y bottom top b VSS 1 $logic_p $logic_p_y top bottom t VDD -1] {
        foreach {name kind w centre nets} $list {
            if {$s > 0} {
                set name [dict get $mirror $name]
                set nets [lmap net $nets {expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}}]
            }
            set device [mos $name $kind $w 0.15 1 [expr {$s * $centre}] $row_y $anchor $contacts $tie]
            lassign $nets inner outer gate
            set bottom [dict get $device bottom]
            set top [dict get $device top]
            set middle [expr {($bottom + $top) / 2.0}]
            foreach net [list $inner $outer] x [list [expr {$s * ($centre - 0.22)}] [expr {$s * ($centre + 0.22)}]] {
                if {$net eq $rail} {
                    if {$direction > 0} {
                        rect metal1 [expr {$x - 0.115}] $row_y [expr {$x + 0.115}] $bottom
                    } else {
                        rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] $row_y
                    }
                    continue
                }
                strip_via $x $bottom $top $middle
                set track [dict get $tracks $net]
                vwire metal2 $x $middle $track 0.28
                via2 $x $track
                reach $net $x
            }

            # Strap the gate contact out to a via beside the ring, on the outer side
            set pad [dict get $device pad]
            set via_x [expr {$s * ($centre + 1.24)}]
            hwire metal1 [expr {$s * $centre}] $via_x $pad 0.23
            via1 $via_x $pad
            set track [dict get $tracks $gate]
            vwire metal2 $via_x $pad $track 0.28
            via2 $via_x $track
            reach $gate $via_x
        }
    }
}

# Widen a net's track span to take in a point
proc latch::reach {net x} {
    variable span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Drop a stack from m3 to m1 at a supply vertical
proc latch::supply_stack {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    via2 $x $y
}

proc latch::draw {} {
    variable tracks
    variable span
    variable core
    variable supply_x
    variable ring
    variable logic_n_y
    variable logic_p_y
    variable tap_x
    array unset span
    set core [dict create channel [dict get $tracks REGP]]
    load latch -silent

    # Draw the StrongARM halves, then the axis below them
    core_half -1
    core_half 1
    axis

    # Join the core PMOS in one n-well, with the supply rail along its top
    lassign [dict get $core well] well_bottom rail_y
    rect nwell -4.775 [expr {$well_bottom - 0.265}] 4.775 [expr {$rail_y + 0.265}]
    hwire metal1 [expr {-$supply_x}] $supply_x $rail_y 0.23

    # Draw the logic rows and their channel
    logic_half -1
    logic_half 1
    hwire metal1 -$tap_x $tap_x $logic_n_y 0.23
    hwire metal1 [expr {-$supply_x}] $supply_x $logic_p_y 0.23
    rect nwell -11.745 [expr {$logic_p_y - 3.575}] 11.745 [expr {$logic_p_y + 0.265}]
    foreach net [array names span] {
        lassign $span($net) low high
        set y [dict get $tracks $net]
        rect metal3 [expr {$low - 0.25}] [expr {$y - 0.25}] [expr {$high + 0.25}] [expr {$y + 0.25}]
    }

    # Run VDD down both sides on m3, to the core rail and the clock inverter's rail
    set bottom [dict get $core bottom_rail]
    hwire metal1 [expr {-$supply_x}] $supply_x $bottom 0.23
    foreach x [list [expr {-$supply_x}] $supply_x] {
        vwire metal3 $x $bottom $logic_p_y 0.5
        foreach y [list $bottom $rail_y $logic_p_y] {
            supply_stack $x $y
        }
    }

    # Tie the substrate with a tap ring on VSS
    tap_ring psubdiff psubdiffcont {*}$ring

    # Label the ports
    set pad [dict get $core input_pad]
    pin INP metal2 -14.54 [expr {$pad - 0.14}] -14.26 [expr {$pad + 0.14}]
    pin INN metal2 14.26 [expr {$pad - 0.14}] 14.54 [expr {$pad + 0.14}]
    set y [expr {[lindex $ring 1] - 0.6}]
    pin CLK metal2 -1.14 [expr {$y - 0.14}] -0.86 [expr {$y + 0.14}]
    foreach net {Q QB} {
        set x [lindex $span($net) 0]
        set y [dict get $tracks $net]
        pin $net metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    pin VDD metal3 [expr {-$supply_x - 0.25}] [expr {$bottom - 0.25}] [expr {-$supply_x + 0.25}] [expr {$bottom + 0.25}]
    lassign $ring x1 y1
    pin VSS metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
    save $::build_dir/latch
}

finish latch
