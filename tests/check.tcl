# Test checks and their counts

set passed 0
set failed 0

# Record one check
proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
}

# Record a check that must raise an error
proc check_fails {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        incr passed
        puts "ok    $name (fails: $message)"
    } else {
        incr failed
        puts "FAIL  $name (no error)"
    }
}

# Write a file in the test's work folder
proc write_work {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
