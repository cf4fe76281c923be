# device-voltage term generator tests

source [file join $root scripts gen_stress.tcl]
set stress_cases [file join $root tests cases]

proc stress_devices {placement} {
    global stress_cases
    return [stress::devices [file join $stress_cases $placement] \
        [list [file join $stress_cases stress_blocks.spice]]]
}

# compare with a list written over several lines
proc same_list {got want} {
    same $got [lrange $want 0 end]
}

# the fragment's lines that begin with a prefix
proc stress_lines {text prefix} {
    set found {}
    foreach line [split $text \n] {
        if {[string first $prefix $line] == 0} {
            lappend found $line
        }
    }
    return $found
}

test "stress finds each device of the blocks with its nets from the top" {
    same_list [stress_devices stress_placement.sp] {
        {bootstrap_switch xfe.xsw xmn5 xfe.xsw.g vdd xfe.xsw.g1}
        {bootstrap_switch xfe.xsw xmsw top xfe.xsw.g inp}
        {comp_input xfe.xin xmps xfe.xin.sb sample vdd}
        {comp_input xfe.xin xmn5 xfe.xin.g vdd xfe.xin.g1}
        {cdac_driver xdr xmpo b d vref}
        {clock_gen xck xmn sample clk 0}
    }
}

test "stress writes gate terms by block and channel terms with each cascode first" {
    set text [stress::fragment [stress_devices stress_placement.sp]]
    same_list [stress_lines $text "let stress\["] {
        {let stress[0] = vecmax(abs(v(vdd) - v(xfe.xsw.g1)))}
        {let stress[1] = vecmax(abs(v(vdd) - v(xfe.xsw.g)))}
        {let stress[2] = vecmax(abs(v(xfe.xsw.g) - v(inp)))}
        {let stress[3] = vecmax(abs(v(xfe.xsw.g) - v(top)))}
        {let stress[4] = vecmax(abs(v(sample) - v(vdd)))}
        {let stress[5] = vecmax(abs(v(sample) - v(xfe.xin.sb)))}
        {let stress[6] = vecmax(abs(v(vdd) - v(xfe.xin.g1)))}
        {let stress[7] = vecmax(abs(v(vdd) - v(xfe.xin.g)))}
        {let stress[8] = vecmax(abs(v(d) - v(vref)))}
        {let stress[9] = vecmax(abs(v(d) - v(b)))}
        {let stress[10] = vecmax(abs(v(clk)))}
        {let stress[11] = vecmax(abs(v(clk) - v(sample)))}
        {let stress[12] = vecmax(abs(v(xfe.xsw.g) - v(xfe.xsw.g1)))}
        {let stress[13] = vecmax(abs(v(top) - v(inp)))}
        {let stress[14] = vecmax(abs(v(xfe.xin.g) - v(xfe.xin.g1)))}
        {let stress[15] = vecmax(abs(v(xfe.xin.sb) - v(vdd)))}
        {let stress[16] = vecmax(abs(v(b) - v(vref)))}
        {let stress[17] = vecmax(abs(v(sample)))}
    }
    same [stress_lines $text "let stress ="] {{let stress = vector(18) * 0}}
}

test "stress reduces each block's own terms to its figures" {
    set text [stress::fragment [stress_devices stress_placement.sp]]
    same_list [stress_lines $text "let boot_"] {
        {let boot_gate = vecmax(stress[0,3])}
        {let boot_cascode = vecmax(stress[12,12])}
    }
    same_list [stress_lines $text "let input_"] {
        {let input_gate = vecmax(stress[4,7])}
        {let input_cascode = vecmax(stress[14,14])}
    }
    same [stress_lines $text "let soa"] {{let soa = vecmax(stress)}}
    same [stress_lines $text "  if term gt"] {{  if term gt 1.32} {  if term gt 1.5}}
}

test "stress names the terms in the order of their values" {
    set text [stress::fragment [stress_devices stress_placement.sp]]
    set loops [stress_lines [join [stress::logical_lines $text] \n] "foreach"]
    same_list [lrange [lindex $loops 0] 2 end] {
        xfe.xsw.xmn5.vgs xfe.xsw.xmn5.vgd xfe.xsw.xmsw.vgs xfe.xsw.xmsw.vgd
        xfe.xin.xmps.vgs xfe.xin.xmps.vgd xfe.xin.xmn5.vgs xfe.xin.xmn5.vgd
        xdr.xmpo.vgs xdr.xmpo.vgd xck.xmn.vgs xck.xmn.vgd
    }
    same_list [lrange [lindex $loops 1] 2 end] {
        xfe.xsw.xmn5.vds xfe.xsw.xmsw.vds xfe.xin.xmn5.vds xfe.xin.xmps.vds xdr.xmpo.vds xck.xmn.vds
    }
}

test "stress saves each net of the terms once" {
    set text [stress::fragment [stress_devices stress_placement.sp]]
    same_list [stress_lines $text ".save"] {
        {.save v(xfe.xsw.g) v(vdd) v(xfe.xsw.g1) v(top) v(inp) v(xfe.xin.sb) v(sample) v(xfe.xin.g)}
        {.save v(xfe.xin.g1) v(b) v(d) v(vref) v(clk)}
    }
}

test "stress fails on a subcircuit placed with the wrong number of nets" {
    fails {stress_devices stress_placement_short.sp} "*xfe places frontend with 4 nets for 5 ports*"
}

test "stress fails on a missing netlist" {
    fails {stress_devices stress_placement_missing.sp} "*cannot read netlist*"
    fails {stress::devices [file join $stress_cases stress_placement.sp] \
        [list [file join $stress_cases stress_blocks_missing.spice]]} "*cannot read netlist*"
}

test "stress fails where a block is not placed" {
    fails {stress_devices stress_placement_partial.sp} "*no device of clock_gen*"
}
