# Tests of the well junction writer

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wells.tcl]
set work [file join $root build tests wells]
file mkdir $work
source [file join $root tests check.tcl]

puts "wells: known answers"
set table [write_work table.txt "# kind anode cathode area_um2 perimeter_um magic_ff\ndeep VSS VIN 100 40 2.5\npwell BP VIN 50 30 6\n"]
set junctions [wells::read_table $table]
check "two junctions read" {[llength $junctions] == 2}
check "deep n-well on VIN to VSS" {[lrange [lindex $junctions 0] 0 2] eq {deep VSS VIN}}

# 8.19e-14 C over 8.19 V is 10 fF, less Magic's 2.5 fF; 4.095e-14 C is 5 fF, less 6 fF is refused
set text [wells::subcircuit hvswitch_wells {VIN BP VSS} [lrange $junctions 0 0] {8.19e-14}]
check "10 fF in all less 2.5 fF gives 7.50f" {[regexp -line {^CDEEP_VIN VSS VIN 7\.50f } $text]}
check "the total is named in the comment" {[regexp {10\.0 fF in all} $text]}
set text [wells::subcircuit hvswitch_wells {VIN BP VSS} [lrange $junctions 1 1] {16.38e-14}]
check "20 fF in all less 6 fF gives 14.00f on the p-well" {[regexp -line {^CPWELL_BP_VIN BP VIN 14\.00f } $text]}
check_fails "Magic's share above the whole junction" {wells::subcircuit hvswitch_wells {VIN BP VSS} [lrange $junctions 1 1] {4.095e-14}}
check_fails "a net that is no port" {wells::subcircuit hvswitch_wells {BP VSS} [lrange $junctions 0 0] {8.19e-14}}

puts "wells: charges from ngspice's output"
check "charge read and turned positive" {[wells::charges "charge 1 = -8.19e-14\n" 1] == 8.19e-14}
check_fails "a missing charge" {wells::charges "charge 1 = -8.19e-14\n" 2}
check_fails "a garbled charge" {wells::charges "charge 1 = nan\n" 1}
check_fails "a charge of the wrong sign" {wells::charges "charge 1 = 8.19e-14\n" 1}

puts "wells: the kit's junction at tt"
# The p-well to deep n-well junction of 94.7 um2 and 41.7 um takes 29.5 fF from 0 to 8.19 V
if {[catch {
    set deck [write_work charge.sp [wells::deck [list {pwell BP VIN 94.671 41.66 0}] \
        [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]]
    set output [exec ngspice -b $deck 2>@1]
    set charge [lindex [wells::charges $output 1] 0]
} message]} {
    check "ngspice runs the charge deck ($message)" 0
} else {
    set farads [expr {$charge / 8.19}]
    check "29.5 fF for the drawn sampling p-well ([format %.2f [expr {$farads * 1e15}]] fF)" {abs($farads - 29.5e-15) < 0.3e-15}
}

puts "wells: bad tables"
check_fails "missing table" {wells::read_table [file join $work absent.txt]}
check_fails "empty table" {wells::read_table [write_work empty.txt "# kind anode cathode area_um2 perimeter_um magic_ff\n"]}
check_fails "five fields" {wells::read_table [write_work short.txt "deep VSS VIN 100 40\n"]}
check_fails "unknown kind" {wells::read_table [write_work kind.txt "nokit VSS VIN 100 40 2\n"]}
check_fails "garbled area" {wells::read_table [write_work area.txt "deep VSS VIN big 40 2\n"]}
check_fails "no area" {wells::read_table [write_work zero.txt "deep VSS VIN 0 40 2\n"]}

puts "wells: $passed passed, $failed failed"
exit [expr {$failed > 0}]
