#!/usr/bin/env tclsh
# Plot one conversion of the convert bench

if {$argc != 4} {
    puts stderr "usage: plot_conversion.tcl WAVES PNG START_NS STOP_NS"
    exit 2
}
lassign $argv waves png start stop
if {![file readable $waves]} {
    puts stderr "plot_conversion: no waveform file $waves"
    exit 1
}

# wrdata writes time and value in pairs of columns
set script [string map [list @WAVES@ $waves @PNG@ $png @START@ $start @STOP@ $stop] {
set terminal pngcairo size 900,700 font ",9"
set output "@PNG@"
set multiplot layout 3,1
set xrange [@START@:@STOP@]
set xlabel "time (ns)"
set ylabel "V"
set key outside right
set title "Phases"
plot "@WAVES@" using ($1*1e9):2 with lines title "clk", \
     "" using ($1*1e9):($4+1.5) with lines title "sample + 1.5", \
     "" using ($1*1e9):($6+3) with lines title "join + 3", \
     "" using ($1*1e9):($8+4.5) with lines title "clkc + 4.5"
set title "Top plates and comparator inputs"
plot "@WAVES@" using ($1*1e9):10 with lines title "topp", \
     "" using ($1*1e9):12 with lines title "topn", \
     "" using ($1*1e9):14 with lines title "cinp", \
     "" using ($1*1e9):16 with lines title "cinn"
set title "Comparator decision q"
plot "@WAVES@" using ($1*1e9):18 with lines title "q"
unset multiplot
}]
set handle [open "|gnuplot" w]
puts $handle $script
close $handle
puts "wrote $png"
