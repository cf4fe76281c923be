# late decision tests

source [file join $root scripts late_decision.tcl]

proc late_case {name} {
    return [late_decision::read_file [file join $::root tests cases late_decision_$name.log]]
}

# swap one line of a log for another
proc late_edit {text old new} {
    set count [regsub -line "^[string map {. \\.} $old]\$" $text $new text]
    if {$count != 1} {
        error "no line {$old} in the case"
    }
    return $text
}

test "late decision: q rising after the capture edge, decision 1, code 512" {
    set result [late_decision::parse [late_case rise]]
    same [late_decision::edge_ps $result] 120
    set verdict [late_decision::judge $result]
    same [dict get $verdict p8] 0
    same [dict get $verdict n8] 1
    same [dict get $verdict splits] 0
    same [dict get $verdict ideal] 512
    same [dict get $verdict error] 0
}

test "late decision: q falling before the capture edge, decision 0, code 511" {
    set result [late_decision::parse [late_case fall]]
    same [late_decision::edge_ps $result] -232
    set verdict [late_decision::judge $result]
    same [dict get $verdict p8] 1
    same [dict get $verdict n8] 0
    same [dict get $verdict splits] 0
    same [dict get $verdict ideal] 511
    same [dict get $verdict error] 0
}

test "late decision: both plates high on a decided bit is a split" {
    set text [late_edit [late_case rise] "late step 3 bp = 240" "late step 3 bp = 496"]
    same [dict get [late_decision::judge [late_decision::parse $text]] splits] 1
    set text [late_edit [late_case fall] "late step 9 bn = 255" "late step 9 bn = 254"]
    same [dict get [late_decision::judge [late_decision::parse $text]] splits] 1
}

test "late decision: bit 7 high on both plates is no split under test, one once decided" {
    set result [late_decision::parse [late_case rise]]
    same [expr {[dict get $result steps 0 bp] & [dict get $result steps 0 bn] & 128}] 128
    same [dict get [late_decision::judge $result] splits] 0
    set text [late_edit [late_case rise] "late step 1 bn = 320" "late step 1 bn = 448"]
    same [dict get [late_decision::judge [late_decision::parse $text]] splits] 1
}

test "late decision: no q edge in T2 reads as none" {
    set text [late_edit [late_case rise] "late q_edge_s = 1.05146E-07" "late q_edge_s = none"]
    same [late_decision::edge_ps [late_decision::parse $text]] none
}

test "late decision: code error against the decision taken, both signs" {
    set text [late_edit [late_case rise] "late code 2 = 512" "late code 2 = 514"]
    same [dict get [late_decision::judge [late_decision::parse $text]] error] 2
    set text [late_edit [late_case fall] "late code 2 = 511" "late code 2 = 509"]
    same [dict get [late_decision::judge [late_decision::parse $text]] error] 2
}

test "late decision: a code whose top bit differs from the arrays counts as a split" {
    set text [late_edit [late_case rise] "late code 2 = 512" "late code 2 = 511"]
    set verdict [late_decision::judge [late_decision::parse $text]]
    same [dict get $verdict splits] 1
    same [dict get $verdict error] 1
}

test "late decision: overdrive is measured from each preset's own trip point" {
    set results [list [late_decision::parse [late_case rise]] [late_decision::parse [late_case fall]]]
    set rows [late_decision::rows {1000e-6 -1000e-6} $results]
    near [dict get [lindex $rows 0] overdrive_uv] 234.5 1e-6
    near [dict get [lindex $rows 1] overdrive_uv] -234.5 1e-6
}

test "late decision: figures pick the worst row in either order" {
    set good [dict create splits 0 error 0 edge_ps -232]
    set bad [dict create splits 2 error 3 edge_ps 120]
    foreach rows [list [list $good $bad] [list $bad $good]] {
        set figures [late_decision::figures $rows]
        same [dict get $figures splits] 2
        same [dict get $figures worst_error_lsb] 3
        same [dict get $figures latest_edge_ps] 120
    }
    fails {late_decision::figures {}} "*no frame*"
}

