# routed netlist tests

source [file join $root scripts routed_netlist.tcl]

set netlist_case [routed::slurp [file join $root tests cases flow_netlist.v]]

# a routed sar_ctrl's SPEF in the flow's form: a name map and made-up net totals
proc spef_case {} {
    set names [list q {\decisions\[0\]} net1 rst_n clk phi_t valid sample_en comp_en]
    foreach {bus width} {tested 8 pending 9 decision 9 decision_b 9 code 10} {
        for {set i 0} {$i < $width} {incr i} {
            lappend names "$bus\[$i\]"
        }
    }
    lappend names park park_b
    set totals {1 0.0021 2 0.0015 3 0.0123}
    set text "*SPEF \"ieee 1481-1999\"\n*DESIGN \"sar_ctrl\"\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n\n*NAME_MAP\n"
    set index 0
    foreach name $names {
        append text "*[incr index] $name\n"
    }
    append text "\n*PORTS\nclk I\n"
    for {set net 1} {$net <= $index} {incr net} {
        set total [expr {[dict exists $totals $net] ? [dict get $totals $net] : "0.0005"}]
        append text "\n*D_NET *$net $total\n*CONN\n*END\n"
    }
    return $text
}
set spef_case [spef_case]
set kit_case ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n.subckt sg13g2_dfrbpq_1 Q\n+ CLK D RESET_B VDD VSS\n.ends\n"

test "kit pin order, continuation lines joined" {
    set pins [routed::pin_orders $kit_case]
    same [dict get $pins sg13g2_dfrbpq_1] {Q CLK D RESET_B VDD VSS}
    same [dict get $pins sg13g2_inv_1] {Y A VDD VSS}
}

test "cells and escaped names from the Verilog" {
    set cells [routed::read_verilog $netlist_case]
    same [llength $cells] 53
    same [lindex $cells 1] {sg13g2_dfrbpq_1 {decisions[0]$_DFF_NN0_} {RESET_B rst_n D {decisions[0]} Q net1 CLK clk}}
}

test "wire capacitance from the SPEF name map, in farads" {
    set caps [routed::read_spef $spef_case]
    near [dict get $caps q] 2.1e-15 1e-20
    near [dict get $caps decisions\[0\]] 1.5e-15 1e-20
    near [dict get $caps net1] 12.3e-15 1e-20
    near [dict get $caps pending\[8\]] 0.5e-15 1e-20
    near [dict get [routed::read_spef [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF"} $spef_case]] net1] 12.3e-18 1e-23
}

test "subcircuit ports in the converter's order, one wire a net" {
    close [file tempfile path]
    set result [routed::write [routed::read_verilog $netlist_case] [routed::read_spef $spef_case] \
        [routed::pin_orders $kit_case] $path "a test case"]
    set text [routed::slurp $path]
    file delete $path
    same $result {53 56}
    set header [regsub -all {\n\+} [lindex [regexp -inline {\.subckt sar_ctrl[^\n]*(\n\+[^\n]*)*} $text] 0] ""]
    same [lrange $header 2 end] [routed::port_order]
    if {![regexp {\nx1 n_net1 clk n_decisions_0_ rst_n vdd vss sg13g2_dfrbpq_1\n} $text]} {
        error "flip-flop line not found"
    }
    if {![regexp {\ncw\d+ n_net1 vss 1.2300e-14\n} $text] || ![regexp {\ncw\d+ pending8 vss 5.0000e-16\n} $text]} {
        error "wire capacitors not found"
    }
    if {![regexp {\nx3 open_3_X clk vdd vss sg13g2_buf_1\n} $text]} {
        error "the dummy clock load's open output not found"
    }
}

test "a net without parasitics fails, and so does a wire on no cell" {
    set cells [routed::read_verilog $netlist_case]
    set caps [routed::read_spef $spef_case]
    set pins [routed::pin_orders $kit_case]
    close [file tempfile path]
    fails {routed::write $cells [dict remove $caps net1] $pins $path "a test case"} "net net1 has no routed*"
    fails {routed::write $cells [dict merge $caps {stray 1e-15}] $pins $path "a test case"} "SPEF net stray*"
    fails {routed::write $cells $caps [dict remove $pins sg13g2_inv_1] $path "a test case"} "*does not define"
    file delete -force $path
}

test "garbled or unsupported inputs fail" {
    fails {routed::read_verilog [string map {"_2_ (.A(net1)" "_2_ (.A(1'b0)"} $netlist_case]} "*tied to 1'b0*"
    fails {routed::read_verilog [string map {"endmodule" "assign valid = net1;\nendmodule"} $netlist_case]} "*assign*"
    fails {routed::read_verilog "module other (a);\nendmodule\n"} "no module sar_ctrl*"
    fails {routed::read_spef [string map {"*C_UNIT 1 PF" ""} $spef_case]} "*no *C_UNIT"
    fails {routed::read_spef [string map {"*D_NET *3 0.0123" "*D_NET *3 lots"} $spef_case]} "unreadable total*"
    fails {routed::read_spef [string map {"*D_NET *3 0.0123" "*D_NET *99 0.0123"} $spef_case]} "*not in its name map"
}
