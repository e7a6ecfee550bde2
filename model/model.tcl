# Model parameters from block benches, and the model's SNDR

set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root scripts spectrum.tcl]
source [file join $model_root scripts cosim.tcl]

namespace eval model {
    variable root $::model_root
    variable sources {model/carvolt_model.sv model/model_tb.sv rtl/carvolt_ctrl.sv}
    variable source_resistance 50
    variable sine {middle 4.0 amplitude 3.8 cycles 503 samples 1024}
    variable weight_tolerance 0.02
}

# Read what signoff gives a command bench
proc model::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set, run this bench through signoff"
    }
    return $env(SIGNOFF_$name)
}

# Run one deck with the corner's header and the simulated netlist
# The deck's own title line is kept. Its .include lines for blocks that the netlist
# carries, extracted where drawn, and for the kit's standard cells are dropped, and the
# rest (the top level and the switch's well junctions, written from its drawing) stay.
proc model::simulate {name deck} {
    variable root
    global env
    set folder [file join [model::setting DIR] $name]
    file delete -force $folder
    file mkdir $folder

    set channel [open [model::setting NETLIST] r]
    set cells [regexp -all -inline -line {^\.subckt\s+(\S+)} [read $channel]]
    close $channel
    set listed {}
    foreach {match cell} $cells {
        lappend listed [string tolower $cell]
    }

    set channel [open [file join $root $deck] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            set cell [string tolower [file rootname [file tail $path]]]
            if {[lsearch -exact $listed $cell] >= 0 || [string match *sky130_fd_sc_hd.spice $path]} {
                continue
            }
            if {[string match {$ROOT/circuits/*} $path] && $cell ni {carvolt hvswitch_wells}} {
                error "$deck includes $cell, which the bench does not list among its cells"
            }
        }
        lappend body [string map [list {$ROOT} $root {$PDK_ROOT} $env(PDK_ROOT)] [cosim::localise $line $root $folder]]
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [model::setting HEADER]"
    puts $channel ".include [model::setting NETLIST]"
    puts $channel [join $body "\n"]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel

    puts "model: $name ($deck)"
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"}]
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck, see [file join $folder run.log]"
    }
    cosim::check_log $log
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(Error|error|Fatal|fatal)\M} $line] || [regexp {Timestep too small|singular matrix} $line]} {
            error "ngspice reported '[string trim $line]' on $deck, see [file join $folder run.log]"
        }
    }
    return $log
}

# Return the numbers printed as "name = value", failing on a missing or garbled one
proc model::values {log names} {
    set result {}
    foreach name $names {
        set found {}
        foreach line [split $log "\n"] {
            if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)" $line -> value]} {
                set found $value
            }
        }
        if {$found eq ""} {
            error "the log prints no $name"
        }
        if {![string is double -strict $found]} {
            error "$name reads '$found', not a number"
        }
        dict set result $name $found
    }
    return $result
}

# Derive the capacitances on X and BP from the ac currents
proc model::capacitances {values} {
    set ports {bp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt}
    set total [dict get $values c_total]
    set sum 0.0
    foreach port $ports {
        set value [dict get $values c_x_$port]
        if {$value <= 0.0} {
            error "X to $port reads $value F"
        }
        set sum [expr {$sum + $value}]
    }
    set parasitic [expr {$total - $sum}]
    if {$parasitic < 0.0} {
        error "the capacitance on X ($total F) is smaller than its ports' sum ($sum F)"
    }
    set result [dict create c_sample [dict get $values c_x_bp] c_term [dict get $values c_x_bt] \
        c_parasitic $parasitic c_bp [dict get $values c_bp]]
    foreach port {b9 b8 b7 b6 b5 b4 b3 b2 b1 b0} {
        dict set result c_$port [dict get $values c_x_$port]
    }
    return $result
}

# Order the on-resistance table by input level
proc model::resistance {values} {
    set pairs {}
    foreach window {1 2 3 4 5} {
        lappend pairs [list [dict get $values ron_level_$window] [dict get $values ron_ohm_$window]]
    }
    set result [dict create bp_slew [dict get $values bp_slew]]
    set index 0
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair level ohm
        if {$ohm <= 0.0} {
            error "on-resistance at $level V reads $ohm Ohm"
        }
        dict set result ron_level_$index $level
        dict set result ron_ohm_$index $ohm
        incr index
    }
    return $result
}

# Take the reference step and the offset that sampling leaves on X against Y
proc model::reference {values capacitances vref} {
    variable weight_tolerance
    set step [dict get $values vref_step]
    set area [dict get $values vref_area]
    if {$step <= 0.0 || $area <= 0.0} {
        error "the reference step reads $step V over $area V s"
    }

    # Check the MSB weight against the ac capacitances
    set total [dict get $capacitances c_parasitic]
    dict for {name value} $capacitances {
        if {[regexp {^c_(sample|term|b\d)$} $name]} {
            set total [expr {$total + $value}]
        }
    }
    set expected [expr {$vref * [dict get $capacitances c_b9] / $total}]
    set measured [dict get $values x_step]
    if {abs($measured / $expected - 1.0) > $weight_tolerance} {
        error [format "the MSB trial lifts X by %.4f V, the capacitances give %.4f V" $measured $expected]
    }
    set result [dict create vref_step $step vref_tau [expr {$area / $step}] \
        sampling_offset [dict get $values sampling_offset]]
    foreach group {b9 b8 b7 b6 b5 b4 b3 b2 b1 b0} {
        set level [dict get $values dac_level_$group]
        if {$level <= 0.0} {
            error "the $group driver's high level reads $level V"
        }
        dict set result dac_level_$group $level
    }
    return $result
}

# Take the comparator's gain, offset and noise at X from the noise bench
proc model::comparator {log} {
    if {![regexp -line {preamp gain (\S+),} $log -> gain] || ![string is double -strict $gain]} {
        error "the noise bench prints no preamp gain"
    }
    if {![regexp -line {preamp output offset (\S+) V} $log -> offset] || ![string is double -strict $offset]} {
        error "the noise bench prints no preamp output offset"
    }
    set noise [dict get [model::values $log comparator_mv] comparator_mv]
    return [dict create comparator_gain $gain comparator_offset [expr {$offset / $gain}] \
        comparator_noise [expr {$noise * 1e-3}]]
}

# Run the block benches and write the parameter file
proc model::parameters {path} {
    variable source_resistance
    set vref [model::setting VREF]
    set temperature [model::setting TEMP]

    set capacitances [model::capacitances [model::values [model::simulate capacitance model/capacitance.sp] \
        {c_total c_x_bp c_x_b9 c_x_b8 c_x_b7 c_x_b6 c_x_b5 c_x_b4 c_x_b3 c_x_b2 c_x_b1 c_x_b0 c_x_bt c_bp}]]
    set switch [model::resistance [model::values [model::simulate switch model/switch.sp] \
        {bp_slew ron_ohm_1 ron_ohm_2 ron_ohm_3 ron_ohm_4 ron_ohm_5 ron_level_1 ron_level_2 ron_level_3 ron_level_4 ron_level_5}]]
    set groups {b9 b8 b7 b6 b5 b4 b3 b2 b1 b0}
    set names {vref_step vref_area x_step sampling_offset}
    foreach group $groups {
        lappend names dac_level_$group
    }
    set reference [model::reference [model::values [model::simulate reference model/reference.sp] $names] \
        $capacitances $vref]
    set comparator [model::comparator [model::simulate comparator benches/noise.sp]]

    set parameters [dict merge $capacitances $switch $reference $comparator \
        [dict create r_source $source_resistance temperature [expr {$temperature + 273.15}]]]
    set channel [open $path w]
    puts $channel "# Model parameters at [model::setting CORNER], [model::setting VDD] V, $temperature C"
    puts $channel "# Written by model/model.tcl from the block benches of this run"
    dict for {name value} $parameters {
        puts $channel "$name $value"
        puts [format "model: parameter %-18s %s" $name $value]
    }
    close $channel
    return $parameters
}

# Read the reference of a corner from the header that signoff wrote for it
proc model::header_vref {path} {
    if {![file exists $path]} {
        error "no corner header at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+vref\s*=\s*(\S+)\s*$} $text -> vref] || ![string is double -strict $vref]} {
        error "$path sets no numeric vref"
    }
    return $vref
}

# Compile the model with the controller
proc model::build {folder} {
    variable root
    variable sources
    set binary [file join $folder model.vvp]
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    exec iverilog -g2012 -s model_tb -o $binary {*}$files 2>@1
    return $binary
}

# Run the model with the corner's reference and return its codes
proc model::run {binary parameters vref codes arguments} {
    set status [catch {exec vvp -n $binary +carvolt_params=$parameters +carvolt_seed=1 +vref=$vref +codes=$codes {*}$arguments} output]
    puts $output
    if {$status || ![regexp {model_tb: \d+ codes in} $output]} {
        error "the model run failed"
    }
    return [spectrum::read $codes]
}

# Run the block benches and the model on the coherent sine
proc model::main {} {
    variable sine
    set folder [model::setting DIR]
    set parameters [file join $folder parameters.txt]
    model::parameters $parameters
    set binary [model::build $folder]
    set codes [model::run $binary $parameters [model::setting VREF] [file join $folder sine.txt] [list \
        +sine_middle=[dict get $sine middle] +sine_amplitude=[dict get $sine amplitude] \
        +sine_cycles=[dict get $sine cycles] +sine_samples=[dict get $sine samples]]]
    if {[llength $codes] != [dict get $sine samples]} {
        error "[llength $codes] codes, [dict get $sine samples] expected"
    }
    lassign [spectrum::levels $codes [dict get $sine cycles] 1024] carrier spur_bin spur
    puts [format "model: carrier %.2f dBFS, largest spur %.2f dBFS in bin %d" $carrier $spur $spur_bin]
    puts [format "sndr_db = %.2f" [spectrum::sndr $codes [dict get $sine cycles]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
