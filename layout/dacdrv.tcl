# DAC drivers and reset switches

source layout/common.tcl

namespace eval dacdrv {
    # Generator geometry: guard margin beside the outer fingers, gate contact above the diffusion, guard above it
    variable kinds {
        nfet_01v8 {0.57 0.275 0.785}
        pfet_01v8 {0.57 0.32 0.83}
        pfet_01v8_lvt {0.57 0.32 0.83}
        nfet_g5v0d10v5 {0.67 0.275 0.965}
        pfet_g5v0d10v5 {0.67 0.32 1.01}
    }

    # Decoupling bank, mirrored so that its right edge is top plate, and the channel of supply and control lines
    variable bank {columns 5 rows 4 side 50}
    variable channel {VDD 265.6 TOPRST 266.6 CLK 267.6}
    variable column_left 270.0

    # Bottom-plate bus on metal3, in the array's order and pitch, B9 lowest and BT on top
    variable buses {B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT}
    variable bus_pitch 1.4

    # Driver slices from left to right, each higher bus further right, so no output crosses another bus
    # A slice is its bit, its VREF inverter as PMOS width and fingers and NMOS width, and its predriver:
    # slow (poly pull-up with bypass) with the ND and PD widths, fast with the same, or none.
    variable slices {
        9 {20 4 4} {slow 1 0.42}
        8 {10 2 2} {slow 0.5 0.42}
        7 {5 1 1} {slow 0.5 0.42}
        6 {2.5 1 0.5} {fast 0.5 1}
        5 {1.25 1 0.42} {fast 0.5 1}
        4 {0.55 1 0.42} {fast 0.5 1}
        3 {0.55 1 0.42} {fast 0.5 1}
        2 {0.55 1 0.42} {fast 0.5 1}
        1 {0.55 1 0.42} {fast 0.5 1}
        0 {0.55 1 0.42} {fast 0.5 1}
        T {0.55 1 0.42} {none}
    }

    # Ten segments of 14.3 um extract as 140 um
    variable resistor {l 14.3 segments 10}

    # Metal3 tracks of the predriver row and of the pump row, from the bottom
    # Predriver tracks are shared by role, each bit's net drawn only over its own slice.
    variable tracks {
        predriver {VSS VDD TOPRST D SF SP DN}
        pump {VSS VDD CLK CLKB CLKD TOPRST TOPRSTB PUMPA PUMPB BOOST SHIFT SHIFTB RESETG}
    }
    variable track_pitch 0.9

    # Doubler and level shifter in groups, as in the switch, each transistor as name, kind, finger width,
    # length, fingers, and drain, gate and source nets
    variable pump_groups {
        hvn {rail VSS devices {
            XNPA nfet_g5v0d10v5 1 0.5 1 {PUMPA PUMPB VDD}
            XNPB nfet_g5v0d10v5 1 0.5 1 {PUMPB PUMPA VDD}
            XNLA nfet_g5v0d10v5 4 0.5 1 {SHIFTB TOPRST VSS}
            XNLB nfet_g5v0d10v5 4 0.5 1 {SHIFT TOPRSTB VSS}
            XNGO nfet_g5v0d10v5 2 0.5 1 {RESETG SHIFTB VSS}
        }}
        hvp {nwell BOOST rail BOOST devices {
            XPOA pfet_g5v0d10v5 1 0.5 1 {BOOST PUMPB PUMPA}
            XPOB pfet_g5v0d10v5 1 0.5 1 {BOOST PUMPA PUMPB}
            XPLA pfet_g5v0d10v5 1 1 1 {SHIFTB SHIFT BOOST}
            XPLB pfet_g5v0d10v5 1 1 1 {SHIFT SHIFTB BOOST}
            XPGO pfet_g5v0d10v5 2 0.5 1 {RESETG SHIFTB BOOST}
        }}
        logicn {rail VSS devices {
            XNC1 nfet_01v8 0.5 0.15 1 {CLKB CLK VSS}
            XNC2 nfet_01v8 0.5 0.15 1 {CLKD CLKB VSS}
            XNT1 nfet_01v8 0.5 0.15 1 {TOPRSTB TOPRST VSS}
        }}
        logicp {nwell VDD rail VDD devices {
            XPC1 pfet_01v8 1 0.15 1 {CLKB CLK VDD}
            XPC2 pfet_01v8 1 0.15 1 {CLKD CLKB VDD}
            XPT1 pfet_01v8 1 0.15 1 {TOPRSTB TOPRST VDD}
        }}
    }

