# Tests of the measurement scripts

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts codes.tcl]
source [file join $root scripts sfdr.tcl]
source [file join $root scripts ratio.tcl]
source [file join $root scripts settling.tcl]
source [file join $root scripts msb_settling.tcl]
source [file join $root scripts frontend_codes.tcl]

set work [file join $root build tests scripts]
file mkdir $work
source [file join $root tests check.tcl]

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

# Write a whole run: four calibrations and the normal conversions, with raw codes on the DAC lines
# Each conversion lasts 1 us from R0. TOPRST falls at R4 and rises at R15, the DAC lines hold the
# raw code's upper bits from R5 to R15, and DONE and DOUT follow R15 of each normal conversion.
proc write_run {path levels raws codes args} {
    array set option {high 1.8 gate 3.3 powerup 1 drop {} calibrations 4}
    array set option $args
    set high $option(high)
    set start 1e-6
    set count [llength $raws]
    set times [list 0.0 20e-9]
    for {set index 0} {$index < $count} {incr index} {
        set r0 [expr {$start + $index * 1e-6}]
        foreach offset {0 250e-9 312.5e-9 900e-9 937.5e-9} {
            lappend times [expr {$r0 + $offset - 1e-12}] [expr {$r0 + $offset + 1e-12}]
        }
    }
    lappend times [expr {$start + $count * 1e-6 + 100e-9}]
    set columns {time done calibrating dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vin_src
        toprst comp d9 d8 d7 d6 d5 d4 d3 d2 d1 resetg x y}
    set kept {}
    foreach column $columns {
        if {[lsearch -exact $option(drop) $column] < 0} {
            lappend kept $column
        }
    }
    set channel [open $path w]
    puts $channel $kept
    foreach time $times {
        set conversion [expr {int(floor(($time - $start) / 1e-6))}]
        set phase [expr {$time - $start - $conversion * 1e-6}]
        set raw [lindex $raws $conversion]
        set value(time) $time
        set value(toprst) [expr {$time < $start ? ($option(powerup) && $time < 10e-9 ? 0 : $high) :
            (($phase < 250e-9 || $phase >= 937.5e-9) ? $high : 0)}]
        set value(calibrating) [expr {$time < $start + ($option(calibrations) - 1) * 1e-6 + 937.5e-9 ? $high : 0}]
        set trial [expr {$conversion >= 0 && $conversion < $count && $phase >= 312.5e-9 && $phase < 937.5e-9}]
        foreach bit {9 8 7 6 5 4 3 2 1} {
            set value(d$bit) [expr {$trial && (($raw >> $bit) & 1) ? $high : 0}]
        }
        set value(comp) [expr {$trial && $phase >= 900e-9 && !($raw & 1) ? $high : 0}]
        set normal [expr {$conversion - $option(calibrations)}]
        set value(done) [expr {$normal >= 0 && $conversion < $count && $phase >= 937.5e-9 ? $high : 0}]
        set shown [expr {$phase >= 937.5e-9 ? $normal : $normal - 1}]
        set code [expr {$shown >= 0 && $shown < [llength $codes] ? [lindex $codes $shown] : 0}]
        foreach bit {9 8 7 6 5 4 3 2 1 0} {
            set value(dout$bit) [expr {($code >> $bit) & 1 ? $high : 0}]
        }
        set level [expr {$normal >= 0 && $normal < [llength $levels] ? [lindex $levels $normal] : 0.0}]
        set value(vin_src) $level
        set value(resetg) $option(gate)
        set value(x) 1.2
        set value(y) 1.2
        set row {}
        foreach column $kept {
            lappend row $value($column)
        }
        puts $channel $row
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

# Write the two AC currents into X for DAC and sampling capacitances in farads
proc write_ratio {path dac sampling {frequency 1e6} {rows 1}} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set channel [open $path w]
    puts $channel "frequency dac_re dac_im bp_re bp_im"
    for {set row 0} {$row < $rows} {incr row} {
        # A 50 Ohm source gives each current a small real part
        set values {}
        foreach capacitance [list $dac $sampling] {
            set loss [expr {$omega * 50.0 * $capacitance}]
            set magnitude [expr {$omega * $capacitance / sqrt(1.0 + $loss * $loss)}]
            lappend values [expr {$magnitude * sin(atan($loss))}] [expr {$magnitude * cos(atan($loss))}]
        }
        puts $channel "$frequency $values"
    }
    close $channel
}

# Write a hold waveform, HOLD crossing half the supply at 10.5 ns and BP decaying from 8.19 V with a time constant
# Each pulse adds a 0.2 ns excursion to BP, as time and level.
proc write_settling {path tau {pulses {}} {falling 0} {start 8.19} {end 80e-9}} {
    set channel [open $path w]
    puts $channel "time hold bp x vdd"
    for {set step 0} {$step * 10e-12 <= $end + 1e-15} {incr step} {
        set time [expr {$step * 10e-12}]
        set hold [expr {$time < 10e-9 ? 0.0 : ($time > 11e-9 ? 1.8 : 1.8 * ($time - 10e-9) / 1e-9)}]
        if {$falling} {
            set hold [expr {1.8 - $hold}]
        }
        set bp [expr {$time < 10.5e-9 ? $start : $start * exp(-($time - 10.5e-9) / $tau)}]
        foreach {at level} $pulses {
            if {abs($time - $at) < 0.1e-9} {
                set bp [expr {$bp + $level}]
            }
        }
        puts $channel "$time $hold $bp 0.2 1.8"
    }
    close $channel
}

# Write an MSB trial waveform, D9 crossing half the supply at 10.5 ns and X rising from VREF with a time constant
# Each pulse adds a 0.2 ns excursion to X, as time and level.
proc write_msb {path tau {step 0.5} {pulses {}} {rising 1} {start 1.2} {end 80e-9}} {
    set channel [open $path w]
    puts $channel "time d9 x y vref vdd toprst b9 resetg"
    for {set index 0} {$index * 10e-12 <= $end + 1e-15} {incr index} {
        set time [expr {$index * 10e-12}]
        set d9 [expr {$time < 10e-9 ? 0.0 : ($time > 11e-9 ? 1.8 : 1.8 * ($time - 10e-9) / 1e-9)}]
        if {!$rising} {
            set d9 0.0
        }
        set x [expr {$time < 10.5e-9 ? $start : $start + $step * (1.0 - exp(-($time - 10.5e-9) / $tau))}]
        foreach {at level} $pulses {
            if {abs($time - $at) < 0.1e-9} {
                set x [expr {$x + $level}]
            }
        }
        puts $channel "$time $d9 $x 1.2 1.2 1.8 0.0 0.0 0.0"
    }
    close $channel
}

puts "ratio: known answers"
set unit 10e-15
set path [file join $work ratio.txt]
write_ratio $path [expr {1024 * $unit}] [expr {150 * $unit}]
lassign [ratio::capacitances $path] dac sampling
check "DAC reads 10.24 pF ([format %.6g $dac])" {abs($dac / 10.24e-12 - 1.0) < 1e-4}
check "sampling reads 1.5 pF ([format %.6g $sampling])" {abs($sampling / 1.5e-12 - 1.0) < 1e-4}
check "exact ratio gives 0 %" {abs([ratio::error_pct $dac $sampling]) < 1e-3}
write_ratio $path [expr {1024 * 1.001 * $unit}] [expr {150 * $unit}]
set error [ratio::error_pct {*}[ratio::capacitances $path]]
check "DAC 0.1 % high gives +0.1 % ([format %.5f $error])" {abs($error - 0.1) < 1e-3}
write_ratio $path [expr {1024 * $unit}] [expr {150 * 1.001 * $unit}]
set error [ratio::error_pct {*}[ratio::capacitances $path]]
check "sampling 0.1 % high gives -0.0999 % ([format %.5f $error])" {abs($error + 0.0999) < 1e-3}
write_ratio $path [expr {1024 * $unit}] [expr {150 * $unit}] 2e6
check "frequency taken from the file" {abs([lindex [ratio::capacitances $path] 0] / 10.24e-12 - 1.0) < 1e-4}

puts "ratio: bad input"
check_fails "missing file" {ratio::capacitances [file join $work absent.txt]}
write_ratio $path [expr {1024 * $unit}] [expr {150 * $unit}] 1e6 2
check_fails "two frequencies" {ratio::capacitances $path}
write_ratio $path [expr {1024 * $unit}] 0.0
check_fails "no sampling current" {ratio::capacitances $path}
write_ratio $path [expr {1024 * $unit}] [expr {150 * $unit}] 0.0
check_fails "zero frequency" {ratio::capacitances $path}
set channel [open [file join $work garbled.txt] w]
puts $channel "frequency dac_re dac_im bp_re"
puts $channel "1e6 0 6.4e-5 0"
close $channel
check_fails "sampling column missing" {ratio::capacitances [file join $work garbled.txt]}
set channel [open [file join $work garbled.txt] w]
puts $channel "frequency dac_re dac_im bp_re bp_im"
puts $channel "1e6 0 6.4e-5 0 nan(ind)"
close $channel
check_fails "garbled value" {ratio::capacitances [file join $work garbled.txt]}

puts "settling: known answers"
set path [file join $work settling.txt]
write_settling $path 1e-9
lassign [settling::measure $path] time level
check "1 ns time constant settles in ln(4095) ns ([format %.4f [expr {$time * 1e9}]])" {abs($time - 8.3178e-9) < 0.01e-9}
check "BP at the window end is near 0 ([format %.3g $level])" {abs($level) < 1e-6}
write_settling $path 2e-9
lassign [settling::measure $path] time level
check "2 ns time constant settles in twice that ([format %.4f [expr {$time * 1e9}]])" {abs($time - 16.6355e-9) < 0.01e-9}

puts "settling: last excursion, both orders"
write_settling $path 1e-9 {30e-9 3e-3 40e-9 -4e-3}
lassign [settling::measure $path] time level
check "negative excursion last ([format %.3f [expr {$time * 1e9}]] ns)" {$time > 29.4e-9 && $time < 29.7e-9}
write_settling $path 1e-9 {30e-9 -4e-3 40e-9 3e-3}
lassign [settling::measure $path] time level
check "positive excursion last ([format %.3f [expr {$time * 1e9}]] ns)" {$time > 29.4e-9 && $time < 29.7e-9}

puts "settling: bad input"
check_fails "missing file" {settling::measure [file join $work absent.txt]}
write_settling $path 1e-9 {} 1
check_fails "HOLD falling" {settling::measure $path}
write_settling $path 1e-9 {} 0 1.0
check_fails "BP not at full scale" {settling::measure $path}
write_settling $path 20e-9
check_fails "BP still high at the end" {settling::measure $path}
write_settling $path 1e-9 {} 0 8.19 30e-9
check_fails "waveform shorter than the window" {settling::measure $path}
set channel [open [file join $work garbled.txt] w]
puts $channel "time hold bp x vdd"
puts $channel "0 0 8.19 1.2 1.8"
puts $channel "1e-9 0 8.19 1.2"
puts $channel "2e-9 1.8 0 1.2 1.8"
close $channel
check_fails "short line" {settling::measure [file join $work garbled.txt]}

puts "msb_settling: known answers"
set path [file join $work msb_settling.txt]
write_msb $path 1e-9
lassign [msb_settling::measure $path] time step problem
check "1 ns time constant settles in ln(1000) ns ([format %.4f [expr {$time * 1e9}]])" {$problem eq "" && abs($time - 6.9078e-9) < 0.01e-9}
check "X steps by 500 mV ([format %.2f [expr {$step * 1e3}]])" {abs($step - 0.5) < 1e-6}
write_msb $path 2e-9
lassign [msb_settling::measure $path] time step problem
check "2 ns time constant settles in twice that ([format %.4f [expr {$time * 1e9}]])" {$problem eq "" && abs($time - 13.8155e-9) < 0.01e-9}

puts "msb_settling: last excursion, both signs"
write_msb $path 1e-9 0.5 {40e-9 1e-3}
lassign [msb_settling::measure $path] time step problem
check "positive excursion last ([format %.3f [expr {$time * 1e9}]] ns)" {$time > 29.4e-9 && $time < 29.7e-9}
write_msb $path 1e-9 0.5 {40e-9 -1e-3}
lassign [msb_settling::measure $path] time step problem
check "negative excursion last ([format %.3f [expr {$time * 1e9}]] ns)" {$time > 29.4e-9 && $time < 29.7e-9}

puts "msb_settling: trials that give a failing figure"
write_msb $path 1e-9 0.5 {} 0
check "no D9 edge" {[lindex [msb_settling::measure $path] 2] ne ""}
write_msb $path 1e-9 0.5 {} 1 1.0
check "X off VREF before the edge" {[lindex [msb_settling::measure $path] 2] ne ""}
write_msb $path 1e-9 0.1
check "step far too small" {[lindex [msb_settling::measure $path] 2] ne ""}
write_msb $path 30e-9
check "X still moving at the end of the window" {[lindex [msb_settling::measure $path] 2] ne ""}

puts "msb_settling: bad input"
check_fails "missing file" {msb_settling::measure [file join $work absent.txt]}
write_msb $path 1e-9 0.5 {} 1 1.2 50e-9
check_fails "waveform shorter than the window" {msb_settling::measure $path}
set channel [open [file join $work garbled.txt] w]
puts $channel "time d9 x y vref vdd toprst b9 resetg"
puts $channel "0 0 1.2 1.2 1.2 1.8 0 0 0"
puts $channel "1e-9 0 1.2 1.2 1.2 1.8 0 0"
close $channel
check_fails "short line" {msb_settling::measure [file join $work garbled.txt]}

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

puts "codes: calibration, known answers"
set path [file join $work run.txt]
set calibration {65 66 63 64}
write_run $path $levels [concat $calibration {976 26 739 263 501}] {975 25 738 262 500}
lassign [codes::calibration [codes::raw $path]] shifts offset
check "code shifts +1 +2 -1 0 read at R15 ($shifts)" {$shifts eq {1 2 -1 0}}
check "sum 258 gives an offset of +1 ($offset)" {$offset == 1}
check "first sampling instant reads the reset gate" {abs([codes::first_sample_gate $path] - 3.3) < 1e-6}
check "report accepts a consistent run" {![catch {codes::report $path}]}
write_run $path $levels {60 61 62 60 972 22 735 259 497} {975 25 738 262 500}
lassign [codes::calibration [codes::raw $path]] shifts offset
check "sum 243 gives an offset of -3 ($offset)" {$offset == -3}
write_run $path $levels {64 64 63 63 975 25 738 262 500} {975 25 738 262 500}
lassign [codes::calibration [codes::raw $path]] shifts offset
check "sum 254 rounds -0.5 up to 0 ($offset)" {$offset == 0}
write_run $path $levels {64 65 64 65 975 25 738 262 500} {974 24 737 261 499}
lassign [codes::calibration [codes::raw $path]] shifts offset
check "sum 258 rounds +0.5 up to +1 ($offset)" {$offset == 1}
check "saturation at 0" {[codes::corrected 5 10] == 0}
check "saturation at 1023" {[codes::corrected 1020 -6] == 1023}

puts "codes: refused calibration results"
lassign [codes::calibration {{1 64} {1 94} {1 63} {1 65} {1 64} {0 300}}] shifts offset refused
check "raw 94 refused, the next four kept ($shifts, $refused)" {$shifts eq {0 -1 1 0} && $refused eq {30}}
check "the refused result leaves the offset at 0 ($offset)" {$offset == 0}
lassign [codes::calibration {{1 79} {1 49} {1 79} {1 49} {0 300}}] shifts offset refused
check "raw 79 and 49 are kept ($shifts)" {$shifts eq {15 -15 15 -15} && $refused eq {}}
lassign [codes::calibration {{1 80} {1 48} {1 64} {1 64} {1 64} {1 64} {0 300}}] shifts offset refused
check "raw 80 and 48 are refused ($refused)" {$refused eq {16 -16} && $shifts eq {0 0 0 0}}
set raws {}
for {set n 0} {$n < 8} {incr n} {
    lappend raws {1 84}
}
lassign [codes::calibration [concat $raws {{0 300}}]] shifts offset refused
check "a shift of +20 is refused four times, then kept, offset +20 ($offset)" \
    {[llength $refused] == 4 && $shifts eq {20 20 20 20} && $offset == 20}
check_fails "a fifth calibration after four kept results" {codes::calibration {{1 64} {1 64} {1 64} {1 64} {1 64} {0 300}}}
check_fails "a normal conversion before four kept results" {codes::calibration {{1 64} {1 94} {1 64} {1 64} {0 300}}}
write_run $path $levels {64 94 63 65 64 975 25 738 262 500} {975 25 738 262 500} calibrations 5
check "report accepts a run with one refused result" {![catch {codes::report $path}]}

puts "codes: calibration, worst shift in both orders"
proc worst_shift {path} {
    set channel [open |[list tclsh [file join $::root scripts codes.tcl] $path] r]
    set text [read $channel]
    catch {close $channel}
    if {![regexp -line {^cal_shift_lsb = (\S+)$} $text -> value]} {
        return none
    }
    return $value
}
write_run $path $levels {69 62 64 65 976 26 739 263 501} {975 25 738 262 500}
set shift [worst_shift $path]
check "worst is the earlier +5 LSB ($shift)" {$shift eq "5"}
write_run $path $levels {65 64 62 57 976 26 739 263 501} {978 28 741 265 503}
set shift [worst_shift $path]
check "worst is the later -7 LSB ($shift)" {$shift eq "7"}

write_run $path $levels {64 94 63 65 64 975 25 738 262 500} {975 25 738 262 500} calibrations 5
set shift [worst_shift $path]
check "worst is the refused +30 LSB ($shift)" {$shift eq "30"}

puts "codes: search peak and trial settling, known answers"
# Write a search waveform
# Each conversion lasts 1 us from R0 at 1 us. TOPRST falls at R4 and rises at R15. In trial j
# (bit 9 - j) of conversion n X - Y settles from an excursion that ends at the given time after
# the trial's start, and X peaks at the given level between the last decision and R15.
proc write_search {path settles peaks {excursion 1e-3}} {
    set channel [open $path w]
    puts $channel "time toprst calibrating x y"
    set rows {}
    set count [llength $settles]
    for {set n 0} {$n < $count} {incr n} {
        set r0 [expr {1e-6 + $n * 1e-6}]
        set fall [expr {$r0 + 250e-9}]
        set rise [expr {$r0 + 937.5e-9}]
        lappend rows [list [expr {$r0 + 1e-9}] 1.8 1.8 1.2 1.2]
        lappend rows [list [expr {$fall - 1e-12}] 1.8 1.8 1.2 1.2]
        lappend rows [list [expr {$fall + 1e-12}] 0 1.8 1.2 1.2]
        lappend rows [list [expr {$fall + 668e-9}] 0 1.8 1.2 1.2]
        lappend rows [list [expr {$fall + 670e-9}] 0 1.8 [lindex $peaks $n] 1.2]
        lappend rows [list [expr {$fall + 672e-9}] 0 1.8 1.2 1.2]
        for {set trial 0} {$trial < 10} {incr trial} {
            set start [expr {$fall + (1 + $trial) * 62.5e-9}]
            set settle [lindex $settles $n $trial]
            lappend rows [list [expr {$start + 1e-9}] 0 1.8 [expr {1.2 + $excursion}] 1.2]
            lappend rows [list [expr {$start + $settle - 1e-12}] 0 1.8 [expr {1.2 + $excursion}] 1.2]
            lappend rows [list [expr {$start + $settle}] 0 1.8 1.2 1.2]
            lappend rows [list [expr {$start + 40e-9}] 0 1.8 1.2 1.2]
        }
        lappend rows [list [expr {$rise - 1e-12}] 0 1.8 1.2 1.2]
        lappend rows [list [expr {$rise + 1e-12}] 1.8 1.8 1.2 1.2]
    }
    lappend rows [list [expr {1e-6 + $count * 1e-6}] 1.8 1.8 1.2 1.2]
    puts $channel "0 1.8 1.8 1.2 1.2"
    foreach row [lsort -real -index 0 $rows] {
        puts $channel $row
    }
    close $channel
}
set fast [lrepeat 10 5e-9]
set slow [lreplace $fast 3 3 20e-9]
set path [file join $work search.txt]
write_search $path [list $fast $slow] {1.5 1.9}
lassign [codes::search $path] peak when margin conversion bit
check "X peaks at 1.9 V in the second search ($peak)" {abs($peak - 1.9) < 1e-9}
check "bit 6 of conversion 2 settles 10.25 ns before it is read ($margin, $conversion, $bit)" \
    {abs($margin - 10.25e-9) < 0.01e-9 && $conversion == 2 && $bit == 6}
write_search $path [list $slow $fast] {1.9 1.5}
lassign [codes::search $path] peak when margin conversion bit
check "the same from the first conversion ($peak, $margin, $conversion)" \
    {abs($peak - 1.9) < 1e-9 && abs($margin - 10.25e-9) < 0.01e-9 && $conversion == 1}
write_search $path [list $slow] {1.5} 0.4e-3
lassign [codes::search $path] peak when margin
check "an excursion of 0.4 mV is within half an LSB ($margin)" {abs($margin - 30.25e-9) < 0.01e-9}
write_search $path [list $slow] {1.5} 0.6e-3
lassign [codes::search $path] peak when margin
check "an excursion of 0.6 mV is not ($margin)" {abs($margin - 10.25e-9) < 0.01e-9}
write_search $path [list [lreplace $fast 9 9 30e-9]] {1.5}
lassign [codes::search $path] peak when margin conversion bit
check "bit 0 settling 30 ns after its rising edge has 0.25 ns ($margin, $bit)" {abs($margin - 0.25e-9) < 0.01e-9 && $bit == 0}

puts "codes: search, bad input"
set channel [open $path w]
puts $channel "time toprst calibrating x"
puts $channel "0 1.8 1.8 1.2"
puts $channel "1e-6 0 1.8 1.2"
close $channel
check_fails "no Y column" {codes::search $path}
write_search $path {} {}
check_fails "no search" {codes::search $path}

puts "codes: calibration, bad input"
write_run $path $levels [concat $calibration {976 26 739 263 501}] {977 27 740 264 502}
check_fails "offset applied with the wrong sign" {codes::report $path}
write_run $path $levels [concat $calibration {976 26 739 263 501}] {976 26 739 263 501}
check_fails "no offset applied" {codes::report $path}
write_run $path $levels {65 66 63 976 26 739 263 501} {975 25 738 262 500} calibrations 3
check_fails "three calibration conversions" {codes::calibration [codes::raw $path]}
write_run $path $levels [concat $calibration {976 26 739 263 501}] {975 25 738 262 500} drop toprst
check_fails "no TOPRST column" {codes::raw $path}
write_run $path $levels [concat $calibration {976 26 739 263 501}] {975 25 738 262 500} drop comp
check_fails "no comparator column" {codes::report $path}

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

puts "frontend codes: known answers"
check "input at zero time is mid-scale" {abs([frontend::input 0] - 4.0) < 1e-12}
check "conversion 1 samples 1.396 V at R4 and gets code 175" {[frontend::code 1] == 175}
check "conversion 0 samples 6.737 V at R4 and gets code 842" {[frontend::code 0] == 842}
set channel [open [file join $root benches frontend_codes.inc] r]
set committed [read $channel]
close $channel
check "benches/frontend_codes.inc matches its generator" {[string trimright $committed] eq [frontend::text]}

puts "scripts: $passed passed, $failed failed"
exit [expr {$failed > 0}]
