# screen search tests

source [file join $root scripts screen.tcl]
set screen_cases [file join $root tests cases]

proc screen_case {name} {
    global screen_cases
    return [screen::read_file [file join $screen_cases $name]]
}

proc screen_branches {name} {
    return [screen::find_branches [screen::read_cell [screen_case $name] comp_outlatch]]
}

# return the nodes of one device in an edited netlist
proc screen_nodes {text name} {
    set data [screen::read_cell $text comp_outlatch]
    foreach device [dict get $data transistors] {
        if {[dict get $device name] eq $name} {
            return [dict get $device nodes]
        }
    }
    error "no device $name"
}

proc screen_open_line {text} {
    foreach line [split $text "\n"] {
        if {[string match "rscreen_open *" $line]} {
            return $line
        }
    }
    error "no open resistor"
}

# stand in for ngspice with a known threshold on each branch
proc screen_threshold {thresholds branch ohms} {
    return [expr {$ohms >= [dict get $thresholds $branch]}]
}

test "screen finds the branches by connection" {
    set found [screen_branches screen_latch.spice]
    same [dict get $found storage] hold
    same [dict get $found forward] q
    same [dict get $found n] xfbn
    same [dict get $found p] xfbp
}

test "screen finds renamed branches and both fingers" {
    set found [screen_branches screen_latch_renamed.spice]
    same [dict get $found storage] a_20_7
    same [lsort [dict get $found n]] {x12 x4}
    same [dict get $found p] x3
}

test "screen reaches the storage node through the switches of the test transistors" {
    set found [screen_branches screen_latch_switched.spice]
    same [dict get $found storage] a_20_7
    same [dict get $found forward] q
    same [dict get $found n] x4
    same [dict get $found p] x3
}

test "screen leaves the switches of the test transistors out of the open" {
    set text [screen::insert_open [screen_case screen_latch_switched.spice] comp_outlatch p 20e3]
    same [screen_open_line $text] "rscreen_open a_20_7 screen_open 20000"
    same [screen_nodes $text x3] {a_31_2 q screen_open vdd}
    same [screen_nodes $text x16] {a_9_9 a_70_1 a_20_7 vdd}
    same [screen_nodes $text x18] {a_20_7 a_70_1 a_80_3 vss}
}

test "screen fails where no feedback branch exists" {
    fails {screen_branches screen_latch_nobranch.spice} "*no n branch*"
}

test "screen fails without both test transistors" {
    set text [string map {"xmtn hold phi_tb down" "xmtn hold phi_t down"} [screen_case screen_latch.spice]]
    fails {screen::find_branches [screen::read_cell $text comp_outlatch]} "*expected one node*"
}

test "screen fails on a missing cell or file" {
    fails {screen::read_cell [screen_case screen_latch.spice] nokit_cell} "*no .subckt*"
    fails {screen::read_file [file join $screen_cases no_such_netlist.spice]} "*cannot read*"
}

test "screen puts the open in the n branch only" {
    set text [screen::insert_open [screen_case screen_latch.spice] comp_outlatch n 50e3]
    same [screen_open_line $text] "rscreen_open hold screen_open 50000"
    same [screen_nodes $text xfbn] {screen_open q nstack vss}
    same [screen_nodes $text xfbp] {hold q pstack vdd}
    same [screen_nodes $text xwn] {hold outp vss vss}
}

test "screen puts the open in the p branch only" {
    set text [screen::insert_open [screen_case screen_latch.spice] comp_outlatch p 2.2e4]
    same [screen_open_line $text] "rscreen_open hold screen_open 22000"
    same [screen_nodes $text xfbp] {screen_open q pstack vdd}
    same [screen_nodes $text xfbn] {hold q nstack vss}
}

test "screen moves the storage end of each renamed finger" {
    set text [screen::insert_open [screen_case screen_latch_renamed.spice] comp_outlatch n 1e9]
    same [screen_open_line $text] "rscreen_open a_20_7 screen_open 1e+09"
    same [screen_nodes $text x4] {screen_open a_5_3 a_44_1 vss}
    same [screen_nodes $text x12] {a_44_1 a_5_3 screen_open vss}
    same [screen_nodes $text x3] {a_31_2 q a_20_7 vdd}
    same [screen_nodes $text x17] {a_20_7 a_62_5 a_80_3 vss}
}

test "screen rejects a bad branch or resistance" {
    fails {screen::insert_open [screen_case screen_latch.spice] comp_outlatch both 50e3} "*branch must be*"
    fails {screen::insert_open [screen_case screen_latch.spice] comp_outlatch n -5} "*positive*"
}

test "screen writes the state that loads the tested branch" {
    same [screen::state_for n] 1
    same [screen::state_for p] 0
    set deck [screen::deck header.spice open.spice 1]
    if {![string match "*VOP op 0 pwl(0 0 1n 0 1.03n {vdd} 3n {vdd}*" $deck]} {
        error "state 1 is not written through outp"
    }
    set deck [screen::deck header.spice open.spice 0]
    if {![string match "*VON on 0 pwl(0 0 1n 0 1.03n {vdd} 3n {vdd}*" $deck]} {
        error "state 0 is not written through outn"
    }
}

test "screen reads ngspice output" {
    set result [screen::parse_output "noise\nscreen_run supply=1.08 written=1.0795 sampled=2.1e-05\nmore"]
    near [dict get $result supply] 1.08
    near [dict get $result written] 1.0795
    near [dict get $result sampled] 2.1e-05
}

test "screen fails on garbled or missing ngspice output" {
    fails {screen::parse_output ""} "*no screen_run*"
    fails {screen::parse_output "screen_run supply=1.2 written=1.2"} "*no screen_run*"
    fails {screen::parse_output "screen_run supply=1.2 written=1..2 sampled=0"} "*unreadable*"
    fails {screen::parse_output "screen_run supply=1.2 written=1.2 sampled=-10"} "*measure failed*"
}

test "screen decides a flip from the written state" {
    same [screen::flipped {supply 1.2 written 1.19 sampled 0.01} 1] 1
    same [screen::flipped {supply 1.2 written 1.19 sampled 1.18} 1] 0
    same [screen::flipped {supply 1.2 written 0.01 sampled 1.18} 0] 1
    same [screen::flipped {supply 1.2 written 0.01 sampled 0.02} 0] 0
    fails {screen::flipped {supply 1.2 written 0.4 sampled 0.02} 1} "*write of 1 failed*"
    fails {screen::flipped {supply 1.2 written 0.7 sampled 1.1} 0} "*write of 0 failed*"
}

# check a search result against its threshold and the bisection step
proc screen_within_step {found threshold} {
    set step [expr {exp(log($screen::high_ohms / $screen::low_ohms) / 2 ** $screen::steps)}]
    if {![string is double -strict $found] || $found < $threshold || $found > $threshold * $step} {
        error "found $found, want $threshold to [expr {$threshold * $step}]"
    }
}

test "screen search lands within one step of the threshold" {
    set flips {screen_threshold {n 37e3} n}
    screen_within_step [screen::search $flips $screen::low_ohms $screen::high_ohms $screen::steps] 37e3
}

test "screen keeps each branch's own threshold" {
    set runner {screen_threshold {n 12e3 p 30e3}}
    screen_within_step [screen::rmin_kohm $runner n] 12.0
    screen_within_step [screen::rmin_kohm $runner p] 30.0
}

test "screen reports an undetectable branch and a flip at the low end" {
    same [screen::rmin_kohm {screen_threshold {n 12e3 p 2e9}} p] 1e6
    near [screen::rmin_kohm {screen_threshold {n 10 p 30e3}} n] 1.0
}