    # Pump capacitors under the pump row, as name and top and bottom plate nets
    variable pump_capacitors {
        XCPA PUMPA CLKD
        XCPB PUMPB CLKB
        XCBO BOOST VSS
    }

    # Reset switches, Y left of X, both with the gate strap on the side that faces the other
    variable switches {
        XMRY {w 3.5 nf 2}
        XMRX {w 5 nf 4}
    }
    variable switch_gap 6.0

    variable ports {X Y B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 TOPRST CLK VREF VDD VSS}
}

# Return the bounding box of a drawn cell in um
proc dacdrv::extent {cell} {
    load $cell -silent
    select top cell
    set box [lmap value [select bbox] {expr {$value * 0.005}}]
    load dacdrv -silent
    return $box
}

# Place a cell mirrored left to right about its own origin
proc dacdrv::place_mirrored {cell x y} {
    set x [format %.3fum $x]
    set y [format %.3fum $y]
    box values $x $y $x $y
    getcell $cell h child 0 0 parent $x $y
}

# Drop a via2 from an m2 line onto m3
proc dacdrv::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Run a vertical m2 line
proc dacdrv::m2 {x from to} {
    rect metal2 [expr {$x - 0.14}] [expr {min($from, $to)}] [expr {$x + 0.14}] [expr {max($from, $to)}]
}

# Tracks

proc dacdrv::track {block net} {
    variable tracks
    variable track_base
    variable track_pitch
    regsub {[0-9]+$} $net "" role
    set index [lsearch -exact [dict get $tracks $block] $role]
    if {$index < 0} {
        error "no $block track for net $net"
    }
    return [expr {[dict get $track_base $block] + $index * $track_pitch}]
}

# Widen a net's track span to take in a point
proc dacdrv::reach {block net x} {
    variable span
    set key $block,$net
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
    }
    lassign $span($key) low high
    set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Run an m2 line up from a point to a via2 on a net's track
proc dacdrv::stub {block x from net} {
    set to [track $block $net]
    rect metal2 [expr {$x - 0.14}] $from [expr {$x + 0.14}] [expr {$to + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$to - 0.14}] [expr {$x + 0.14}] [expr {$to + 0.14}]
    reach $block $net $x
}

# Draw each track over its spans, and refuse two nets that would meet on one track
proc dacdrv::draw_tracks {block} {
    variable span
    set segments {}
    foreach key [lsort [array names span $block,*]] {
        set net [lindex [split $key ,] 1]
        lassign $span($key) low high
        set y [track $block $net]
        foreach {other y_other low_other high_other} $segments {
            if {$y_other == $y && $low < $high_other + 0.8 && $low_other < $high + 0.8} {
                error "$block tracks of $net and $other meet at y = $y"
            }
        }
        lappend segments $net $y $low $high
        rect metal3 [expr {$low - 0.25}] [expr {$y - 0.25}] [expr {$high + 0.25}] [expr {$y + 0.25}]
    }
}

# Row devices

# Place a transistor with its guard's lower left corner at (left, base), and return its guard box
# Each diffusion strip goes up to its net on m2, and the upper gate contacts are strapped on m1 to a via
# beside the guard, from which the gate also goes up. The via's position is kept for the D inputs.
proc dacdrv::transistor {block name kind w l nf left base nets} {
    variable kinds
    variable gate_via
    lassign [dict get $kinds $kind] margin gate_offset extra
    lassign $nets drain gate source
    set cell dacdrv_[string tolower $name]
    device $cell sky130_fd_pr__$kind [list w $w l $l nf $nf viagb 100]
    load dacdrv -silent
    set pitch [expr {$l + 0.29}]
    set half_width [expr {$nf * $pitch / 2.0 + $margin}]
    set half_height [expr {$w / 2.0 + $extra}]
    set x [expr {$left + $half_width}]
    place $cell $x [expr {$base + $half_height}]

    # Take every diffusion strip up to its net
    set bottom [expr {$base + $half_height - $w / 2.0}]
    set top [expr {$base + $half_height + $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + $pitch * ($k - $nf / 2.0)}]
        rect metal1 [expr {$strip - 0.13}] $bottom [expr {$strip + 0.13}] $top
        rect via1 [expr {$strip - 0.13}] [expr {$bottom + 0.03}] [expr {$strip + 0.13}] [expr {$top - 0.03}]
        stub $block $strip $bottom [expr {$k % 2 ? $drain : $source}]
    }

    # Strap the upper gate contacts out beside the guard
    set y [expr {$top + $gate_offset}]
    set via [expr {$x + $half_width + 0.45}]
    set first [expr {$x - $pitch * ($nf - 1) / 2.0}]
    rect metal1 [expr {$first - 0.1}] [expr {$y - 0.115}] [expr {$via + 0.16}] [expr {$y + 0.115}]
    via1 $via $y
    stub $block $via [expr {$y - 0.16}] $gate
    set gate_via($name) [list $via $y]

    # Widen the lower gate contacts, which are under the minimum m1 area on thin devices
    set y [expr {$bottom - $gate_offset}]
    set last [expr {$x + $pitch * ($nf - 1) / 2.0}]
    rect metal1 [expr {$first - 0.25}] [expr {$y - 0.115}] [expr {$last + 0.25}] [expr {$y + 0.115}]
    return [list [expr {$x - $half_width}] $base [expr {$x + $half_width}] [expr {$base + 2 * $half_height}]]
}

