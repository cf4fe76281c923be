#!/usr/bin/env tclsh
# Late decisions at the capture edge

source [file join [file dirname [file normalize [info script]]] screen.tcl]

namespace eval late_decision {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # trip point search: bracket, refinement steps, latch time per e-fold of overdrive
    variable span_volts 4e-3
    variable search_steps 5
    variable tau_seconds 0.17e-9

    # overdrives of the full frames, each run on both sides of the trip point
    variable overdrives {1e-3 1e-4 3e-5 1e-5 3e-6}

    # stop times: just past T2 of the second frame, and just past its valid
    variable search_stop 107.5e-9
    variable frame_stop 154.5e-9
    variable jobs 2
}

# share the screen scripts' file helpers
interp alias {} late_decision::read_file {} screen::read_file
interp alias {} late_decision::write_file {} screen::write_file

proc late_decision::number {value line} {
    if {![string is double -strict $value]} {
        error "unreadable value in: $line"
    }
    return $value
}

# read the late lines of one run log
proc late_decision::parse {text} {
    set result [dict create steps {}]
    foreach line [split $text \n] {
        # Measures that find no crossing are expected, the deck checks each one.
        if {[regexp -nocase {^\s*error\M} $line] && ![regexp {^Error: measure\s} $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {![regexp {^late\s} $line]} {
            continue
        }
        if {[regexp {^late (vdiff_uv|preset|capture_s|strobe_s|q_t2) = (\S+)\s*$} $line -> key value]} {
            dict set result $key [number $value $line]
        } elseif {[regexp {^late latch = ([01]) (\S+)\s*$} $line -> decision time]} {
            dict set result latch $decision
            dict set result latch_s [number $time $line]
        } elseif {[regexp {^late latch = none\s*$} $line]} {
            dict set result latch none
        } elseif {[regexp {^late q_edge_s = (\S+)\s*$} $line -> value]} {
            dict set result q_edge_s [expr {$value eq "none" ? "none" : [number $value $line]}]
        } elseif {[regexp {^late step (\d) (bp|bn) = (-?\d+)\s*$} $line -> step side bits]} {
            if {$bits < 0 || $bits > 511} {
                error "plate bits unmeasured in: $line"
            }
            dict set result steps $step $side $bits
        } elseif {[regexp {^late code ([12]) = (\S+)\s*$} $line -> frame code]} {
            if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
                error "unmeasured code in: $line"
            }
            dict set result code$frame $code
        } else {
            error "unreadable line: $line"
        }
    }
    foreach key {vdiff_uv preset capture_s strobe_s latch q_edge_s q_t2} {
        if {![dict exists $result $key]} {
            error "the log has no $key line"
        }
    }
    if {[dict get $result preset] ni {0 1 0.0 1.0}} {
        error "preset [dict get $result preset] is neither 0 nor 1"
    }
    return $result
}

# plate bits, split count, code and its error for a whole frame
# The N array takes the decision and the P array its complement, so a decided bit is
# split when both plates carry the same level. After step k, bits 8 down to 8-k are decided.
proc late_decision::judge {result} {
    set steps [dict get $result steps]
    for {set step 0} {$step <= 9} {incr step} {
        foreach side {bp bn} {
            if {![dict exists $steps $step $side]} {
                error "step $step has no $side line"
            }
        }
    }
    if {![dict exists $result code2]} {
        error "the log has no code for the second frame"
    }
    set splits 0
    for {set step 0} {$step <= 9} {incr step} {
        set p_bits [dict get $steps $step bp]
        set n_bits [dict get $steps $step bn]
        for {set bit 8} {$bit >= max(0, 8 - $step)} {incr bit -1} {
            if {(($p_bits >> $bit) & 1) == (($n_bits >> $bit) & 1)} {
                incr splits
            }
        }
    }
    set p8 [expr {([dict get $steps 0 bp] >> 8) & 1}]
    set n8 [expr {([dict get $steps 0 bn] >> 8) & 1}]
    set code [dict get $result code2]
    set ideal [expr {$n8 ? 512 : 511}]
    if {($code >> 9) != $n8} {
        incr splits
    }
    return [dict create p8 $p8 n8 $n8 splits $splits code $code ideal $ideal \
        error [expr {abs($code - $ideal)}]]
}

# q's edge against the capture edge, in ps
proc late_decision::edge_ps {result} {
    set edge [dict get $result q_edge_s]
    if {$edge eq "none"} {
        return none
    }
    return [format %.0f [expr {($edge - [dict get $result capture_s]) * 1e12}]]
}

# next input of a search from its bracket
# Near the trip point the latch time grows by tau for each e-fold less overdrive, so
# exp(-t/tau) on either side stands for the distance to the trip point. The weights of
# the ends carry Illinois halving, so that an end kept twice in a row is drawn closer.
proc late_decision::estimate {bracket} {
    variable tau_seconds
    dict with bracket {}
    set reference [expr {min($low_s, $high_s)}]
    set low_weight [expr {$low_scale * exp(-($low_s - $reference) / $tau_seconds)}]
    set high_weight [expr {$high_scale * exp(-($high_s - $reference) / $tau_seconds)}]
    return [expr {$low + ($high - $low) * $low_weight / ($low_weight + $high_weight)}]
}

# take one search result into the bracket
# A latch that has not resolved by the end of T2 marks the trip point to within what
# the simulation resolves, so the search ends there and the bracket is kept for the record.
proc late_decision::narrow {bracket volts decision latch_s} {
    if {$decision eq "none"} {
        if {$volts < [dict get $bracket low] || $volts > [dict get $bracket high]} {
            error "unresolved latch at [format %.3e $volts] V lies outside its bracket"
        }
        dict set bracket unresolved 1
        dict set bracket unresolved_at $volts
        return $bracket
    }
    set side [expr {$decision ? "high" : "low"}]
    set other [expr {$decision ? "low" : "high"}]
    if {($decision && $volts < [dict get $bracket low]) || (!$decision && $volts > [dict get $bracket high])} {
        error "decision $decision at [format %.3e $volts] V lies outside its bracket"
    }
    dict set bracket $side $volts
    dict set bracket ${side}_s $latch_s
    dict set bracket ${side}_scale 1.0
    if {[dict get $bracket kept] eq $other} {
        dict set bracket ${other}_scale [expr {[dict get $bracket ${other}_scale] / 2.0}]
    }
    dict set bracket kept $other
    return $bracket
}

proc late_decision::new_bracket {low low_s high high_s} {
    return [dict create low $low low_s $low_s low_scale 1.0 high $high high_s $high_s \
        high_scale 1.0 kept none unresolved 0]
}

proc late_decision::trip {bracket} {
    if {[dict get $bracket unresolved]} {
        return [dict get $bracket unresolved_at]
    }
    return [estimate $bracket]
}

# one run's deck
proc late_decision::deck {header netlist volts preset stop} {
    variable root
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text "* late decision run\n"
    foreach include [list $header $netlist $stdcells \
            [file join $root build flow sar_ctrl_routed.spice] \
            [file join $root circuits sar_adc.spice] \
            [file join $root benches converter_rig.spice]] {
        append text ".include $include\n"
    }
    append text [format ".param vdiff=%.10e preset=%d stop=%.4e\n" $volts $preset $stop]
    append text ".include [file join $root benches late_decision.sp]\n.end\n"
    return $text
}

# run decks, at most jobs at a time, one ngspice thread each
proc late_decision::run_all {runs} {
    variable jobs
    set results {}
    for {set first 0} {$first < [llength $runs]} {incr first $jobs} {
        set channels {}
        foreach run [lrange $runs $first [expr {$first + $jobs - 1}]] {
            lassign $run directory deck_text
            file mkdir $directory
            write_file [file join $directory run.sp] $deck_text
            set command [list sh -c "cd '$directory' && exec ngspice -b run.sp > run.log 2>&1"]
            lappend channels $directory [open |$command r]
        }
        foreach {directory channel} $channels {
            if {[catch {close $channel} message]} {
                error "ngspice failed in $directory: $message"
            }
            lappend results [parse [read_file [file join $directory run.log]]]
        }
    }
    return $results
}

proc late_decision::describe {label result} {
    set latch [dict get $result latch]
    set latch_ns -
    if {$latch ne "none"} {
        set latch_ns [format %.3f [expr {[dict get $result latch_s] * 1e9}]]
    }
    puts [format "late_decision: %s vdiff %.3f uV, preset %d, latch %s at %s ns, q edge %s ps from capture" \
        $label [dict get $result vdiff_uv] [expr {int([dict get $result preset])}] $latch $latch_ns [edge_ps $result]]
}

# find the trip point for each preset
# The two ends are run once, with the preset that lets q move, and serve both searches.
proc late_decision::search {directory header netlist} {
    variable span_volts
    variable search_steps
    variable search_stop
    set ends [run_all [list \
        [list [file join $directory search_low] [deck $header $netlist -$span_volts 1 $search_stop]] \
        [list [file join $directory search_high] [deck $header $netlist $span_volts 0 $search_stop]]]]
    lassign $ends low high
    describe "search end" $low
    describe "search end" $high
    if {[dict get $low latch] ne "0" || [dict get $high latch] ne "1"} {
        error "the trip point lies outside +-$span_volts V"
    }
    set brackets {}
    foreach preset {0 1} {
        lappend brackets [new_bracket -$span_volts [dict get $low latch_s] $span_volts [dict get $high latch_s]]
    }
    for {set step 1} {$step <= $search_steps} {incr step} {
        set runs {}
        set points {}
        foreach preset {0 1} bracket $brackets {
            if {[dict get $bracket unresolved]} {
                continue
            }
            set volts [estimate $bracket]
            lappend points $preset $volts
            lappend runs [list [file join $directory search_${preset}_$step] \
                [deck $header $netlist $volts $preset $search_stop]]
        }
        if {[llength $runs] == 0} {
            break
        }
        foreach {preset volts} $points result [run_all $runs] {
            describe "search $step" $result
            set latch_s [expr {[dict get $result latch] eq "none" ? 0 : [dict get $result latch_s]}]
            lset brackets $preset [narrow [lindex $brackets $preset] $volts [dict get $result latch] $latch_s]
        }
    }
    return $brackets
}

# table rows of the full frames
proc late_decision::rows {trips results} {
    set rows {}
    foreach result $results {
        set preset [expr {int([dict get $result preset])}]
        set volts [expr {[dict get $result vdiff_uv] * 1e-6}]
        set overdrive_uv [expr {($volts - [lindex $trips $preset]) * 1e6}]
        set verdict [judge $result]
        lappend rows [dict merge $verdict [dict create overdrive_uv $overdrive_uv \
            edge_ps [edge_ps $result] latch [dict get $result latch]]]
    }
    return $rows
}

proc late_decision::table {rows} {
    set lines [list "| Overdrive (uV) | q edge from capture (ps) | bp8 | bn8 | Split steps | Code | Ideal | Error (LSB) |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {}
        lappend lines [format "| %+.2f | %s | %d | %d | %d | %d | %d | %d |" \
            $overdrive_uv $edge_ps $p8 $n8 $splits $code $ideal $error]
    }
    return [join $lines \n]
}

proc late_decision::figures {rows} {
    if {[llength $rows] == 0} {
        error "no frame was judged"
    }
    set splits 0
    set worst 0
    set latest none
    foreach row $rows {
        incr splits [dict get $row splits]
        set worst [expr {max($worst, [dict get $row error])}]
        set edge [dict get $row edge_ps]
        if {$edge ne "none" && ($latest eq "none" || $edge > $latest)} {
            set latest $edge
        }
    }
    return [dict create splits $splits worst_error_lsb $worst latest_edge_ps $latest]
}

# check that the comparator core came extracted
proc late_decision::check_extracted {netlist_text} {
    foreach cell {comp_preamp comp_latch comp_outlatch} {
        if {![regexp "\\*\\s*$cell, extracted by Magic\\s*\n\\.subckt $cell\\M" $netlist_text]} {
            error "$cell is not the extracted netlist"
        }
    }
}

proc late_decision::main {} {
    variable root
    variable overdrives
    variable frame_stop
    screen::require_env
    set routed [file join $root build flow sar_ctrl_routed.spice]
    if {![file readable $routed]} {
        error "cannot read $routed; run make flow first"
    }
    set directory [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $directory
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    check_extracted [read_file $netlist]
    puts "late_decision: comparator core extracted, searching the trip point"

    set brackets [search $directory $header $netlist]
    set trips {}
    foreach preset {0 1} bracket $brackets {
        set trip [trip $bracket]
        lappend trips $trip
        puts [format "late_decision: preset %d trip %.3f uV, bracket %.3f to %.3f uV" $preset \
            [expr {$trip * 1e6}] [expr {[dict get $bracket low] * 1e6}] [expr {[dict get $bracket high] * 1e6}]]
        puts [format "trip_uv_preset%d = %.4f" $preset [expr {$trip * 1e6}]]
        puts [format "bracket_uv_preset%d = %.4f" $preset \
            [expr {([dict get $bracket high] - [dict get $bracket low]) * 1e6}]]
    }

    # q rises from a preset 0 above the trip point and falls from a preset 1 below it
    set runs {}
    foreach overdrive $overdrives {
        foreach preset {0 1} sign {1 -1} {
            set volts [expr {[lindex $trips $preset] + $sign * $overdrive}]
            lappend runs [list [file join $directory [format frame_%d_%g $preset $overdrive]] \
                [deck $header $netlist $volts $preset $frame_stop]]
        }
    }
    puts "late_decision: running [llength $runs] frames"
    set results [run_all $runs]
    foreach result $results {
        describe frame $result
    }
    set rows [rows $trips $results]
    puts [table $rows]
    set figures [figures $rows]
    puts "late_splits = [dict get $figures splits]"
    puts "late_code_error_lsb = [dict get $figures worst_error_lsb]"
    if {[dict get $figures latest_edge_ps] ne "none"} {
        puts "latest_q_edge_ps = [dict get $figures latest_edge_ps]"
    }
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {late_decision::main} message]} {
        puts stderr "late_decision: $message"
        exit 1
    }
}
