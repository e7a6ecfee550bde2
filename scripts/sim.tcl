# Whole-converter simulation at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts codes.tcl]
source [file join $root scripts cosim.tcl]

namespace eval sim {
    variable corners {tt ss ff sf fs}
    variable clocks {power release}
    variable releases {fall edge}
    variable vref 1.2
}

# Check the requested corner, supply, temperature, clock start and reset release
proc sim::check {corner supply temperature {clock power} {release fall}} {
    variable corners
    variable clocks
    variable releases
    if {[lsearch -exact $clocks $clock] < 0} {
        error "unknown clock start '$clock', use one of: $clocks"
    }
    if {[lsearch -exact $releases $release] < 0} {
        error "unknown reset release '$release', use one of: $releases"
    }
    if {[lsearch -exact $corners $corner] < 0} {
        error "unknown corner '$corner', use one of: $corners"
    }
    if {![string is double -strict $supply] || $supply < 1.62 || $supply > 1.98} {
        error "supply '$supply' V lies outside 1.62 to 1.98 V"
    }
    if {![string is double -strict $temperature] || $temperature < -40 || $temperature > 105} {
        error "temperature '$temperature' C lies outside -40 to 105 C"
    }
}

# List the cells that signoff/carvolt.toml simulates from their layout
proc sim::drawn {root} {
    set channel [open [file join $root signoff carvolt.toml] r]
    set text [read $channel]
    close $channel
    set cells {}
    foreach {match cell} [regexp -all -inline {\[\[cell\]\]\s*name\s*=\s*"(\w+)"\s*layout\s*=} $text] {
        lappend cells $cell
    }
    return $cells
}

# Draw the core and extract the drawn cells, as signoff simulates them
proc sim::extract {root cells} {
    puts "sim: make layout and signoff extract $cells"
    exec sh -c "cd '$root' && make -s layout > /dev/null && signoff extract signoff/carvolt.toml $cells > /dev/null" 2>@1
    foreach cell $cells {
        if {![file exists [file join $root build extracted $cell.spice]]} {
            error "signoff extract wrote no netlist for $cell"
        }
    }
}

# Write the deck with the kit's models for the corner in front of the bench
# Each drawn cell comes from its extracted netlist in place of its schematic.
proc sim::deck {root folder corner supply temperature clock {drawn {}} {release fall}} {
    variable vref
    global env
    set channel [open [file join $root benches convert.sp] r]
    set bench [read $channel]
    close $channel
    foreach cell $drawn {
        set schematic "\$ROOT/circuits/$cell.sp"
        if {[string first $schematic $bench] < 0} {
            error "the convert bench does not include $schematic"
        }
        set bench [string map [list $schematic [file join $root build extracted $cell.spice]] $bench]
    }
    set bench [string map [list {$ROOT} $root {$PDK_ROOT} $env(PDK_ROOT)] [cosim::localise $bench $root $folder]]
    if {$clock eq "release"} {
        if {![regsub -line {^\.param clock_start=.*$} $bench {.param clock_start=634.5n} bench]} {
            error "the convert bench has no clock_start parameter"
        }
    }
    if {$release eq "edge"} {
        if {![regsub -line {^\.param release=.*$} $bench {.param release=634.9n} bench]} {
            error "the convert bench has no release parameter"
        }
    }
    set lines [split $bench "\n"]

    set header [list \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        ".temp $temperature" \
        ".param vdd=$supply" \
        ".param vref=$vref" \
        ".option seed=1"]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] "\n"]
    close $channel

    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
}

# Run ngspice and report the codes
proc sim::run {root corner supply temperature {clock power} {release fall}} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    sim::check $corner $supply $temperature $clock $release
    set vvp [file join $root build rtl carvolt_ctrl_cosim.vvp]
    if {![file exists $vvp]} {
        error "the controller is not built ($vvp), run make rtl"
    }
    set folder [file join $root build sim "${corner}_${supply}V_${temperature}C_clock_${clock}_release_$release"]
    file delete -force $folder
    file mkdir $folder
    set drawn [sim::drawn $root]
    sim::extract $root $drawn
    sim::deck $root $folder $corner $supply $temperature $clock $drawn $release

    set released [dict get {fall "at a falling edge" edge "0.1 ns before a rising edge"} $release]
    puts "sim: convert bench at $corner, $supply V, $temperature C, clock from $clock, reset released $released, in $folder"
    set start [clock seconds]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    puts "sim: ngspice took [expr {[clock seconds] - $start}] s"
    if {$status} {
        error "ngspice failed, see [file join $folder run.log]"
    }
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    cosim::check_log $log
    if {[regexp -line {^.*(Error|error:|Fatal).*$} $log line]} {
        error "ngspice reported '$line', see [file join $folder run.log]"
    }
    if {[regexp -line {^idd_ua\s*=\s*(\S+)} $log -> current]} {
        puts [format "supply current %.1f uA" $current]
    } else {
        error "ngspice printed no supply current, see [file join $folder run.log]"
    }
    codes::report [file join $folder convert.txt]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 5} {
        puts stderr "usage: tclsh scripts/sim.tcl CORNER VDD TEMP \[power|release\] \[fall|edge\]"
        exit 2
    }
    if {[catch {sim::run $root {*}$argv} message]} {
        puts stderr "sim: $message"
        exit 1
    }
}