# Place a poly resistor as the generator's snake, both heads at the bottom, and return its guard box
proc dacdrv::resistor {block name left base nets} {
    variable resistor
    set l [dict get $resistor l]
    set nx [dict get $resistor segments]
    lassign $nets first second
    set cell dacdrv_[string tolower $name]
    device $cell sky130_fd_pr__res_high_po_0p35 [list l $l nx $nx snake 1 viagb 100]
    load dacdrv -silent
    set half_width [expr {($nx - 1) * 0.83 / 2.0 + 0.74}]
    set half_height [expr {$l / 2.0 + 0.565}]
    set x [expr {$left + $half_width}]
    place $cell $x [expr {$base + $half_height}]

    # Contact both heads on m1 and take them up
    foreach net [list $first $second] side {-1 1} {
        set head [expr {$x + $side * ($nx - 1) * 0.83 / 2.0}]
        rect viali [expr {$head - 0.085}] [expr {$base + 0.725}] [expr {$head + 0.085}] [expr {$base + 2.565}]
        rect metal1 [expr {$head - 0.13}] [expr {$base + 0.635}] [expr {$head + 0.13}] [expr {$base + 2.655}]
        rect via1 [expr {$head - 0.13}] [expr {$base + 0.665}] [expr {$head + 0.13}] [expr {$base + 2.625}]
        stub $block $head [expr {$base + 0.635}] $net
    }
    return [list [expr {$x - $half_width}] $base [expr {$x + $half_width}] [expr {$base + 2 * $half_height}]]
}

# Place a group of row devices from a cursor, tie its guards and wells, and return its box
proc dacdrv::group {block setting cursor base} {
    set boxes {}
    foreach {name kind w l nf nets} [dict get $setting devices] {
        if {$kind eq "res"} {
            set box [resistor $block $name $cursor $base $nets]
        } else {
            set box [transistor $block $name $kind $w $l $nf $cursor $base $nets]
        }
        lappend boxes $box
        set cursor [expr {[lindex $box 2] + 1.2}]
    }
    set left [lindex $boxes 0 0]
    set right [lindex $boxes end 2]
    set top [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]

    # Tie the guards along their lower sides and take the rail up at the left
    set net [dict get $setting rail]
    rect metal1 [expr {$left - 0.16}] [expr {$base - 0.115}] [expr {$right + 0.13}] [expr {$base + 0.115}]
    via1 $left $base
    stub $block $left [expr {$base - 0.16}] $net

    # Join the n-wells of the group
    if {[dict exists $setting nwell]} {
        set extra [expr {[string match *g5v0d10v5 [lindex [dict get $setting devices] 1]] ? 0.475 : 0.265}]
        rect nwell [expr {$left - $extra}] [expr {$base - $extra}] [expr {$right + $extra}] [expr {$top + $extra}]
    }
    return [list $left $base $right $top]
}

# Driver slices

