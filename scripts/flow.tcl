#!/usr/bin/env tclsh
# sar_ctrl through the OpenROAD flow

package require json

namespace eval flow {
    variable corners {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
    variable variant intrip
}

# the flow's result, report and log folders under its work folder
proc flow::folder {work kind} {
    variable variant
    return [file join $work $kind ihp-sg13g2 sar_ctrl $variant]
}

# read a whole file, failing if it is missing
proc flow::slurp {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# worst setup and hold slack of one corner's report
# The report holds "corner NAME", "worst slack max N", "worst slack min N"
# and "unannotated nets N", each exactly once.
proc flow::corner_slacks {text} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^corner\s+(\S+)$} $line -> name]} {
            set key corner
            set value $name
        } elseif {[regexp {^worst slack (max|min)\s+(\S+)$} $line -> side value]} {
            # Tcl reads Inf and NaN as numbers, and OpenSTA prints INF for an unconstrained design
            if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
                error "unreadable slack line: $line"
            }
            set key [expr {$side eq "max" ? "setup" : "hold"}]
        } elseif {[regexp {^unannotated nets\s+(\S+)$} $line -> value]} {
            if {![string is integer -strict $value]} {
                error "unreadable annotation line: $line"
            }
            set key unannotated
        } else {
            error "unexpected line in the timing report: $line"
        }
        if {[dict exists $found $key]} {
            error "the timing report repeats its $key line"
        }
        dict set found $key $value
    }
    foreach key {corner setup hold unannotated} {
        if {![dict exists $found $key]} {
            error "the timing report has no $key line"
        }
    }
    if {[dict get $found unannotated] != 0} {
        error "[dict get $found unannotated] nets at corner [dict get $found corner] have no parasitics"
    }
    return [list [dict get $found corner] [dict get $found setup] [dict get $found hold]]
}

# worst setup and hold slack over the slow and fast reports
proc flow::worst_slacks {texts} {
    set setup {}
    set hold {}
    set seen {}
    foreach text $texts {
        lassign [corner_slacks $text] corner corner_setup corner_hold
        if {$corner in $seen} {
            error "corner $corner is reported twice"
        }
        lappend seen $corner
        lappend setup $corner_setup
        lappend hold $corner_hold
    }
    if {[lsort $seen] ne {fast slow}} {
        error "reports cover the corners {[lsort $seen]}, not {fast slow}"
    }
    return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
}

# violations left after detailed routing, from the route step's metrics
proc flow::route_violations {text} {
    if {[catch {json::json2dict $text} metrics]} {
        error "unreadable route metrics: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "the route metrics have no $key"
    }
    set count [dict get $metrics $key]
    if {![string is integer -strict $count] || $count < 0} {
        error "unreadable $key: $count"
    }
    return $count
}

# run the stock flow into a clean work folder
proc flow::run_flow {root work} {
    variable variant
    foreach kind {logs objects reports results} {
        file delete -force [file join $work $kind]
    }
    set log [file join $work flow.log]
    puts "flow: running the ORFS flow into $work (log $log)"
    set status [catch {
        exec make -C $::env(FLOW_HOME) \
            DESIGN_CONFIG=[file join $root flow config.mk] \
            INTRIP_ROOT=$root WORK_HOME=$work FLOW_VARIANT=$variant \
            >& $log
    } message]
    if {$status} {
        puts stderr [exec tail -n 20 $log]
        error "the flow failed: $message"
    }
    puts "flow: finished"
}

# time the final netlist at each corner with that corner alone
# OpenSTA reads the flow's 6_final.v and 6_final.spef with one Liberty at a
# time and the committed constraints, so the slack never mixes corners. Both
# corners take the flow's one extraction.
proc flow::time_corners {root work} {
    variable corners
    set results [folder $work results]
    set reports {}
    dict for {corner liberty} $corners {
        set report [file join $work sta_$corner.rpt]
        file delete -force $report
        puts "flow: timing the routed netlist at the $corner corner"
        set status [catch {
            exec env \
                INTRIP_CORNER=$corner \
                INTRIP_LIBERTY=[file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib $liberty] \
                INTRIP_NETLIST=[file join $results 6_final.v] \
                INTRIP_SPEF=[file join $results 6_final.spef] \
                INTRIP_SDC=[file join $root flow constraint.sdc] \
                INTRIP_REPORT=$report \
                sta -no_init -no_splash -exit [file join $root flow sta.tcl] \
                >& [file join $work sta_$corner.log]
        } message]
        if {$status} {
            error "OpenSTA failed at the $corner corner: $message"
        }
        set log [slurp [file join $work sta_$corner.log]]
        if {[regexp -line {^(Error|\[ERROR).*$} $log line]} {
            error "OpenSTA at the $corner corner: $line"
        }
        lappend reports [slurp $report]
    }
    return $reports
}

if {[info script] eq $::argv0} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/flow.tcl ?WORK_FOLDER?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set work [file normalize [lindex $argv 0]]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        puts stderr "flow: give a work folder or set SIGNOFF_DIR"
        exit 2
    }
    if {![info exists env(FLOW_HOME)]} {
        puts stderr "flow: FLOW_HOME must be set"
        exit 2
    }
    file mkdir $work

    if {[catch {
        flow::run_flow $root $work
        lassign [flow::worst_slacks [flow::time_corners $root $work]] setup hold
        set violations [flow::route_violations \
            [flow::slurp [file join [flow::folder $work logs] 5_2_route.json]]]
    } message]} {
        puts stderr "flow: $message"
        exit 1
    }
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "route_violations = $violations"
}
