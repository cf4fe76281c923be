#!/usr/bin/env tclsh
# Converter model runs in Icarus

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval model_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable model_files {model_args sampler cdac comparator output_latch sar_adc_model}
    variable benches {tb_sine tb_delay tb_logic tb_reset}
    variable points 1024
    variable bin 511
}

# compile every bench of the model into dir
proc model_run::build {dir} {
    variable root
    variable model_files
    variable benches
    file mkdir $dir
    set sources {}
    foreach name $model_files {
        lappend sources [file join $root model $name.sv]
    }
    lappend sources [file join $root rtl sar_ctrl.sv]
    foreach file $sources {
        if {![file readable $file]} {
            error "model source $file is missing"
        }
    }
    foreach bench $benches {
        set file [file join $root model $bench.sv]
        if {![file readable $file]} {
            error "bench $file is missing"
        }
        set image [file join $dir $bench.vvp]
        file delete $image
        if {[catch {exec iverilog -g2012 -Wall -s $bench -o $image {*}$sources $file 2>@1} log]} {
            error "iverilog failed on $bench:\n$log"
        }
    }
    return $dir
}

# plusargs from a dict of name and value
# A flag such as ideal takes 1 to set it and 0 to leave it out.
proc model_run::plusargs {params} {
    set args {}
    dict for {name value} $params {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "bad plusarg name {$name}"
        }
        if {$name eq "ideal"} {
            if {$value} {
                lappend args +ideal
            }
        } else {
            lappend args +$name=$value
        }
    }
    return $args
}

# run one compiled bench and return its output
# vvp can report a runtime error and still exit 0, so its messages are caught as well.
proc model_run::simulate {dir bench arguments} {
    set image [file join $dir $bench.vvp]
    if {![file readable $image]} {
        error "$image is missing: run model_run::build first"
    }
    set status [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    if {$status || [regexp -line {^(VVP ERROR|FATAL|ERROR|.*: error:|.*sorry:)} $output]} {
        error "vvp $bench failed:\n$output"
    }
    return $output
}

# convert the -1 dBFS sine and return its spectrum figures
proc model_run::sine {dir params} {
    variable points
    variable bin
    set path [file join $dir sine_codes.txt]
    file delete $path
    set start [clock milliseconds]
    simulate $dir tb_sine [concat [plusargs $params] +codes=$path +points=$points +bin=$bin]
    set figures [spectrum::measure [spectrum::read_codes $path $points] $bin]
    dict set figures codes $path
    dict set figures seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return $figures
}

# read the delay lines of tb_delay, one per overdrive
proc model_run::parse_delays {output overdrives} {
    set delays {}
    foreach line [split $output \n] {
        if {![string match "delay *" $line]} {
            continue
        }
        if {![regexp {^delay overdrive_mv = (\S+) td_ns = (\S+)$} $line -> overdrive td]
            || ![string is double -strict $overdrive] || ![string is double -strict $td] || $td < 0} {
            error "unreadable delay line: $line"
        }
        lappend delays [list $overdrive $td]
    }
    if {[llength $delays] != [llength $overdrives]} {
        error "tb_delay gave [llength $delays] delays for [llength $overdrives] overdrives"
    }
    set result {}
    foreach entry $delays want $overdrives {
        lassign $entry overdrive td
        if {abs($overdrive - $want) > 1e-6 * max(1.0, abs($want))} {
            error "tb_delay answered overdrive $overdrive where $want was asked"
        }
        lappend result $td
    }
    return $result
}

# comparator delay at each overdrive in mV, signed, around the trip point
# Noise is switched off, because the transistor curve is noiseless.
proc model_run::delays {dir params overdrives} {
    if {[llength $overdrives] == 0} {
        error "no overdrives given"
    }
    set path [file join $dir overdrives.txt]
    set handle [open $path w]
    foreach overdrive $overdrives {
        if {![string is double -strict $overdrive]} {
            close $handle
            error "overdrive {$overdrive} is not a number"
        }
        puts $handle $overdrive
    }
    close $handle
    dict set params noise_mv 0
    set output [simulate $dir tb_delay [concat [plusargs $params] +overdrives=$path]]
    return [parse_delays $output $overdrives]
}

if {[info script] eq $::argv0} {
    set dir [expr {[llength $argv] ? [lindex $argv 0] : [file join $model_run::root build model]}]
    puts "model_run: building into $dir"
    model_run::build $dir
    set figures [model_run::sine $dir {ideal 1}]
    puts [format "model_run: ideal mode sndr_db = %.2f enob = %.2f sfdr_db = %.2f (%.1f s)" \
        [dict get $figures sndr_db] [dict get $figures enob] [dict get $figures sfdr_db] \
        [dict get $figures seconds]]
}