test "late decision: search converges on a latch law, trip on either side of zero" {
    foreach trip {1.234e-3 -0.567e-3} {
        set latch_law [list apply {{volts trip} {
            list [expr {$volts > $trip}] [expr {1e-9 + 0.2e-9 * log(1e-2 / abs($volts - $trip))}]
        }}]
        lassign [{*}$latch_law -4e-3 $trip] low_decision low_s
        lassign [{*}$latch_law 4e-3 $trip] high_decision high_s
        set bracket [late_decision::new_bracket -4e-3 $low_s 4e-3 $high_s]
        for {set step 0} {$step < 5} {incr step} {
            set volts [late_decision::estimate $bracket]
            lassign [{*}$latch_law $volts $trip] decision latch_s
            set bracket [late_decision::narrow $bracket $volts $decision $latch_s]
        }
        near [late_decision::trip $bracket] $trip 1e-7
    }
}

test "late decision: a decision outside its bracket fails" {
    set bracket [late_decision::new_bracket -1e-3 1.2e-9 1e-3 1.2e-9]
    fails {late_decision::narrow $bracket -2e-3 1 1.5e-9} "*outside*"
    fails {late_decision::narrow $bracket 2e-3 0 1.5e-9} "*outside*"
}

test "late decision: an unresolved latch ends the search at that input" {
    set bracket [late_decision::new_bracket -1e-3 1.2e-9 1e-3 1.2e-9]
    set bracket [late_decision::narrow $bracket 2e-7 none 0]
    near [late_decision::trip $bracket] 2e-7 1e-12
    near [dict get $bracket low] -1e-3 1e-12
    near [dict get $bracket high] 1e-3 1e-12
    fails {late_decision::narrow $bracket 2e-3 none 0} "*outside*"
}

test "late decision: a missing line fails" {
    set text [late_edit [late_case rise] "late latch = 1 1.04512E-07" ""]
    fails {late_decision::parse $text} "*no latch*"
    set text [late_edit [late_case rise] "late step 6 bn = 258" ""]
    fails {late_decision::judge [late_decision::parse $text]} "*step 6 has no bn*"
    set text [late_edit [late_case fall] "late code 2 = 511" ""]
    fails {late_decision::judge [late_decision::parse $text]} "*no code*"
    fails {late_decision::parse ""} "*no vdiff_uv*"
}

test "late decision: a garbled or unmeasured line fails" {
    set text [late_edit [late_case rise] "late code 2 = 512" "late code 2 = 5x2"]
    fails {late_decision::parse $text} "*unmeasured code*"
    set text [late_edit [late_case rise] "late code 2 = 512" "late code 2 = none"]
    fails {late_decision::parse $text} "*unmeasured code*"
    set text [late_edit [late_case rise] "late step 4 bn = 264" "late step 4 bn = -1"]
    fails {late_decision::parse $text} "*unmeasured*"
    set text [late_edit [late_case rise] "late q_t2 = 1.07995" "late q_t2 = high"]
    fails {late_decision::parse $text} "*unreadable*"
    set text [late_edit [late_case rise] "late latch = 1 1.04512E-07" "late latch = 2 1.04512E-07"]
    fails {late_decision::parse $text} "*unreadable*"
}

test "late decision: an ngspice error other than a failed measure fails" {
    set text "Error: no such vector v(xadc.q)\n[late_case rise]"
    fails {late_decision::parse $text} "*ngspice reported*"
}

test "late decision: the deck carries the input's sign and the preset" {
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set text [late_decision::deck header.spice cells.spice -1.5e-5 1 1.075e-7]
    same [regexp -line {^\.param vdiff=-1\.5000000000e-05 preset=1 stop=1\.0750e-07$} $text] 1
}
