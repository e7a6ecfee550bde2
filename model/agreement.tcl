# Model against the transistors at the convert bench's five levels

source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join $model_root scripts codes.tcl]

namespace eval agreement {
    variable levels {7.8 0.2 5.9 2.1 4.0}
    variable level_tolerance 0.01
}

# Return the largest code difference, checking that both converted the same levels
proc agreement::compare {model transistors} {
    variable levels
    variable level_tolerance
    if {[llength $model] != [llength $levels] || [llength $transistors] != [llength $levels]} {
        error "[llength $model] model codes and [llength $transistors] transistor codes, [llength $levels] expected"
    }
    set worst 0
    foreach level $levels code $model conversion $transistors {
        lassign $conversion read transistor
        if {abs($read - $level) > $level_tolerance} {
            error "the transistors converted $read V where $level V was expected"
        }
        set difference [expr {$code - $transistor}]
        puts [format "agreement: %.3f V, model %4d, transistors %4d, difference %+d" $level $code $transistor $difference]
        if {abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
        }
    }
    return $worst
}

proc agreement::main {} {
    variable levels
    set folder [model::setting DIR]

    # Convert the five levels on the transistors
    model::simulate convert benches/convert.sp
    set transistors [codes::conversions [file join $folder convert convert.txt]]

    # Convert them in the model with this corner's parameters
    set parameters [file join $folder parameters.txt]
    model::parameters $parameters
    set path [file join $folder levels.txt]
    set channel [open $path w]
    puts $channel [join $levels "\n"]
    close $channel
    set binary [model::build $folder]
    set model [model::run $binary $parameters [model::setting VREF] [file join $folder codes.txt] [list +levels=$path]]

    puts "error_lsb = [agreement::compare $model $transistors]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {agreement::main} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}
