# Tests of the measurement scripts

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts codes.tcl]
source [file join $root scripts sfdr.tcl]
source [file join $root scripts stimulus.tcl]

set work [file join $root build tests scripts]
file mkdir $work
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

# Write a converter waveform with one DONE pulse for each code
proc write_convert {path levels codes {high 1.8} {calibrating_late 0}} {
    set channel [open $path w]
    puts $channel "time done calibrating dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vin_src"
    set code 0
    set calibrating $high
    set level [lindex $levels 0]
    set start 1e-6
    set count [llength $codes]
    for {set index 0} {$index < $count} {incr index} {
        set edge [expr {$start + ($index + 1) * 1e-6}]
        set level [lindex $levels $index]
        foreach {time done} [list [expr {$edge - 0.9e-6}] 0 [expr {$edge - 1e-10}] 0 $edge $high \
                [expr {$edge + 62.4e-9}] $high [expr {$edge + 62.5e-9}] 0] {
            if {$time >= $edge} {
                set code [lindex $codes $index]
                if {!$calibrating_late} {
                    set calibrating 0
                }
            }
            set row [list $time $done $calibrating]
            for {set bit 9} {$bit >= 0} {incr bit -1} {
                lappend row [expr {(($code >> $bit) & 1) * $high}]
            }
            lappend row $level
            puts $channel $row
        }
    }
    close $channel
}

# Write a front-end waveform, each sample as a DAC code on a coarse grid and a residue from X to Y
# A TOPRST edge ends each sample. The grid of 8 LSB keeps the residue well inside the read limit and large
# enough that a residue with the wrong sign or scale moves the spectrum.
proc write_frontend {path values {grid 8} {options {}}} {
    set units 1220.0
    set vref 1.2
    set channel [open $path w]
    puts $channel "time toprst x y d9 d8 d7 d6 d5 d4 d3 d2 d1 d0"
    set index 0
    foreach value $values {
        set code [expr {int($grid * round($value / $grid))}]
        set x [expr {$vref - ($value - $code) * $vref / $units}]
        set bits {}
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            lappend bits [expr {(($code >> $bit) & 1) * 1.8}]
        }
        if {[dict exists $options middle] && [dict get $options middle] == $index} {
            lset bits 3 0.9
        }
        set zeros [lrepeat 10 0]
        set edge [expr {($index + 1) * 1e-6}]
        puts $channel [format "%.12e 0 %.12f %.12f %s" [expr {$edge - 600e-9}] $x $vref $bits]
        puts $channel [format "%.12e 0 %.12f %.12f %s" [expr {$edge - 1e-9}] $x $vref $bits]
        puts $channel [format "%.12e 1.8 %.12f %.12f %s" $edge $vref $vref $zeros]
        puts $channel [format "%.12e 0 %.12f %.12f %s" [expr {$edge + 300e-9}] $vref $vref $zeros]
        incr index
    }
    close $channel
}

# Make 128 samples of a sine in bin 63 with spurs given as bin and level in dBc
proc sine {spurs} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < 128} {incr n} {
        set value [expr {500.0 + 475.0 * sin(2.0 * $pi * 63 * $n / 128.0 + 0.3)}]
        foreach {bin level} $spurs {
            set value [expr {$value + 475.0 * pow(10.0, $level / 20.0) * sin(2.0 * $pi * $bin * $n / 128.0 + 1.1)}]
        }
        lappend values $value
    }
    return $values
}

puts "codes: known answers"
set levels {7.8 0.2 5.9 2.1 4.0}
set path [file join $work exact.txt]
write_convert $path $levels {975 25 738 262 500}
lassign [codes::errors [codes::conversions $path]] errors worst
check "five codes read" {[llength $errors] == 5}
check "half-LSB levels give 0.5 LSB" {abs($worst - 0.5) < 1e-9}
write_convert $path $levels {977 25 738 262 500}
lassign [codes::errors [codes::conversions $path]] errors worst
check "two codes high at 7.8 V give +2 LSB" {abs([lindex $errors 0] - 2.0) < 1e-9 && abs($worst - 2.0) < 1e-9}
write_convert $path $levels {975 23 738 262 500}
lassign [codes::errors [codes::conversions $path]] errors worst
check "two codes low at 0.2 V give -2 LSB" {abs([lindex $errors 1] + 2.0) < 1e-9 && abs($worst - 2.0) < 1e-9}

puts "codes: worst of unequal errors, both orders"
write_convert $path $levels {976 25 738 260 500}
lassign [codes::errors [codes::conversions $path]] errors worst
check "worst is the later -2.5 LSB" {abs($worst - 2.5) < 1e-9}
write_convert $path $levels {972 25 738 263 500}
lassign [codes::errors [codes::conversions $path]] errors worst
check "worst is the earlier -3 LSB" {abs($worst - 3.0) < 1e-9}

