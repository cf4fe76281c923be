#!/usr/bin/env tclsh
# Spectrum of a coherent tone

namespace eval spectrum {}

# read one code a line, each an integer from 0 to 1023
proc spectrum::read_codes {path {count {}}} {
    if {![file readable $path]} {
        error "code file $path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string is integer -strict $line] || $line < 0 || $line > 1023} {
            error "unreadable code on line $number of $path: {$line}"
        }
        lappend codes [expr {int($line)}]
    }
    if {$count ne "" && [llength $codes] != $count} {
        error "$path holds [llength $codes] codes, $count expected"
    }
    return $codes
}

# discrete Fourier transform as a list of {re im} pairs
# A power of two takes the radix-2 FFT, any other length the plain sum.
proc spectrum::transform {samples} {
    set count [llength $samples]
    if {$count & ($count - 1)} {
        return [dft $samples]
    }
    return [fft $samples]
}

proc spectrum::dft {samples} {
    set count [llength $samples]
    set pi [expr {acos(-1.0)}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set re 0.0
        set im 0.0
        set n 0
        foreach x $samples {
            set angle [expr {-2.0 * $pi * (($k * $n) % $count) / $count}]
            set re [expr {$re + $x * cos($angle)}]
            set im [expr {$im + $x * sin($angle)}]
            incr n
        }
        lappend result [list $re $im]
    }
    return $result
}

proc spectrum::fft {samples} {
    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }

    # order the samples by bit-reversed index
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$i & (1 << $b)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $b))}]
            }
        }
        lset re $reversed [expr {double([lindex $samples $i])}]
    }

    # combine stages of butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set j 0} {$j < $half} {incr j} {
            set angle [expr {-2.0 * $pi * $j / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $j} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set ar [lindex $re $start]
                set ai [lindex $im $start]
                set br [lindex $re $other]
                set bi [lindex $im $other]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset re $start [expr {$ar + $tr}]
                lset im $start [expr {$ai + $ti}]
                lset re $other [expr {$ar - $tr}]
                lset im $other [expr {$ai - $ti}]
            }
        }
    }
    set result {}
    foreach r $re i $im {
        lappend result [list $r $i]
    }
    return $result
}

# one-sided power of bins 1 to N/2, DC left out
# Every bin but the Nyquist one folds in its negative-frequency twin.
proc spectrum::power {samples} {
    set count [llength $samples]
    set spectrum [transform $samples]
    set powers {}
    for {set k 1} {$k <= $count / 2} {incr k} {
        lassign [lindex $spectrum $k] re im
        set fold [expr {2 * $k == $count ? 1.0 : 2.0}]
        lappend powers [expr {$fold * ($re * $re + $im * $im) / double($count) / $count}]
    }
    return $powers
}

# SNDR, ENOB and SFDR of the tone in bin, no window
proc spectrum::measure {samples bin} {
    set count [llength $samples]
    if {$count < 16} {
        error "$count samples are too few for a spectrum"
    }
    foreach x $samples {
        if {![string is double -strict $x]} {
            error "sample {$x} is not a number"
        }
    }
    if {![string is integer -strict $bin] || $bin < 1 || 2 * $bin >= $count} {
        error "signal bin {$bin} is outside 1 to [expr {($count - 1) / 2}]"
    }
    set powers [power $samples]
    set signal [lindex $powers [expr {$bin - 1}]]
    set rest 0.0
    set spur 0.0
    set spur_bin 0
    set k 0
    foreach p $powers {
        incr k
        if {$k == $bin} {
            continue
        }
        set rest [expr {$rest + $p}]
        if {$p > $spur} {
            set spur $p
            set spur_bin $k
        }
    }
    if {$signal <= 0.0 || $rest <= 0.0} {
        error "signal or noise power is zero: no measurable spectrum"
    }
    set sndr [expr {10.0 * log10($signal / $rest)}]
    return [dict create \
        sndr_db $sndr \
        enob [expr {($sndr - 1.76) / 6.02}] \
        sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        spur_bin $spur_bin \
        points $count]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: spectrum.tcl CODES BIN"
        exit 2
    }
    lassign $argv path bin
    if {[catch {spectrum::measure [spectrum::read_codes $path] $bin} figures]} {
        puts stderr "spectrum: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.4g" $name $value]
    }
}
