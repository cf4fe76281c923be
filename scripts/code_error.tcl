#!/usr/bin/env tclsh
# Code error of the convert bench

namespace eval code_error {}

# ideal code of a differential input
proc code_error::ideal {vd lsb} {
    if {![string is double -strict $vd] || ![string is double -strict $lsb] || $lsb <= 0} {
        error "bad input or LSB: {$vd} {$lsb}"
    }
    set code [expr {int(floor($vd / $lsb)) + 512}]
    return [expr {min(1023, max(0, $code))}]
}

# read the conversion lines of a run log
proc code_error::conversions {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*conversion\M} $line]} {
            continue
        }
        if {![regexp {^\s*conversion\s+(\d+)\s+vd_mv\s*=\s*(\S+)\s+code\s*=\s*(\S+)\s*$} $line -> index vd code]
            || ![string is double -strict $vd] || ![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "unreadable conversion line: $line"
        }
        lappend found [list $index [expr {$vd / 1000.0}] $code]
    }
    if {[llength $found] < 2} {
        error "the log holds [llength $found] conversions, at least two are needed"
    }
    set expected 1
    foreach entry [lsort -integer -index 0 $found] {
        if {[lindex $entry 0] != $expected} {
            error "conversion $expected is missing or repeated"
        }
        incr expected
    }
    return [lsort -integer -index 0 $found]
}

# worst error after start-up, and the start-up conversion's own
proc code_error::figures {text lsb} {
    set worst 0
    set startup {}
    foreach entry [conversions $text] {
        lassign $entry index vd code
        set error [expr {abs($code - [ideal $vd $lsb])}]
        if {$index == 1} {
            set startup $error
        } elseif {$error > $worst} {
            set worst $error
        }
    }
    return [list $worst $startup]
}

if {[info script] eq $::argv0} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VREF)]} {
        puts stderr "code_error: SIGNOFF_DIR and SIGNOFF_VREF must be set"
        exit 2
    }
    set handle [open [file join $env(SIGNOFF_DIR) run.log]]
    set text [read $handle]
    close $handle

    # 2 Vpp differential full scale from VREF
    set lsb [expr {2.0 * $env(SIGNOFF_VREF) / 1024}]
    lassign [code_error::figures $text $lsb] worst startup
    puts "max_error_lsb = $worst"
    puts "startup_error_lsb = $startup"
}
