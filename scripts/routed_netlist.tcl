#!/usr/bin/env tclsh
# sar_ctrl routed netlist for SPICE

namespace eval routed {}

# port order of the subcircuit, as circuits/sar_adc.spice instantiates it
proc routed::port_order {} {
    set ports {clk rst_n q phi_t sample_en comp_en park park_b}
    for {set bit 7} {$bit >= 0} {incr bit -1} { lappend ports tested$bit }
    foreach bus {pending decision decision_b} {
        for {set bit 8} {$bit >= 0} {incr bit -1} { lappend ports $bus$bit }
    }
    for {set bit 9} {$bit >= 0} {incr bit -1} { lappend ports code$bit }
    lappend ports valid vdd vss
    return $ports
}

# pin order of every kit cell from its .subckt line
proc routed::pin_orders {text} {
    set pins {}
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set pins $name [regexp -all -inline {\S+} $rest]
        }
    }
    if {![dict size $pins]} {
        error "no .subckt lines in the kit's cell netlist"
    }
    return $pins
}

# drop Verilog and SPEF escapes from a name
proc routed::plain {name} {
    return [string map {\\ ""} [string trim $name]]
}

# SPICE name of a Verilog net: bus bits of ports lose their brackets
proc routed::spice_name {name ports} {
    if {[regexp {^(\w+)\[(\d+)\]$} $name -> base bit] && "$base$bit" in $ports} {
        return $base$bit
    }
    if {$name in $ports} {
        return $name
    }
    return n_[regsub -all {[^A-Za-z0-9_]} $name _]
}

# cells and their connections from the flow's structural Verilog
# Returns a list of {cell instance {pin net ...}}.
proc routed::read_verilog {text} {
    # strip comments and attributes
    regsub -all {//[^\n]*} $text "" text
    regsub -all {\(\*.*?\*\)} $text "" text
    if {![regexp {module\s+sar_ctrl\s*\((.*?)\);(.*)endmodule} $text -> header body]} {
        error "no module sar_ctrl in the netlist"
    }
    if {[regexp {\massign\M} $body]} {
        error "the netlist has assign statements, which this script does not carry"
    }
    set cells {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(input|output|inout|wire)\M} $statement]} continue
        # an escaped instance name ends at the first blank
        if {![regexp {^(\w+)\s+(\\\S+|\w+)\s*\((.*)\)$} $statement -> cell instance connections]} {
            error "unreadable statement: [string range $statement 0 80]"
        }
        set pins {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $connections] {
            if {$net eq ""} continue
            if {[regexp {'} $net] || [regexp {[{}]} $net]} {
                error "pin $pin of $instance is tied to $net, which the flow should have tied with a cell"
            }
            dict set pins $pin [plain $net]
        }
        lappend cells [list $cell [plain $instance] $pins]
    }
    if {![llength $cells]} {
        error "the netlist has no cells"
    }
    return $cells
}

# routed capacitance of each net from the SPEF, in farads
proc routed::read_spef {text} {
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)} $text -> scale unit]} {
        error "the SPEF has no *C_UNIT"
    }
    set factor [dict get {PF 1e-12 FF 1e-15 NF 1e-9} [string toupper $unit]]
    set factor [expr {$scale * $factor}]
    set map {}
    set caps {}
    set section ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match *NAME_MAP $line]} {
            set section map
            continue
        }
        if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> net total]} {
            set section ""
            if {[string match {\*[0-9]*} $net]} {
                if {![dict exists $map $net]} {
                    error "SPEF net $net is not in its name map"
                }
                set net [dict get $map $net]
            }
            set net [plain $net]
            if {![string is double -strict $total]} {
                error "unreadable total capacitance of $net: $total"
            }
            if {[dict exists $caps $net]} {
                error "the SPEF holds net $net twice"
            }
            dict set caps $net [expr {$total * $factor}]
            continue
        }
        if {$section eq "map"} {
            if {[regexp {^(\*\d+)\s+(\S+)$} $line -> index name]} {
                dict set map $index $name
            } elseif {[string match {\**} $line]} {
                set section ""
            }
        }
    }
    if {![dict size $caps]} {
        error "the SPEF has no nets"
    }
    return $caps
}