# Place one bit's predriver from a cursor, and return its left and right edges
proc dacdrv::predriver {bit setting cursor base} {
    lassign $setting kind wn wp
    if {$kind eq "none"} {
        return [list $cursor [expr {$cursor + 4.0}]]
    }
    set d D$bit
    set dn DN$bit
    if {$kind eq "slow"} {
        set sp SP$bit
        set sf SF$bit
        set low [list rail VSS devices [list XRP$bit res - - - [list $sp $dn] XND$bit nfet_01v8 $wn 0.15 1 [list $dn $d VSS]]]
        set high [list nwell VDD rail VDD devices [list \
            XPD$bit pfet_01v8 $wp 0.15 1 [list $sp $d VDD] \
            XPF$bit pfet_01v8 1 0.15 1 [list $sf $d VDD] \
            XPG$bit pfet_01v8 1 0.15 1 [list $dn TOPRST $sf]]]
    } else {
        set low [list rail VSS devices [list XND$bit nfet_01v8 $wn 0.15 1 [list $dn $d VSS]]]
        set high [list nwell VDD rail VDD devices [list XPD$bit pfet_01v8 $wp 0.15 1 [list $dn $d VDD]]]
    }
    set left_box [group predriver $low $cursor $base]
    set right_box [group predriver $high [expr {[lindex $left_box 2] + 3.0}] $base]

    # Tie the NMOS rail down to the tap ring
    variable ring
    set x [expr {[lindex $left_box 0] + 0.6}]
    rect metal1 [expr {$x - 0.115}] [expr {[lindex $ring 1] - 0.115}] [expr {$x + 0.115}] $base
    return [list [lindex $left_box 0] [lindex $right_box 2]]
}

# Place one bit's VREF inverter around a centre line, NMOS on the VSS side and PMOS in its own tapped
# n-well on VREF, and take its output down to its bus
proc dacdrv::inverter {bit xc pw pnf nw gate} {
    variable rows
    variable buses
    variable bus_pitch
    dict with rows {}
    set name [string tolower $bit]

    # NMOS with its source on the VSS strap and its guard on the rail
    device dacdrv_xnb$name sky130_fd_pr__nfet_01v8 [list w $nw l 0.15 nf 1 viagb 100]
    load dacdrv -silent
    place dacdrv_xnb$name $xc [expr {$nmos + $nw / 2.0 + 0.785}]
    set bottom [expr {$nmos + 0.785}]
    set top [expr {$bottom + $nw}]
    foreach strip [list [expr {$xc - 0.22}] [expr {$xc + 0.22}]] {
        rect metal1 [expr {$strip - 0.13}] $bottom [expr {$strip + 0.13}] $top
        rect via1 [expr {$strip - 0.13}] [expr {$bottom + 0.03}] [expr {$strip + 0.13}] [expr {$top - 0.03}]
    }
    m2 [expr {$xc - 0.22}] [expr {$vss - 0.19}] $top
    via2 [expr {$xc - 0.22}] $vss
    via1 [expr {$xc - 0.22}] $nmos
    m2 [expr {$xc + 0.22}] $bottom [expr {$bar + 0.14}]

    # Gate from its lane on the lower contact, and up to the PMOS gates from the upper one
    set pad [expr {$bottom - 0.275}]
    rect metal1 [expr {$xc - 1.66}] [expr {$pad - 0.115}] [expr {$xc + 0.145}] [expr {$pad + 0.115}]
    via1 [expr {$xc - 1.5}] $pad
    m2 [expr {$xc - 1.5}] [expr {$gate - 0.19}] [expr {$pad + 0.19}]
    via2 [expr {$xc - 1.5}] $gate
    set finger [expr {double($pw) / $pnf}]
    set strap [expr {$pmos + 0.51}]
    rect metal1 [expr {$xc - 0.115}] [expr {$top + 0.16}] [expr {$xc + 0.115}] [expr {$strap + 0.115}]

    # PMOS, sources and well tap up to the VREF strap, drains down to the output bar
    device dacdrv_xpb$name sky130_fd_pr__pfet_01v8_lvt [list w $finger l 0.35 nf $pnf viagt 100]
    load dacdrv -silent
    place dacdrv_xpb$name $xc [expr {$pmos + $finger / 2.0 + 0.83}]
    set bottom [expr {$pmos + 0.83}]
    set top [expr {$bottom + $finger}]
    set guard [expr {$top + 0.83}]
    set drains [list [expr {$xc + 0.22}]]
    for {set k 0} {$k <= $pnf} {incr k} {
        set strip [expr {$xc + 0.64 * ($k - $pnf / 2.0)}]
        rect metal1 [expr {$strip - 0.13}] $bottom [expr {$strip + 0.13}] $top
        rect via1 [expr {$strip - 0.13}] [expr {$bottom + 0.03}] [expr {$strip + 0.13}] [expr {$top - 0.03}]
        if {$k % 2} {
            m2 $strip [expr {$bar - 0.14}] $top
            lappend drains $strip
        } else {
            m2 $strip $bottom [expr {$vref + 0.19}]
            via1 $strip $guard
            via2 $strip $vref
            via3 $strip $vref
        }
    }
    set first [expr {$xc - 0.64 * ($pnf - 1) / 2.0}]
    rect metal1 [expr {$first - 0.155}] [expr {$strap - 0.115}] [expr {2 * $xc - $first + 0.155}] [expr {$strap + 0.115}]
    set pad [expr {$top + 0.32}]
    rect metal1 [expr {$first - 0.25}] [expr {$pad - 0.115}] [expr {2 * $xc - $first + 0.25}] [expr {$pad + 0.115}]

    # Output bar, lane and bus
    set lane [expr {$xc + 1.5}]
    set y [expr {$bus + [lsearch -exact $buses B$bit] * $bus_pitch}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$drains] - 0.14}] [expr {$bar - 0.14}] [expr {$lane + 0.14}] [expr {$bar + 0.14}]
    m2 $lane [expr {$y - 0.19}] $bar
    via2 $lane $y
    variable edge
    rect metal3 [expr {$lane - 0.25}] [expr {$y - 0.4}] $edge [expr {$y + 0.4}]
}

