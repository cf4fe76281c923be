#!/usr/bin/env tclsh
# Datasheet plots from one signoff run

set here [file dirname [file normalize [info script]]]
source [file join $here code_error.tcl]
source [file join $here spectrum.tcl]
source [file join $here datasheet_table.tcl]

namespace eval plot {
    variable corners {tt slow_cold fast_hot sf fs}
}

proc plot::gnuplot {script} {
    set handle [open "|gnuplot" w]
    puts $handle $script
    close $handle
}

# one data block per corner, in gnuplot's indexed form
proc plot::write_blocks {path blocks} {
    set handle [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $handle [join $row " "]
        }
        puts $handle "\n"
    }
    close $handle
}

# code error of the eight inputs at each corner
proc plot::code_error {spec png vref} {
    variable corners
    set lsb [expr {2.0 * $vref / 1024}]
    set blocks {}
    foreach corner $corners {
        set text [datasheet::read_file [file join $spec convert $corner run.log]]
        set rows {}
        foreach entry [code_error::conversions $text] {
            lassign $entry index vd code
            if {$index == 1} continue
            lappend rows [list [expr {$vd * 1e3}] [expr {$code - [code_error::ideal $vd $lsb]}]]
        }
        if {[llength $rows] != 8} {
            error "convert at $corner has [llength $rows] conversions after start-up, 8 are needed"
        }
        lappend blocks $rows
    }
    set data [file rootname $png].dat
    write_blocks $data $blocks
    set lines {}
    set index 0
    foreach corner $corners {
        lappend lines "\"$data\" index $index using 1:(\$2+[expr {($index - 2) * 0.06}]) with linespoints title \"$corner\""
        incr index
    }
    gnuplot [string map [list @PNG@ $png @LINES@ [join $lines ", \\\n"]] {
set terminal pngcairo size 700,420 font ",9" noenhanced
set output "@PNG@"
set xlabel "differential input (mV)"
set ylabel "code - ideal code (LSB), corners offset by 0.06 for legibility"
set yrange [-3:3]
set ytics 1
set grid
set key outside right
plot @LINES@
}]
    file delete $data
}

# smallest open that the screen flips, both branches, at each corner
proc plot::screen {values png} {
    variable corners
    set figures {}
    foreach line [lrange [split [datasheet::read_file $values] \n] 1 end] {
        if {![regexp {^(screen_open_[np]),([a-z_]+),([-0-9.eE+]+),} $line -> row corner value]} continue
        dict set figures $row $corner $value
    }
    set rows {}
    set index 0
    foreach corner $corners {
        foreach row {screen_open_n screen_open_p} {
            if {![dict exists $figures $row $corner]} {
                error "no $row figure at $corner in $values"
            }
        }
        lappend rows [list $index $corner [dict get $figures screen_open_n $corner] [dict get $figures screen_open_p $corner]]
        incr index
    }
    set data [file rootname $png].dat
    write_blocks $data [list $rows]
    gnuplot [string map [list @PNG@ $png @DATA@ $data] {
set terminal pngcairo size 600,380 font ",9" noenhanced
set output "@PNG@"
set style data histogram
set style histogram cluster gap 1
set style fill solid 0.7
set ylabel "smallest open flipped (kohm)"
set yrange [0:60]
set grid ytics
set arrow from graph 0, first 50 to graph 1, first 50 nohead dashtype 2
set label "limit 50 kohm" at graph 0.02, first 52
set label "stretch 20 kohm" at graph 0.02, first 22
set arrow from graph 0, first 20 to graph 1, first 20 nohead dashtype 3
plot "@DATA@" using 3:xtic(2) title "n branch", "" using 4 title "p branch"
}]
    file delete $data
}