# write the subcircuit with one wire capacitor per routed net
proc routed::write {cells caps pin_orders path source} {
    set ports [port_order]
    set lines {}
    set nets {}
    foreach entry $cells {
        lassign $entry cell instance pins
        if {![dict exists $pin_orders $cell]} {
            error "cell $instance is $cell, which the kit's SPICE does not define"
        }
        set nodes {}
        foreach pin [dict get $pin_orders $cell] {
            switch -- $pin {
                VDD { lappend nodes vdd }
                VSS { lappend nodes vss }
                default {
                    if {[dict exists $pins $pin]} {
                        set net [dict get $pins $pin]
                        set node [spice_name $net $ports]
                        dict set nets $net $node
                        lappend nodes $node
                    } elseif {$pin in {X Y Q Q_N L_HI L_LO}} {
                        lappend nodes open_[llength $lines]_$pin
                    } else {
                        error "input $pin of $instance ($cell) is not connected"
                    }
                }
            }
        }
        foreach pin [dict keys $pins] {
            if {$pin ni [dict get $pin_orders $cell]} {
                error "pin $pin of $instance is not a pin of $cell"
            }
        }
        lappend lines "x[llength $lines] [join $nodes] $cell"
    }

    # every net on a cell must have its wire, and every wire a net
    set wires {}
    foreach net [lsort [dict keys $nets]] {
        if {![dict exists $caps $net]} {
            error "net $net has no routed capacitance in the SPEF"
        }
        lappend wires "cw[llength $wires] [dict get $nets $net] vss [format %.4e [dict get $caps $net]]"
    }
    foreach net [dict keys $caps] {
        if {![dict exists $nets $net]} {
            error "SPEF net $net is on no cell of the netlist"
        }
    }
    foreach port [lrange $ports 0 end-2] {
        if {$port ni [dict values $nets]} {
            error "port $port reaches no cell"
        }
    }

    set handle [open $path w]
    puts $handle "* sar_ctrl routed on sg13g2_stdcell"
    puts $handle "* Written by scripts/routed_netlist.tcl from $source. Each net carries its"
    puts $handle "* routed wire capacitance from the flow's SPEF, coupling included, as one"
    puts $handle "* capacitor to vss. Fill cells are left out. The kit's cells are supplied by name."
    puts $handle ""
    puts $handle ".subckt sar_ctrl [join [lrange $ports 0 5]]"
    foreach {first last} {6 7 8 15 16 24 25 33 34 42 43 52 53 55} {
        puts $handle "+ [join [lrange $ports $first $last]]"
    }
    puts $handle ""
    puts $handle [join $lines \n]
    puts $handle ""
    puts $handle "* routed wires"
    puts $handle [join $wires \n]
    puts $handle ""
    puts $handle ".ends sar_ctrl"
    close $handle
    return [list [llength $lines] [llength $wires]]
}

proc routed::slurp {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/routed_netlist.tcl WORK_FOLDER OUTPUT"
        exit 2
    }
    lassign $argv work path
    set results [file join $work results ihp-sg13g2 sar_ctrl intrip]
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {[catch {
        set cells [routed::read_verilog [routed::slurp [file join $results 6_final.v]]]
        set caps [routed::read_spef [routed::slurp [file join $results 6_final.spef]]]
        lassign [routed::write $cells $caps [routed::pin_orders [routed::slurp $kit]] $path \
            "the flow's 6_final.v and 6_final.spef"] count wires
    } message]} {
        puts stderr "routed_netlist: $message"
        exit 1
    }
    set total 0.0
    dict for {net cap} $caps { set total [expr {$total + $cap}] }
    puts "routed_netlist: $count cells, $wires wires, [format %.1f [expr {$total * 1e15}]] fF of wire"
    puts "wrote $path"
}