# Pump, switches and capacitors

# Place a pump capacitor and take both plates up to their tracks on m4
proc dacdrv::capacitor {name x y nets} {
    lassign $nets upper lower
    set cell dacdrv_[string tolower $name]
    device $cell sky130_fd_pr__cap_mim_m3_1 {w 15 l 15}
    load dacdrv -silent
    place $cell $x $y
    foreach {position width from net} [list $x 1.0 [expr {$y + 6.5}] $upper [expr {$x + 8.17}] 0.48 [expr {$y + 7.5}] $lower] {
        set to [track pump $net]
        rect metal4 [expr {$position - $width / 2.0}] $from [expr {$position + $width / 2.0}] [expr {$to + 0.3}]
        rect via3 [expr {$position - 0.16}] [expr {$to - 0.16}] [expr {$position + 0.16}] [expr {$to + 0.16}]
        reach pump $net $position
    }
}

# Place a reset switch with its guard's lower left corner at (left, base), sources down to the VREF line,
# drains up to their own m4 line, and the lower gate contacts strapped to a via beside the guard on one side
# Returns the guard box and the via.
proc dacdrv::switch {name w nf left base side drain_line vref_line} {
    set cell dacdrv_[string tolower $name]
    device $cell sky130_fd_pr__nfet_g5v0d10v5 [list w $w l 0.5 nf $nf viagb 100]
    load dacdrv -silent
    set half_width [expr {$nf * 0.79 / 2.0 + 0.67}]
    set x [expr {$left + $half_width}]
    place $cell $x [expr {$base + $w / 2.0 + 0.965}]
    set bottom [expr {$base + 0.965}]
    set top [expr {$bottom + $w}]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + 0.79 * ($k - $nf / 2.0)}]
        rect metal1 [expr {$strip - 0.13}] $bottom [expr {$strip + 0.13}] $top
        rect via1 [expr {$strip - 0.13}] [expr {$bottom + 0.03}] [expr {$strip + 0.13}] [expr {$top - 0.03}]
        if {$k % 2} {
            m2 $strip $bottom [expr {$drain_line + 0.19}]
            via2 $strip $drain_line
            via3 $strip $drain_line
        } else {
            m2 $strip [expr {$vref_line - 0.19}] $top
            via2 $strip $vref_line
            via3 $strip $vref_line
        }
    }
    set pad [expr {$bottom - 0.275}]
    set first [expr {$x - 0.79 * ($nf - 1) / 2.0}]
    set last [expr {$x + 0.79 * ($nf - 1) / 2.0}]
    set via [expr {$side > 0 ? $x + $half_width + 0.45 : $x - $half_width - 0.45}]
    rect metal1 [expr {min($first - 0.25, $via - 0.16)}] [expr {$pad - 0.115}] [expr {max($last + 0.25, $via + 0.16)}] [expr {$pad + 0.115}]
    via1 $via $pad
    return [list [expr {$x - $half_width}] $base [expr {$x + $half_width}] [expr {$base + $w + 1.93}] $via $pad]
}

