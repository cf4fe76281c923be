#!/usr/bin/env tclsh
# intrip measurement tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0
set missed {}

# record one case
proc test {name body} {
    global passed failed
    if {[catch {uplevel #0 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

# compare two numbers within a tolerance
proc near {got want {tolerance 1e-9}} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        error "got $got, want $want (within $tolerance)"
    }
}

proc same {got want} {
    if {$got ne $want} {
        error "got {$got}, want {$want}"
    }
}

# expect a script to raise an error
proc fails {body {pattern *}} {
    if {![catch {uplevel 1 $body} message]} {
        error "expected an error, got {$message}"
    }
    if {![string match $pattern $message]} {
        error "error {$message} does not match {$pattern}"
    }
}

# run every test file
foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    puts "== [file tail $file]"
    source $file
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