puts "codes: bad input"
check_fails "missing file" {codes::conversions [file join $work absent.txt]}
set channel [open [file join $work garbled.txt] w]
puts $channel "time done calibrating dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vin_src"
puts $channel "0 0 1.8 0 0 0 0 0 0 0 0 0 0 7.8"
puts $channel "1e-9 0 1.8 0 0 0 zero 0 0 0 0 0 0 7.8"
close $channel
check_fails "garbled value" {codes::conversions [file join $work garbled.txt]}
write_convert $path $levels {975 25 738 262}
check_fails "four DONE pulses" {codes::report $path}
write_convert $path $levels {975 25 738 262 500} 1.8 1
check_fails "DONE while calibrating" {codes::conversions $path}
write_convert $path $levels {975 25 738 262 500} 0.3
check_fails "no logic level" {codes::conversions $path}

puts "sfdr: known answers"
set path [file join $work frontend.txt]
write_frontend $path [sine {2 -60.0}]
set values [sfdr::samples $path]
lassign [sfdr::sfdr $values] decibels bin
check "carrier found in bin 63" {$bin == 63}
check "one spur at -60 dBc gives 60 dB ([format %.3f $decibels])" {abs($decibels - 60.0) < 0.01}
check "code and residue add up to the sample" {abs([lindex $values 5] - [lindex [sine {2 -60.0}] 5]) < 1e-6}
check "residues reach 4 LSB of either sign" {[tcl::mathfunc::max {*}$sfdr::residues] > 3.5 && [tcl::mathfunc::min {*}$sfdr::residues] < -3.5}
set harmonics [sfdr::harmonics $values $bin]
check "second harmonic folds to bin 2 at -60 dBc" {[lindex $harmonics 1] == 2 && abs([lindex $harmonics 2] + 60.0) < 0.01}
write_frontend $path [sine {3 -65.0 5 -70.0}]
lassign [sfdr::sfdr [sfdr::samples $path]] decibels bin
check "larger spur first gives 65 dB ([format %.3f $decibels])" {abs($decibels - 65.0) < 0.01}
write_frontend $path [sine {3 -70.0 5 -65.0}]
lassign [sfdr::sfdr [sfdr::samples $path]] decibels bin
check "larger spur second gives 65 dB ([format %.3f $decibels])" {abs($decibels - 65.0) < 0.01}

puts "sfdr: residue sign and scale"
set values [sine {2 -60.0}]
set flipped {}
set doubled {}
foreach value $values {
    set code [expr {8 * round($value / 8)}]
    lappend flipped [expr {2 * $code - $value}]
    lappend doubled [expr {2 * $value - $code}]
}
lassign [sfdr::sfdr $flipped] wrong_sign
lassign [sfdr::sfdr $doubled] wrong_scale
check "a residue of the wrong sign would read [format %.1f $wrong_sign] dB, not 60" {abs($wrong_sign - 60.0) > 3.0}
check "a residue twice too large would read [format %.1f $wrong_scale] dB, not 60" {abs($wrong_scale - 60.0) > 3.0}

puts "sfdr: bad input"
check_fails "missing file" {sfdr::samples [file join $work absent.txt]}
write_frontend $path [lrange [sine {2 -60.0}] 0 126]
check_fails "127 samples" {sfdr::samples $path}
write_frontend $path [sine {2 -60.0}] 48
check_fails "residue of 24 LSB" {sfdr::samples $path}
write_frontend $path [sine {2 -60.0}] 8 {middle 40}
check_fails "DAC input between the logic levels" {sfdr::samples $path}
set channel [open [file join $work garbled.txt] w]
puts $channel "time toprst x y d9 d8 d7 d6 d5 d4 d3 d2 d1 d0"
puts $channel "0 0 1.2 1.2 0 0 0 0 0 0 0 0 0 0"
puts $channel "1e-9 0 1.2 0 0 0 0 0 0 0 0 0 0"
puts $channel "2e-9 0 1.2 1.2 0 0 0 0 0 0 0 0 0 0"
close $channel
check_fails "short line" {sfdr::samples [file join $work garbled.txt]}
set channel [open [file join $work garbled.txt] w]
puts $channel "time hold x y"
puts $channel "0 0 1.2 1.2"
puts $channel "1e-9 1.8 1.2 1.2"
close $channel
check_fails "no TOPRST or DAC columns" {sfdr::samples [file join $work garbled.txt]}

puts "stimulus: codes"
check "input at zero time is mid-scale" {abs([stimulus::input 0] - 4.0) < 1e-12}
check "conversion 1 samples 1.396 V at R4 and gets code 175" {[stimulus::code 1] == 175}
check "conversion 0 samples 6.737 V at R4 and gets code 842" {[stimulus::code 0] == 842}
set channel [open [file join $root benches frontend_codes.inc] r]
set committed [read $channel]
close $channel
check "benches/frontend_codes.inc matches its generator" {[string trimright $committed] eq [stimulus::text]}

puts "scripts: $passed passed, $failed failed"
exit [expr {$failed > 0}]