# delay against overdrive at each corner, transistors and model
# The model's curve is its own equation with the fit that the model bench printed.
proc plot::delay {spec png} {
    variable corners
    set measured {}
    set fitted {}
    foreach corner $corners {
        set text [datasheet::read_file [file join $spec model $corner command.log]]
        set rows {}
        foreach {line overdrive delay} [regexp -all -inline -line {^\s*delay ([-+][0-9.]+) mV: ([0-9.]+) ns$} $text] {
            lappend rows [list [expr {abs($overdrive)}] $delay [expr {$overdrive > 0 ? 1 : 0}]]
        }
        if {[llength $rows] != 14} {
            error "model at $corner printed [llength $rows] transistor delays, 14 are needed"
        }
        if {![regexp -line {^delay_t0_ns = ([-+0-9.eE]+)$} $text -> t0]
                || ![regexp -line {^delay_tau_ns = ([-+0-9.eE]+)$} $text -> tau]} {
            error "model at $corner printed no delay fit"
        }
        set curve {}
        for {set step 0} {$step <= 40} {incr step} {
            set overdrive [expr {0.2 * pow(10, $step * 3.0 / 40)}]
            lappend curve [list $overdrive [expr {max(0.0, $t0 + $tau * log(1.0 / $overdrive))}]]
        }
        lappend measured $rows
        lappend fitted $curve
    }
    set data [file rootname $png].dat
    set model [file rootname $png]_model.dat
    write_blocks $data $measured
    write_blocks $model $fitted
    set lines {}
    set index 0
    foreach corner $corners {
        set colour [expr {$index + 1}]
        lappend lines "\"$data\" index $index using 1:2 with points linecolor $colour pointtype 7 title \"$corner, transistors\""
        lappend lines "\"$model\" index $index using 1:2 with lines linecolor $colour notitle"
        incr index
    }
    gnuplot [string map [list @PNG@ $png @LINES@ [join $lines ", \\\n"]] {
set terminal pngcairo size 700,420 font ",9" noenhanced
set output "@PNG@"
set logscale x
set xlabel "overdrive around the trip point (mV), both polarities"
set ylabel "clock to q (ns)"
set grid
set key outside right
set label "lines: model" at graph 0.70, graph 0.92
plot @LINES@
}]
    file delete $data $model
}

# spectrum of the model's sine at one corner
proc plot::spectrum {spec png corner} {
    set codes [spectrum::read_codes [file join $spec model $corner model sine_codes.txt]]
    set count [llength $codes]
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set samples {}
    foreach code $codes {
        lappend samples [expr {$code - $mean}]
    }
    set powers [spectrum::power $samples]
    set full [expr {512.0 * 512.0 / 2.0}]
    set rate [expr {200.0 / 12}]
    set rows {}
    set bin 1
    foreach power $powers {
        lappend rows [list [expr {$bin * $rate / $count}] [expr {10 * log10(max($power, 1e-30) / $full)}]]
        incr bin
    }
    set data [file rootname $png].dat
    write_blocks $data [list $rows]
    gnuplot [string map [list @PNG@ $png @DATA@ $data @CORNER@ $corner @COUNT@ $count] {
set terminal pngcairo size 700,380 font ",9" noenhanced
set output "@PNG@"
set xlabel "frequency (MHz)"
set ylabel "dBFS"
set yrange [-130:5]
set grid
set title "model at @CORNER@, @COUNT@ points, -1 dBFS sine near Nyquist"
plot "@DATA@" using 1:2 with lines notitle
}]
    file delete $data
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: plot_datasheet.tcl SIGNOFF_OUTPUT DOC_DIR"
        exit 2
    }
    lassign $argv output doc
    set spec [file join $output spec]
    if {[catch {
        plot::code_error $spec [file join $doc code_error.png] 1.0
        puts "wrote [file join $doc code_error.png]"
        plot::screen [file join $spec values.csv] [file join $doc screen_open.png]
        puts "wrote [file join $doc screen_open.png]"
        plot::delay $spec [file join $doc delay_overdrive.png]
        puts "wrote [file join $doc delay_overdrive.png]"
        plot::spectrum $spec [file join $doc model_spectrum.png] tt
        puts "wrote [file join $doc model_spectrum.png]"
    } message]} {
        puts stderr "plot_datasheet: $message"
        exit 1
    }
}
