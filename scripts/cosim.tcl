# Controller binary for d_cosim in a run folder

namespace eval cosim {}

# Copy each co-simulated binary that a deck names from the project root into the run folder
# ngspice lowercases the sim_args path, so an absolute path through a folder with capitals
# cannot be opened, and the run then waits for the co-simulator for ever. The copy gets a
# lowercase name and the deck names it relative to the run folder.
proc cosim::localise {text root folder} {
    foreach {match relative} [regexp -all -inline {sim_args=\["\$ROOT/([^"]+)"\]} $text] {
        set source [file join $root $relative]
        if {![file isfile $source]} {
            error "the co-simulated binary $source is not built, run make rtl"
        }
        set name [string tolower [file tail $relative]]
        file copy -force $source [file join $folder $name]
        set text [string map [list "\$ROOT/$relative" "./$name"] $text]
    }
    return $text
}

# Fail on a co-simulator that ngspice could not start
proc cosim::check_log {log} {
    if {[regexp -line {^.*(Unable to open input file|mismatched XSPICE/co-simulator).*$} $log line]} {
        error "ngspice could not start the co-simulated controller: [string trim $line]"
    }
}
