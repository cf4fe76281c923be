#!/usr/bin/env tclsh
# Datasheet row table from one signoff run

namespace eval datasheet {
    # what each row's figure is simulated on
    variable sources {
        convert_tt {schematic, extracted core}
        convert {schematic, extracted core}
        startup {schematic, extracted core}
        offset {extracted core}
        delay {extracted core}
        noise {extracted core, .noise estimate}
        screen_open_n {extracted comp_outlatch}
        screen_open_p {extracted comp_outlatch}
        screen_good {extracted comp_outlatch}
        screen_20k_n {extracted comp_outlatch}
        screen_20k_p {extracted comp_outlatch}
        power {schematic, extracted core, routed logic on kit cells}
        sndr {model, parameters from the schematic sampler and the extracted core}
        model_delay {model against the extracted core}
        logic_bench {RTL around the ideal model}
        logic_reset {RTL}
        flow_setup {routed logic}
        flow_hold {routed logic}
        flow_route {routed logic}
        top_parasitic {schematic}
        join_gap {schematic, extracted core}
        dac_settle {schematic, extracted core as load}
        logic_dac_delay {routed logic on kit cells}
        cosim_dac_delay {d_cosim view on kit cells}
        boot_gate {schematic, extracted core}
        boot_cascode {schematic, extracted core}
        input_gate {schematic, extracted core}
        input_cascode {schematic, extracted core}
        input_ron {schematic}
        input_settle {schematic}
        screen_stress {extracted comp_outlatch}
        power_codes {schematic, extracted core, routed logic on kit cells}
        screen_frame {schematic, extracted core, 50 kohm opens in the extracted comp_outlatch}
        power_boot_gate {schematic, extracted core, routed logic on kit cells}
        power_input_gate {schematic, extracted core, routed logic on kit cells}
        steps_boot_gate {schematic, d_cosim view of sar_ctrl}
        steps_input_gate {schematic, d_cosim view of sar_ctrl}
        steps_boot_cascode {schematic, d_cosim view of sar_ctrl}
        steps_soa {schematic, d_cosim view of sar_ctrl}
    }
}

proc datasheet::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# name, about, limits and unit of every [[spec]] in the configuration files
proc datasheet::rows {paths} {
    set rows {}
    foreach path $paths {
        set current {}
        foreach line [split [read_file $path] \n] {
            set line [string trim $line]
            if {$line eq {[[spec]]}} {
                if {[dict size $current] > 0} { lappend rows $current }
                set current [dict create stretch false]
                continue
            }
            if {[string match {\[*} $line]} {
                if {[dict size $current] > 0} { lappend rows $current }
                set current {}
                continue
            }
            if {[dict size $current] == 0} continue
            if {[regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]
                    || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+|true|false)\s*$} $line -> key value]} {
                dict set current $key $value
            }
        }
        if {[dict size $current] > 0} { lappend rows $current }
    }
    foreach row $rows {
        foreach key {name figure about} {
            if {![dict exists $row $key]} {
                error "a \[\[spec\]\] has no $key: $row"
            }
        }
    }
    return $rows
}

# figures by row, from values.csv
proc datasheet::values {path} {
    set figures {}
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([a-z0-9_]+),("[^"]*"|[^,]*),([^,]*),([^,]*),(.*)$} $line -> row where value unit netlist]} {
            error "unreadable values line: $line"
        }
        if {![string is double -strict $value]} {
            error "row $row at $where has no number: {$value}"
        }
        dict lappend figures $row [list [string trim $where \"] $value]
    }
    return $figures
}

proc datasheet::number {value} {
    if {$value == 0} { return 0 }
    if {abs($value) >= 100} { return [format %.0f $value] }
    return [format %.3g $value]
}

# corners in the order of the specification, samples counted
proc datasheet::places {entries} {
    set order {tt slow_cold fast_hot sf fs}
    set found {}
    set samples 0
    foreach entry $entries {
        set where [lindex $entry 0]
        if {[regexp {^(\S+) sample \d+$} $where -> corner]} {
            incr samples
            set where $corner
        }
        if {$where ni $found} { lappend found $where }
    }
    set sorted {}
    foreach corner $order {
        if {$corner in $found} { lappend sorted $corner }
    }
    foreach where $found {
        if {$where ni $sorted} { lappend sorted $where }
    }
    set text [join $sorted ", "]
    if {$samples > 0} { append text ", $samples samples" }
    return $text
}

