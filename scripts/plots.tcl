# Datasheet plots from the model records

set root [file dirname [file dirname [file normalize [info script]]]]
set records [file join $root doc records]
set corners {tt ss ff}
set colours {tt "#1f5fa8" ss "#c0392b" ff "#2e8b57"}

# Check that every table the plots read is there
foreach table [list spectrum_tt.csv levels.csv linearity_tt.csv linearity_ss.csv linearity_ff.csv] {
    if {![file exists [file join $records $table]]} {
        puts stderr "plots: $records/$table is missing, run make records first"
        exit 1
    }
}

set script [list \
    "set datafile separator ','" \
    "set key autotitle columnhead" \
    "set terminal pngcairo size 720,400 font 'DejaVu Sans,10'" \
    "set grid lc rgb '#dddddd'" \
    "set key top right"]

# Output spectrum at typical
lappend script \
    "set output '[file join $root doc spectrum.png]'" \
    "set title 'Model output spectrum at tt, 0.2 to 7.8 V sine near 491 kHz, 1,024 samples'" \
    "set xlabel 'Frequency (kHz)'" "set ylabel 'Level (dBFS)'" "set yrange \[-130:0\]" "set xrange \[0:500\]" \
    "plot '[file join $records spectrum_tt.csv]' using 1:2 with lines lc rgb '#1f5fa8' notitle" \
    "unset yrange" "unset xrange"

# Total error against input level
set plots {}
foreach corner $corners {
    lappend plots "'[file join $records levels.csv]' using 2:(strcol(1) eq '$corner' ? \$4 : NaN) with linespoints pt 7 ps 0.5 lc rgb '[dict get $colours $corner]' title '$corner'"
}
lappend script \
    "set output '[file join $root doc total_error.png]'" \
    "set title 'Model total error after calibration, 64 levels from 0.05 to 8.15 V'" \
    "set xlabel 'Input (V)'" "set ylabel 'Error (LSB)'" "set yrange \[-3:3\]" \
    "plot [join $plots {, }]" "unset yrange"

# DNL at typical over INL at each corner
set plots {}
foreach corner $corners {
    lappend plots "'[file join $records linearity_$corner.csv]' using 1:3 with lines lc rgb '[dict get $colours $corner]' title '$corner'"
}
lappend script \
    "set terminal pngcairo size 720,560 font 'DejaVu Sans,10'" \
    "set output '[file join $root doc linearity.png]'" \
    "set multiplot layout 2,1" \
    "set title 'Model DNL at tt from a 65,536-sample code histogram'" \
    "set xlabel ''" "set ylabel 'DNL (LSB)'" "set xrange \[0:1023\]" "set yrange \[-1:1\]" \
    "plot '[file join $records linearity_tt.csv]' using 1:2 with lines lc rgb '#1f5fa8' notitle" \
    "set title 'Model INL, endpoint fit'" \
    "set xlabel 'Code'" "set ylabel 'INL (LSB)'" \
    "plot [join $plots {, }]" \
    "unset multiplot"

# Run gnuplot
set path [file join $root build plots.gp]
file mkdir [file dirname $path]
set channel [open $path w]
puts $channel [join $script "\n"]
close $channel
puts "plots: gnuplot $path"
if {[catch {exec gnuplot $path 2>@1} message]} {
    puts stderr "plots: gnuplot failed: $message"
    exit 1
}
foreach plot {spectrum total_error linearity} {
    puts "plots: doc/$plot.png"
}