proc dacdrv::draw {} {
    variable bank
    variable channel
    variable column_left
    variable slices
    variable buses
    variable bus_pitch
    variable pump_groups
    variable pump_capacitors
    variable switches
    variable switch_gap
    variable ports
    variable track_base
    variable rows
    variable ring
    variable edge
    variable span
    variable gate_via
    array unset span
    array unset gate_via
    set pins {}

    # Set the rows of the driver column, from the bottom
    set base 1.0
    set track_base [dict create predriver [expr {$base + 17.5}]]
    set bus [expr {[track predriver DN] + 2.5}]
    set vss [expr {$bus + 10 * $bus_pitch + 2.5}]
    set nmos [expr {$vss + 2.7}]
    set nmos_top [expr {$nmos + 1.57 + [tcl::mathfunc::max {*}[lmap {bit inverter predriver} $slices {lindex $inverter 2}]]}]
    set pmos_height [expr {1.66 + [tcl::mathfunc::max {*}[lmap {bit inverter predriver} $slices {expr {[lindex $inverter 0] / [lindex $inverter 1]}}]]}]
    set bar [expr {$nmos_top + 1.2}]
    set pmos [expr {$nmos_top + 2.4}]
    set vref [expr {$pmos + $pmos_height + 3.0}]
    set rows [dict create bus $bus vss $vss nmos $nmos bar $bar pmos $pmos vref $vref]
    set ring [list -2.0 -2.0 0.0 0.0]

    # Draw the decoupling bank, mirrored, with its lower left corner at the origin
    device dacdrv_xcref sky130_fd_pr__cap_mim_m3_1 [list w [dict get $bank side] l [dict get $bank side] \
        nx [dict get $bank columns] ny [dict get $bank rows]]
    lassign [extent dacdrv_xcref] x1 y1 x2 y2
    load dacdrv -silent
    place_mirrored dacdrv_xcref [expr {-$x1}] [expr {-$y1}]
    set bank_right [expr {$x2 - $x1}]
    set bank_top [expr {$y2 - $y1}]
    set column_pitch [expr {($bank_right + 1.2) / [dict get $bank columns]}]
    set row_pitch [expr {$bank_top / [dict get $bank rows]}]

    # Fill the gaps between bottom plates with m3, so the plates form one VSS sheet
    for {set c 1} {$c < [dict get $bank columns]} {incr c} {
        set x [expr {$c * $column_pitch - 0.6}]
        rect metal3 [expr {$x - 0.6}] 0.6 [expr {$x + 0.6}] [expr {$bank_top - 0.6}]
    }
    for {set r 1} {$r < [dict get $bank rows]} {incr r} {
        set y [expr {$r * $row_pitch}]
        rect metal3 0.0 [expr {$y - 0.6}] $bank_right [expr {$y + 0.6}]
    }

    # Join the top plates of the columns on m4 bars above and below the bank
    # The bars stand clear of the bottom-plate strips, which end where the plate bridges do.
    for {set c 0} {$c < [dict get $bank columns]} {incr c} {
        set x [expr {($c + 0.5) * $column_pitch - 0.6 + 0.73}]
        rect metal4 [expr {$x - 0.26}] -0.5 [expr {$x + 0.26}] 0.0
        rect metal4 [expr {$x - 0.26}] $bank_top [expr {$x + 0.26}] [expr {$bank_top + 0.5}]
    }
    rect metal4 0.0 -1.5 $bank_right -0.4
    rect metal4 0.0 [expr {$bank_top + 0.4}] $bank_right [expr {$bank_top + 1.5}]

    # Place the predrivers from left to right, each bit in its own slice
    set cursor $column_left
    set centres {}
    foreach {bit inverter predriver} $slices {
        lassign [predriver $bit $predriver $cursor $base] left right
        lappend centres $bit [expr {($left + $right) / 2.0}]
        set cursor [expr {$right + 3.0}]
    }
    set edge [expr {$cursor + 3.0}]
    lset ring 2 [expr {$edge - 0.5}]

    # Place the inverters over their slices
    foreach {bit inverter predriver} $slices {
        lassign $inverter pw pnf nw
        set xc [dict get $centres $bit]
        set gate [expr {$bit eq "T" ? "VDD" : "DN$bit"}]
        reach predriver $gate [expr {$xc - 1.5}]
        inverter $bit $xc $pw $pnf $nw [track predriver $gate]
    }

    # Draw the VSS strap under the NMOS row and the VREF strap over the PMOS row, both into the bank
    set last [expr {[dict get $centres T] + 2.5}]
    rect metal3 [expr {$bank_right - 2.0}] [expr {$vss - 1.5}] $last [expr {$vss + 1.5}]
    rect metal1 [expr {$column_left - 0.5}] [expr {$nmos - 0.115}] $last [expr {$nmos + 0.115}]
    rect metal4 [expr {$bank_right - 2.0}] [expr {$vref - 2.0}] $last [expr {$vref + 2.0}]

    # Take the D inputs down from the NMOS gate vias to the lower edge
    foreach {bit inverter predriver} $slices {
        if {$bit eq "T"} {
            continue
        }
        lassign $gate_via(XND$bit) x y
        m2 $x [expr {[lindex $ring 1] - 1.0}] $y
        dict set pins D$bit [list metal2 [expr {$x - 0.14}] [expr {[lindex $ring 1] - 1.0}] [expr {$x + 0.14}] [expr {[lindex $ring 1] - 0.5}]]
    }

    # Reach the supplies and controls of the predriver row
    reach predriver VSS [expr {$bank_right - 2.0}]
    reach predriver VDD [dict get $channel VDD]
    reach predriver TOPRST [dict get $channel TOPRST]
    reach predriver VDD $last
    reach predriver VSS $last
    draw_tracks predriver

    # Pump capacitors, then the doubler and level shifter row over them
    set caps_y [expr {$vref + 2.0 + 1.5 + 7.7}]
    set pump_base [expr {$caps_y + 7.7 + 2.0}]
    dict set track_base pump [expr {$pump_base + 8.0}]
    set x [expr {$column_left + 9.0}]
    foreach {name upper lower} $pump_capacitors {
        capacitor $name $x $caps_y [list $upper $lower]
        set x [expr {$x + 19.0}]
    }
    set cursor [expr {$column_left + 1.0}]
    foreach {name setting} $pump_groups {
        set box [group pump $setting $cursor $pump_base]
        set cursor [expr {[lindex $box 2] + 3.0}]
    }
    reach pump VSS [expr {$bank_right - 2.0}]
    reach pump VDD [dict get $channel VDD]
    reach pump TOPRST [dict get $channel TOPRST]
    reach pump CLK [dict get $channel CLK]

    # Run the channel lines up from the lower edge to their tracks
    foreach {net x} $channel {
        set top [track pump $net]
        m2 $x [expr {[lindex $ring 1] - 1.0}] [expr {$top + 0.19}]
        rect via2 [expr {$x - 0.14}] [expr {$top - 0.14}] [expr {$x + 0.14}] [expr {$top + 0.14}]
        if {$net ne "CLK"} {
            set y [track predriver $net]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        dict set pins $net [list metal2 [expr {$x - 0.14}] [expr {[lindex $ring 1] - 1.0}] [expr {$x + 0.14}] [expr {[lindex $ring 1] - 0.5}]]
    }

    # Reset switches near the edge, with X level with the array's X for the same bus height
    # The array has X 139 um above B9.
    set x_line [expr {$bus + 139.0}]
    set y_line [expr {$x_line + 1.6}]
    set switch_base [expr {$x_line - 7.9}]
    set gate_bar [expr {$switch_base - 1.9}]
    set vref_line [expr {$gate_bar - 1.5}]
    dict with switches {
        set x_left [expr {$edge - 3.5 - [dict get $XMRX nf] * 0.79 - 1.34}]
        set y_left [expr {$x_left - $switch_gap - [dict get $XMRY nf] * 0.79 - 1.34}]
        set y_box [switch XMRY [dict get $XMRY w] [dict get $XMRY nf] $y_left $switch_base 1 $y_line $vref_line]
        set x_box [switch XMRX [dict get $XMRX w] [dict get $XMRX nf] $x_left $switch_base -1 $x_line $vref_line]
    }
    set y_via [lindex $y_box 4]
    set x_via [lindex $x_box 4]
    set feed [expr {($y_via + $x_via) / 2.0}]
    foreach via [list $y_via $x_via] {
        m2 $via [expr {$gate_bar - 0.19}] [expr {[lindex $y_box 5] + 0.19}]
        via2 $via $gate_bar
    }
    rect metal3 [expr {$y_via - 0.25}] [expr {$gate_bar - 0.25}] [expr {$x_via + 0.25}] [expr {$gate_bar + 0.25}]
    set resetg [track pump RESETG]
    m2 $feed [expr {$resetg - 0.19}] [expr {$gate_bar + 0.19}]
    rect via2 [expr {$feed - 0.14}] [expr {$resetg - 0.14}] [expr {$feed + 0.14}] [expr {$resetg + 0.14}]
    rect via2 [expr {$feed - 0.14}] [expr {$gate_bar - 0.14}] [expr {$feed + 0.14}] [expr {$gate_bar + 0.14}]
    reach pump RESETG $feed
    draw_tracks pump

    # Switch guards to the tap ring, the VREF line into the bank, X and Y to the edge
    rect metal1 [lindex $y_box 0] [expr {$switch_base - 0.115}] [lindex $ring 2] [expr {$switch_base + 0.115}]
    rect metal4 [expr {$bank_right - 2.0}] [expr {$vref_line - 1.1}] [expr {[lindex $x_box 2] + 0.5}] [expr {$vref_line + 1.1}]
    rect metal4 [expr {$x_left}] [expr {$x_line - 0.4}] $edge [expr {$x_line + 0.4}]
    dict set pins X [list metal4 [expr {$edge - 0.8}] [expr {$x_line - 0.4}] $edge [expr {$x_line + 0.4}]]

    # Y capacitor left of the switches, its top plates joined above it and its plates tied into the bank
    device dacdrv_xcy sky130_fd_pr__cap_mim_m3_1 {w 30 l 33 nx 2 ny 1}
    lassign [extent dacdrv_xcy] x1 y1 x2 y2
    load dacdrv -silent
    set cy_right [expr {$y_left - 6.0}]
    set cy_x [expr {$cy_right - $x2}]
    set cy_y [expr {$vref_line + 1.1 + 0.6 - $y1}]
    place_mirrored dacdrv_xcy $cy_x $cy_y
    set cy_top [expr {$cy_y + $y2}]
    rect metal3 [expr {$cy_x - 0.6}] [expr {$cy_y + $y1}] [expr {$cy_x + 0.6}] $cy_top
    foreach x [list [expr {$cy_x - 16.53 + 0.73}] [expr {$cy_x + 16.53 + 0.73}]] {
        rect metal4 [expr {$x - 1.0}] [expr {$cy_top - 1.0}] [expr {$x + 1.0}] [expr {$cy_top + 1.4}]
    }
    rect metal4 [expr {$cy_x - 16.53 + 0.73 - 1.0}] [expr {$cy_top + 0.4}] [expr {$cy_x + 16.53 + 0.73 + 1.0}] [expr {$cy_top + 1.4}]
    rect metal3 [expr {$bank_right - 2.0}] [expr {$cy_y - 3.0}] [expr {$cy_x + $x1 + 1.0}] [expr {$cy_y + 3.0}]
    rect metal4 [expr {$cy_right - 1.5}] [expr {$y_line - 0.4}] $edge [expr {$y_line + 0.4}]
    dict set pins Y [list metal4 [expr {$edge - 0.8}] [expr {$y_line - 0.4}] $edge [expr {$y_line + 0.4}]]

    # Tap ring around the cell
    lset ring 3 [expr {$bank_top + 3.0}]
    tap_ring psubdiff psubdiffcont {*}$ring

    # Bus pins, VREF up through the top of the ring, VSS on the ring
    foreach net $buses {
        set y [expr {$bus + [lsearch -exact $buses $net] * $bus_pitch}]
        dict set pins $net [list metal3 [expr {$edge - 0.8}] [expr {$y - 0.4}] $edge [expr {$y + 0.4}]]
    }
    set x [expr {0.5 * $column_pitch - 0.6 + 0.73}]
    rect metal4 [expr {$x - 0.4}] $bank_top [expr {$x + 0.4}] [expr {[lindex $ring 3] + 0.8}]
    dict set pins VREF [list metal4 [expr {$x - 0.4}] [expr {[lindex $ring 3] + 0.2}] [expr {$x + 0.4}] [expr {[lindex $ring 3] + 0.8}]]
    lassign $ring x1 y1
    dict set pins VSS [list metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]]

    # Label the ports in order, and the gate line that benches probe
    foreach net $ports {
        pin $net {*}[dict get $pins $net]
    }
    box values {*}[lmap value [list [expr {$feed - 0.25}] [expr {$gate_bar - 0.25}] [expr {$feed + 0.25}] [expr {$gate_bar + 0.25}]] {format %.3fum $value}]
    label RESETG c metal3
    save $::build_dir/dacdrv
}

finish dacdrv
