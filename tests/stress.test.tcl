# Tests of the stress measurement

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stress.tcl]

set work [file join $root build tests stress]
file delete -force $work
file mkdir $work
source [file join $root tests check.tcl]

# Write a listing in the form of 'listing expand', one card a line
proc listing {cards} {
    set text "\t* test netlist\n\n"
    set number 100
    foreach card $cards {
        append text [format "%6d : %s\n" $number $card]
        incr number
    }
    append text [format "%6d : .end\n" $number]
    write_work stress_netlist.txt $text
}

# Write a measurement table from keys and values
proc table {rows} {
    set text "key volts seconds\n"
    foreach row $rows {
        append text "$row\n"
    }
    write_work stress_values.txt $text
}

# Evaluate an ngspice expression of a key with node voltages given in a dict
proc evaluate {key voltages} {
    set text [stress::expression $key]
    dict for {node volts} $voltages {
        set text [string map [list "v($node)" "($volts)"] $text]
    }
    return [expr $text]
}

# Return the printed value of a figure
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return nan
    }
    return $value
}

# Run the report on the work folder and return what it prints
proc report {} {
    global work
    return [stress::report $work]
}

# One switch device, one inverter pair and a capacitor
set cards {
    {m.xsw.xms.msky130_fd_pr__nfet_g5v0d10v5 vin xsw.gate bp bp xsw.xms:nhv_model l= 5.0e-01 w= 4.0e+01}
    {m.xdrv.xpd9.msky130_fd_pr__pfet_01v8 xdrv.dn9 d9 vdd vdd xdrv.xpd9:pshort_model l= 1.5e-01}
    {m.xdrv.xnd9.msky130_fd_pr__nfet_01v8 xdrv.dn9 d9 0 0 xdrv.xnd9:nshort_model l= 1.5e-01}
    {c.xarr.xcs.c1 x bp 1.38e-12}
    {.model xsw.xms:nhv_model.1 nmos level=54}
}
set values {
    {n:xsw.gate,bp,vin 4.2 6.0e-6}
    {bp,xsw.gate 3.1 6.0e-6}
    {bp,vin 8.5 6.1e-6}
    {vin,xsw.gate 9.9 6.2e-6}
    {d9,xdrv.dn9 1.5 2.0e-6}
    {vdd,xdrv.dn9 2.1 3.0e-6}
    {d9,vdd 1.9 1.0e-6}
    {0,d9 1.98 1.0e-6}
    {0,xdrv.dn9 1.97 2.5e-6}
}

puts "stress: devices from the listing"
listing $cards
lassign [stress::devices [file join $work stress_netlist.txt]] devices others
check "three transistors read" {[llength $devices] == 3}
check "capacitor counted apart" {$others == 1}
check "switch device is g5v0d10v5 with its instance name" \
    {[lrange [lindex $devices 0] 0 2] eq {xsw.xms high nfet_g5v0d10v5}}
check "terminals in drain, gate, source, body order" {[lrange [lindex $devices 0] 3 6] eq {vin xsw.gate bp bp}}
check "inverter devices are 1.8 V" {[lindex $devices 1 1] eq "low" && [lindex $devices 2 1] eq "low"}
set all [stress::items $devices]
check "four items for g5v0d10v5, six pairs for each 1.8 V device" {[llength $all] == 16}
lassign [stress::measured $all] keys nodes
check "shared nodes leave nine measurements" {[llength $keys] == 9}
check "ground is never saved" {[lsearch -exact $nodes 0] < 0 && [llength $nodes] == 6}
check "switch gate held against its channel" {[lsearch -exact $keys n:xsw.gate,bp,vin] >= 0}

puts "stress: gate against the channel"
set nmos {xsw.gate 2.0 bp 0.0 vin 8.0}
check "NMOS gate at 2 V over 0 and 8 V diffusions gives 2 V" {abs([evaluate n:xsw.gate,bp,vin $nmos] - 2.0) < 1e-12}
check "and gives 2 V with the diffusions swapped" {abs([evaluate n:xsw.gate,bp,vin {xsw.gate 2.0 bp 8.0 vin 0.0}] - 2.0) < 1e-12}
check "NMOS gate 1.98 V above a channel riding at 8.19 V" {abs([evaluate n:xsw.gate,bp,vin {xsw.gate 10.17 bp 8.19 vin 8.19}] - 1.98) < 1e-9}
check "PMOS gate at 0 V over 1 and 1.8 V diffusions gives 1.8 V" {abs([evaluate p:g,d,s {g 0.0 d 1.0 s 1.8}] - 1.8) < 1e-12}
check "node pair is the magnitude of the difference" {abs([evaluate a,b {a 1.0 b 3.5}] - 2.5) < 1e-12}
check "ground pair needs no vector for ground" {[stress::expression 0,a] eq "abs(0 - v(a))"}

