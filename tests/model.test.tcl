# Tests of the model's measurements

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model agreement.tcl]
source [file join $root model records.tcl]

set work [file join $root build tests model]
file mkdir $work
source [file join $root tests check.tcl]

# Build a record of a carrier and one smaller tone
proc tones {count carrier amplitude tone level} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {512.0 + $amplitude * sin(2.0 * $pi * $carrier * $n / $count)
            + $level * cos(2.0 * $pi * $tone * $n / $count)}]
    }
    return $values
}

# Check the SNDR of known records
set value [spectrum::sndr [tones 1024 5 100.0 9 1.0] 5]
check "carrier 40 dB over one tone" {abs($value - 40.0) < 0.01}
set value [spectrum::sndr [tones 1024 5 100.0 9 2.0] 5]
check "twice the tone gives 33.98 dB" {abs($value - 33.98) < 0.01}
set value [spectrum::sndr [tones 256 9 100.0 5 1.0] 9]
check "tone below the carrier counts too" {abs($value - 40.0) < 0.01}
set pi [expr {acos(-1.0)}]
set codes {}
for {set n 0} {$n < 1024} {incr n} {
    lappend codes [expr {int(floor(512.0 + 475.0 * sin(2.0 * $pi * 503 * $n / 1024.0)))}]
}
set value [spectrum::sndr $codes 503]
check "quantised 10-bit sine near 61 dB" {$value > 60.5 && $value < 61.5}
lassign [spectrum::levels $codes 503 1024] carrier spur_bin spur
check "carrier of 475 LSB at -0.65 dBFS" {abs($carrier + 0.65) < 0.02}
check "largest spur far under the carrier" {$spur_bin != 503 && $spur < -70.0}
set levels [spectrum::dbfs [tones 1024 5 512.0 9 0.0] 1024]
check "full-scale sine at 0 dBFS, half scale at -6.02" {abs([lindex $levels 5]) < 0.01 && \
    abs([lindex [spectrum::dbfs [tones 1024 5 256.0 9 0.0] 1024] 5] + 6.02) < 0.01}
check_fails "record of 1000 samples" {spectrum::sndr [lrange $codes 0 999] 503}
check_fails "carrier beyond Nyquist" {spectrum::sndr $codes 600}
check_fails "garbled sample" {spectrum::sndr [lreplace $codes 3 3 x] 503}
set value [spectrum::sndr [tones 64 3 10.0 5 0.0] 3]
check "pure sine far above any converter" {$value > 200.0}
check_fails "record with no carrier" {spectrum::sndr [lrepeat 64 3.0] 3}

# Read records of codes
set path [write_work codes.txt "12\n1023\n0\n"]
check "codes read in order" {[spectrum::read $path] eq {12 1023 0}}
write_work codes.txt "12\n10.5\n0\n"
check_fails "code that is not an integer" {spectrum::read $path}
check_fails "missing record" {spectrum::read [file join $work missing.txt]}

# Read the corner's reference from its header
set header [write_work header.spice ".temp -40\n.param vdd=1.62\n.param vref=1.2\n"]
check "reference read from the header" {[model::header_vref $header] == 1.2}
check_fails "header without a reference" {model::header_vref [write_work novref.spice ".param vdd=1.62\n"]}
check_fails "reference that is not a number" {model::header_vref [write_work badvref.spice ".param vref={1.2*k}\n"]}
check_fails "missing header" {model::header_vref [file join $work nothing.spice]}

# Read printed values
set log "c_total = 1.1e-11\nnote c_bp 3\nc_bp = 2.0E-12\n"
set values [model::values $log {c_total c_bp}]
check "printed values read" {[dict get $values c_total] == 1.1e-11 && [dict get $values c_bp] == 2e-12}
check_fails "value missing" {model::values $log {c_x_b9}}
check_fails "value garbled" {model::values "c_bp = nan_value\n" {c_bp}}

# Derive the capacitances on X
set ac [dict create c_total 12.0 c_bp 2.5 c_x_bp 1.5 c_x_bt 0.01]
set weight 5.12
foreach port {b9 b8 b7 b6 b5 b4 b3 b2 b1 b0} {
    dict set ac c_x_$port $weight
    set weight [expr {$weight / 2.0}]
}
set capacitances [model::capacitances $ac]
set sum [expr {1.5 + 0.01 + 5.12 * (2.0 - 1.0 / 512.0)}]
check "parasitic is the rest of the total" {abs([dict get $capacitances c_parasitic] - (12.0 - $sum)) < 1e-9}
check "MSB group kept" {[dict get $capacitances c_b9] == 5.12 && [dict get $capacitances c_b0] == 0.01}
check_fails "ports larger than the total" {model::capacitances [dict replace $ac c_total 5.0]}
check_fails "port with no capacitance" {model::capacitances [dict replace $ac c_x_b3 0.0]}

# Order the on-resistance table whatever the window order
set switch [dict create bp_slew 1e8 ron_level_1 7.8 ron_ohm_1 114 ron_level_2 0.2 ron_ohm_2 100 \
    ron_level_3 2.1 ron_ohm_3 103 ron_level_4 4.0 ron_ohm_4 106 ron_level_5 5.9 ron_ohm_5 110]
set table [model::resistance $switch]
check "lowest level first" {[dict get $table ron_level_0] == 0.2 && [dict get $table ron_ohm_0] == 100}
check "highest level last" {[dict get $table ron_level_4] == 7.8 && [dict get $table ron_ohm_4] == 114}
check_fails "negative on-resistance" {model::resistance [dict replace $switch ron_ohm_3 -5]}

