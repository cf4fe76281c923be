# flow report tests

source [file join $root scripts flow.tcl]

proc case_text {name} {
    return [flow::slurp [file join $::root tests cases $name]]
}

test "one corner's slacks, setup from max and hold from min" {
    same [flow::corner_slacks [case_text flow_slow.rpt]] {slow -0.2350 0.3166}
    same [flow::corner_slacks [case_text flow_fast.rpt]] {fast 0.0846 0.1209}
}

test "worst slack over both corners in either order" {
    set slow [case_text flow_slow.rpt]
    set fast [case_text flow_fast.rpt]
    same [flow::worst_slacks [list $slow $fast]] {-0.2350 0.1209}
    same [flow::worst_slacks [list $fast $slow]] {-0.2350 0.1209}
}

test "setup and hold each take their own worst corner" {
    set slow "corner slow\nunannotated nets 0\nworst slack max 0.5\nworst slack min -0.02\n"
    set fast "corner fast\nunannotated nets 0\nworst slack max -0.1\nworst slack min 0.3\n"
    same [flow::worst_slacks [list $slow $fast]] {-0.1 -0.02}
    same [flow::worst_slacks [list $fast $slow]] {-0.1 -0.02}
}

test "unconstrained or garbled slack fails" {
    fails {flow::corner_slacks [case_text flow_unconstrained.rpt]} "unreadable slack*"
    fails {flow::corner_slacks "corner slow\nunannotated nets 0\nworst slack max 0.1x\nworst slack min 0.2\n"} "unreadable slack*"
    fails {flow::corner_slacks "corner slow\nunannotated nets 0\nworst slack max 0.1\nworst slack max 0.1\nworst slack min 0.2\n"} "*repeats*"
    fails {flow::corner_slacks "corner slow\nunannotated nets 0\nworst slack max 0.1\nWarning: no paths\nworst slack min 0.2\n"} "unexpected line*"
}

test "missing slack or corner fails" {
    fails {flow::corner_slacks "corner slow\nunannotated nets 0\nworst slack max 0.1\n"} "*no hold line"
    fails {flow::corner_slacks ""} "*no corner line"
    fails {flow::slurp [file join $root tests cases flow_nothing.rpt]} "missing file*"
}

test "nets without parasitics fail" {
    fails {flow::corner_slacks [case_text flow_unannotated.rpt]} "3 nets at corner fast*"
}

test "both corners are needed, each once" {
    set slow [case_text flow_slow.rpt]
    set fast [case_text flow_fast.rpt]
    fails {flow::worst_slacks [list $slow]} "*not {fast slow}"
    fails {flow::worst_slacks [list $slow $slow]} "*twice"
    fails {flow::worst_slacks [list $slow [string map {fast nokit} $fast]]} "*not {fast slow}"
}

test "route violations after the last iteration" {
    same [flow::route_violations [case_text flow_route.json]] 4
}

test "unfinished or garbled route metrics fail" {
    fails {flow::route_violations [case_text flow_route_unfinished.json]} "*no detailedroute__route__drc_errors"
    fails {flow::route_violations "\{\"detailedroute__route__drc_errors\": \"many\"\}"} "unreadable*"
    fails {flow::route_violations "\{\"detailedroute__route__drc_errors\": 4"} "unreadable route metrics*"
}

test "command fails without a work folder" {
    set saved [array get env]
    unset -nocomplain env(SIGNOFF_DIR)
    set status [catch {exec tclsh [file join $root scripts flow.tcl] 2>@1} output]
    array set env $saved
    if {!$status} {
        error "expected a failure, got {$output}"
    }
}