puts "stress: known answers"
table $values
set output [report]
check "gate_v is the gate-to-channel 4.2 V, not the 9.9 V to the drain" {[figure $output gate_v] == 4.2}
check "gate_v names its device and pair" {[string match "*gate_v comes from xsw.xms (nfet_g5v0d10v5), gate to channel (lower of drain and source), at 6000.00 ns*" $output]}
check "gate to drain printed apart" {[string match "*gate to drain, held by the drain rating, 9.9000 V*" $output]}
check "drain_v is the drain-to-source 8.5 V" {[figure $output drain_v] == 8.5}
check "lv_device_v is 2.1 V, PMOS drain to source" {[figure $output lv_device_v] == 2.1}
check "lv_device_v names the PMOS drain to source" {[string match "*lv_device_v comes from xdrv.xpd9 (pfet_01v8), drain to source*" $output]}

puts "stress: worst of unequal values, both orders"
table [lreplace [lreplace $values 0 0 {n:xsw.gate,bp,vin 3.1 6.0e-6}] 1 1 {bp,xsw.gate 4.2 6.0e-6}]
set output [report]
check "gate_v then comes from the later gate-to-body 4.2 V" \
    {[figure $output gate_v] == 4.2 && [string match "*xsw.xms (nfet_g5v0d10v5), gate to body*" $output]}
table [lreplace $values 5 5 {vdd,xdrv.dn9 1.2 3.0e-6}]
set output [report]
check "1.98 V on the NMOS, listed after the PMOS, wins" {[figure $output lv_device_v] == 1.98}
check "and names the NMOS gate to source" {[string match "*xdrv.xnd9 (nfet_01v8), gate to source*" $output]}
table [lreplace [lreplace $values 5 5 {vdd,xdrv.dn9 1.2 3.0e-6}] 7 7 {0,d9 1.3 1.0e-6}]
set output [report]
check "1.97 V on the NMOS drain to source beats the PMOS pairs" {[figure $output lv_device_v] == 1.97}

puts "stress: bad input"
listing $cards
table [lrange $values 1 end]
check_fails "a measurement missing (node not saved)" {report}
table [lreplace $values 4 4 {d9,xdrv.dn9 1.5}]
check_fails "a short line" {report}
table [lreplace $values 4 4 "d9,xdrv.dn9  "]
check_fails "a line with no value, as a failed let leaves it" {report}
table [lreplace $values 4 4 {d9,xdrv.dn9 Error: 2.0e-6}]
check_fails "a value that is not a number" {report}
table [concat $values [list {d9,xdrv.dn9 1.5 2.0e-6}]]
check_fails "a key measured twice" {report}
file delete [file join $work stress_values.txt]
check_fails "missing table" {report}
write_work stress_values.txt "0 0 0\n"
check_fails "table without its heading" {report}
table $values
listing [linsert $cards 1 {m.xnew.m1.msky130_fd_pr__nfet_05v0_nvt a b 0 0 xnew.m1:model l= 1.0}]
check_fails "a transistor with no pairs" {report}
listing [linsert $cards 1 {m1 a b 0 0 nmos_model l= 1.0}]
check_fails "a bare transistor with no pairs" {report}
listing [linsert $cards 1 {m.xdrv.xn.msky130_fd_pr__nfet_01v8 a b-c 0 0 xdrv.xn:nshort_model}]
check_fails "a node that v() cannot name" {report}
listing [linsert $cards 1 {m.xdrv.xn.msky130_fd_pr__nfet_01v8 a b}]
check_fails "a truncated transistor card" {report}
write_work stress_netlist.txt "\t* test netlist\n\n   100 : c1 a 0 1p\n garbled\n"
check_fails "a garbled listing line" {report}
listing [list {c1 a 0 1p}]
check_fails "a listing with no transistor" {report}
file delete [file join $work stress_netlist.txt]
check_fails "missing listing" {report}

puts "stress: scripts for ngspice"
listing $cards
stress::prepare $work
set channel [open [file join $work stress_save.ngs] r]
set saved [read $channel]
close $channel
check "save script is an ngspice script" {[string match "\\*ng_script\n*" $saved]}
check "save list names every node but ground" \
    {[regexp {set stress_nodes = \( ([^)]*) \)} $saved -> listed] && [llength $listed] == 6}
set channel [open [file join $work stress_measure.ngs] r]
set measures [read $channel]
close $channel
check "one measurement for each key" {[regexp -all {>> stress_values.txt} $measures] == 9}
check "every key starts from no vectors" {[regexp -all {unlet stress_value stress_most stress_when} $measures] == 9}

puts "stress: $passed passed, $failed failed"
exit [expr {$failed > 0}]