# Take the reference step and the MSB weight check
set unit 1.0
set capacitances [dict create c_sample 150.0 c_term 1.0 c_parasitic 46.0]
set weight 512.0
foreach port {b9 b8 b7 b6 b5 b4 b3 b2 b1 b0} {
    dict set capacitances c_$port $weight
    set weight [expr {$weight / 2.0}]
}
set lift [expr {1.2 * 512.0 / 1220.0}]
set levels {}
foreach group {b9 b8 b7 b6 b5 b4 b3 b2 b1 b0} {
    dict set levels dac_level_$group 1.2
}
dict set levels dac_level_b8 1.8
set reference [model::reference [dict merge $levels [dict create vref_step 0.008 vref_area 2.4e-11 x_step $lift \
    sampling_offset 2e-4]] $capacitances 1.2]
check "settling time constant is area over step" {abs([dict get $reference vref_tau] - 3e-9) < 1e-15}
check "sampling offset kept with its sign" {[dict get $reference sampling_offset] == 2e-4}
check "each group keeps its own high level" {[dict get $reference dac_level_b8] == 1.8 && [dict get $reference dac_level_b7] == 1.2}
check_fails "driver with no high level" {
    model::reference [dict merge $levels [dict create dac_level_b3 0.0 vref_step 0.008 vref_area 2.4e-11 x_step $lift sampling_offset 0]] $capacitances 1.2
}
check_fails "MSB lift 5 % off the capacitances" {
    model::reference [dict merge $levels [dict create vref_step 0.008 vref_area 2.4e-11 x_step [expr {$lift * 1.05}] sampling_offset 0]] $capacitances 1.2
}
check_fails "no reference step" {
    model::reference [dict merge $levels [dict create vref_step 0.0 vref_area 2.4e-11 x_step $lift sampling_offset 0]] $capacitances 1.2
}

# Refer the comparator's offset and noise to X
set log "preamp gain 10, preamp 0.2 mV rms at X, latch 1 mV rms at its input\npreamp output offset -0.02 V\ncomparator_mv = 0.22\n"
set comparator [model::comparator $log]
check "offset over the gain, sign kept" {abs([dict get $comparator comparator_offset] + 0.002) < 1e-12}
check "noise in V" {abs([dict get $comparator comparator_noise] - 0.22e-3) < 1e-12}
check_fails "no offset printed" {model::comparator "preamp gain 10, x\ncomparator_mv = 0.2\n"}
check_fails "no noise printed" {model::comparator "preamp gain 10, x\npreamp output offset 0 V\n"}

# Compare the model with the transistors
set transistors {{7.8 975} {0.2 25} {5.9 738} {2.1 263} {4.0 500}}
check "equal codes agree" {[agreement::compare {975 25 738 263 500} $transistors] == 0}
check "largest difference, model high" {[agreement::compare {975 27 738 262 500} $transistors] == 2}
check "largest difference, model low" {[agreement::compare {975 23 739 263 500} $transistors] == 2}
check_fails "transistors at another level" {agreement::compare {975 25 738 263 500} {{7.8 975} {0.3 25} {5.9 738} {2.1 263} {4.0 500}}}
check_fails "a code missing" {agreement::compare {975 25 738 263} $transistors}

# Take linearity from the histogram of a quantiser whose code 500 is 1.5 LSB wide
proc quantise {value} {
    if {$value < 1.0} {
        return 0
    }
    if {$value < 500.0} {
        return [expr {int(floor($value))}]
    }
    if {$value < 501.5} {
        return 500
    }
    return [expr {min(1023, int(floor($value - 0.5)))}]
}
set codes {}
for {set n 0} {$n < 32768} {incr n} {
    lappend codes [quantise [expr {512.0 + 515.0 * sin(2.0 * $pi * 8191 * $n / 32768.0)}]]
}
lassign [records::linearity $codes] low high dnl inl missing
check "end codes 0 and 1023" {$low == 0 && $high == 1023}
check "wide code reads DNL +0.5" {abs([lindex $dnl 499] - 0.5) < 0.06}
check "its neighbours read near 0" {abs([lindex $dnl 498]) < 0.06 && abs([lindex $dnl 500]) < 0.06}
check "INL steps up by half an LSB across it" {abs([lindex $inl 500] - [lindex $inl 499] - 0.5) < 0.06}
check "INL of the endpoint fit is zero at the ends" {abs([lindex $inl 0]) < 1e-9 && abs([lindex $inl end]) < 0.06}
check "no missing code" {$missing == 0}
check "worst of a list, either sign" {[records::worst {0.2 -0.7 0.5}] == 0.7 && [records::worst {-0.2 0.7 -0.5}] == 0.7}
set narrow [lmap code $codes {expr {$code == 300 ? 301 : $code}}]
lassign [records::linearity $narrow] low high dnl inl missing
check "missing code counted" {$missing == 1 && abs([lindex $dnl 299] + 1.0) < 1e-9}
set shifted [lmap code $codes {expr {max(1, $code)}}]
lassign [records::linearity $shifted] low high dnl inl missing
check "code 0 never reached, the fit starts at 1" {$low == 1 && abs([lindex $dnl 497]) < 0.06 && abs([lindex $dnl 498] - 0.5) < 0.06}
set unclipped {}
for {set n 0} {$n < 32768} {incr n} {
    lappend unclipped [quantise [expr {512.0 + 400.0 * sin(2.0 * $pi * 8191 * $n / 32768.0)}]]
}
check_fails "sine that never clips" {records::linearity $unclipped}
check_fails "code out of range" {records::linearity [lreplace $codes 5 5 1024]}

puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
