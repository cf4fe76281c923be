#!/usr/bin/env tclsh
# Logic bench of sar_ctrl around the ideal model

source [file join [file dirname [file normalize [info script]]] model_run.tcl]

namespace eval logic_bench {}

# one figure line of a bench output, exactly once
proc logic_bench::figure {output name} {
    set found [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $found] != 2} {
        error "the bench printed [expr {[llength $found] / 2}] lines of $name, one expected"
    }
    return [lindex $found 1]
}

# echo a bench output without its figure lines, so that only the totals are judged
proc logic_bench::echo {output tag} {
    foreach line [split $output \n] {
        if {[regexp {^(failures|unknown_outputs) = } $line] || [regexp {\$finish called} $line]} {
            continue
        }
        puts "  $tag $line"
    }
}

proc logic_bench::run {dir} {
    set start [clock milliseconds]
    puts "logic: compiling into $dir"
    model_run::build $dir

    # conversions, screen frames, phi_t pulses and reset, with each latch
    set failures 0
    foreach defect {none n p} {
        puts "logic: tb_logic with +defect=$defect"
        set output [model_run::simulate $dir tb_logic [list +ideal +defect=$defect]]
        echo $output "\[$defect\]"
        set count [figure $output failures]
        puts "logic: defect $defect, $count failures"
        incr failures $count
    }

    # unknown outputs from power-up
    puts "logic: tb_reset"
    set output [model_run::simulate $dir tb_reset [list +ideal]]
    echo $output "\[reset\]"
    set unknown [figure $output unknown_outputs]

    puts [format "logic: done in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info script] eq $::argv0} {
    if {[llength $argv]} {
        set dir [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set dir [file join $env(SIGNOFF_DIR) model]
    } else {
        puts stderr "logic: give a build folder or set SIGNOFF_DIR"
        exit 2
    }
    if {[catch {logic_bench::run $dir} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