# met, or the places that miss
proc datasheet::status {row entries} {
    set missed {}
    foreach entry $entries {
        lassign $entry where value
        if {([dict exists $row min] && $value < [dict get $row min])
                || ([dict exists $row max] && $value > [dict get $row max])} {
            lappend missed $entry
        }
    }
    set kind [expr {[dict get $row stretch] ? "stretch, " : ""}]
    if {[llength $missed] == 0} {
        return "${kind}met"
    }
    return "${kind}**missed** at [places $missed]"
}

proc datasheet::limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set parts {}
    if {[dict exists $row min]} { lappend parts "at least [dict get $row min]$unit" }
    if {[dict exists $row max]} { lappend parts "at most [dict get $row max]$unit" }
    set text [join $parts ", "]
    if {[dict get $row stretch]} { append text " (stretch)" }
    return $text
}

# the table, one line per row
proc datasheet::table {rows figures run} {
    variable sources
    set out "| Row | Limit | Figure | Where | Status | From | Run |\n|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        if {![dict exists $sources $name]} {
            error "row $name has no source in the table script"
        }
        if {![dict exists $figures $name]} {
            append out "| [dict get $row about] | [limit $row] | not measured | | **not measured** | [dict get $sources $name] | $run |\n"
            continue
        }
        set entries [dict get $figures $name]
        set numbers [lmap entry $entries {lindex $entry 1}]
        set least [tcl::mathfunc::min {*}$numbers]
        set greatest [tcl::mathfunc::max {*}$numbers]
        set figure [expr {$least == $greatest ? [number $least] : "[number $least] to [number $greatest]"}]
        append out "| [dict get $row about] | [limit $row] | $figure$unit | [places $entries] | [status $row $entries] | [dict get $sources $name] | $run |\n"
    }
    return $out
}

# one figure that a model bench log printed
proc datasheet::printed {text name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "the model log prints $name [expr {[llength $found] / 2}] times or not as a number"
    }
    return [lindex $found 1]
}

# the model's figures at each corner, and the Walden figure of merit at tt
# The figure of merit is P / (2^ENOB fs), with P the power row's figure at tt.
proc datasheet::model_table {spec figures run} {
    set rate 16.667e6
    set out "| Corner | SNDR (dB) | ENOB | SFDR (dB) | HD3 of the sampler (dBc) | Trip point (mV) | Noise (mV rms) | Delay fit t0, tau (ns) | Delay error (%) |\n"
    append out "|---|---|---|---|---|---|---|---|---|\n"
    set enob_tt {}
    foreach corner {tt slow_cold fast_hot sf fs} {
        set text [read_file [file join $spec model $corner command.log]]
        set values {}
        foreach name {sndr_db enob sfdr_db hd3_dbc trip_mv noise_mv delay_t0_ns delay_tau_ns delay_error_pct} {
            dict set values $name [printed $text $name]
        }
        if {$corner eq "tt"} { set enob_tt [dict get $values enob] }
        append out [format "| %s | %.1f | %.2f | %.1f | %.1f | %.2f | %.2f | %.3f, %.3f | %.1f |\n" $corner \
            {*}[dict values $values]]
    }
    if {![dict exists $figures power]} {
        error "the run has no power figure"
    }
    set power [lindex [dict get $figures power] 0 1]
    set fom [expr {$power * 1e-6 / (pow(2, $enob_tt) * $rate) * 1e15}]
    append out [format "\nThe Walden figure of merit at tt, from the power row's %.1f uW and the model's ENOB of %.2f at 16.67 MS/s, is %.0f fJ per conversion step (%s).\n" \
        $power $enob_tt $fom $run]
    return $out
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: datasheet_table.tcl SIGNOFF_OUTPUT RUN_NAME"
        exit 2
    }
    lassign $argv output run
    set spec [file join $output spec]
    if {[catch {
        set rows [datasheet::rows {signoff/intrip.limits.toml signoff/intrip.toml}]
        set figures [datasheet::values [file join $spec values.csv]]
        puts -nonewline [datasheet::table $rows $figures $run]
        puts ""
        puts -nonewline [datasheet::model_table $spec $figures $run]
    } message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
}
