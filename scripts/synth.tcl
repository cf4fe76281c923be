# sar_ctrl gate netlist

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cell_spice [file join $kit spice sg13g2_stdcell.spice]
set build [file join $root build]
set json_file [file join $build sar_ctrl_gates.json]
set spice_file [file join $build sar_ctrl_gates.spice]

# cells the OpenROAD platform keeps out of synthesis
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

# port order of the subcircuit, shared with the d_cosim view
proc port_order {} {
    set ports {clk rst_n q phi_t sample_en comp_en}
    foreach bus {dac_p dac_n} {
        for {set bit 8} {$bit >= 0} {incr bit -1} { lappend ports $bus$bit }
    }
    for {set bit 9} {$bit >= 0} {incr bit -1} { lappend ports code$bit }
    lappend ports valid vdd vss
    return $ports
}

# read the pin order of every kit cell from its .subckt line
proc read_pin_orders {path} {
    set pins {}
    set handle [open $path]
    set line ""
    while {[gets $handle next] >= 0} {
        if {[string match +* $next]} {
            append line " [string range $next 1 end]"
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set pins $name $rest
        }
        set line $next
    }
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
        dict set pins $name $rest
    }
    close $handle
    if {[dict size $pins] == 0} {
        error "no .subckt lines in $path"
    }
    return $pins
}

# map Yosys bit numbers to SPICE net names
proc name_nets {module} {
    set names {}
    set used {}
    dict for {port info} [dict get $module ports] {
        set bits [dict get $info bits]
        set width [llength $bits]
        for {set index 0} {$index < $width} {incr index} {
            set name [expr {$width > 1 ? "$port$index" : $port}]
            set bit [lindex $bits $index]
            if {[dict exists $names $bit]} {
                error "port bit $name shares net [dict get $names $bit]; insbuf must separate them"
            }
            dict set names $bit $name
            dict set used $name 1
        }
    }
    dict for {net info} [dict get $module netnames] {
        if {[dict get $info hide_name]} continue
        set bits [dict get $info bits]
        set width [llength $bits]
        set base [regsub -all {[^A-Za-z0-9_]} $net _]
        for {set index 0} {$index < $width} {incr index} {
            set bit [lindex $bits $index]
            if {[dict exists $names $bit] || ![string is integer -strict $bit]} continue
            set name [expr {$width > 1 ? "$base$index" : $base}]
            if {[dict exists $used $name]} continue
            dict set names $bit $name
            dict set used $name 1
        }
    }
    return $names
}

proc net_of {names bit} {
    if {![string is integer -strict $bit]} {
        error "constant $bit left on a cell pin; hilomap should have tied it"
    }
    if {![dict exists $names $bit]} {
        return n$bit
    }
    return [dict get $names $bit]
}

# write the subcircuit with a first-estimate clock tree
# Every net that reaches a flip-flop clock pin is split into leaves of at most
# leaf_size sinks, each driven by its own buffer, because the flow's clock tree
# is not built yet and its buffers belong in the power figure.
proc write_gates {module pins path} {
    set leaf_size 12
    set names [name_nets $module]
    set instances {}
    set clock_sinks {}

    dict for {cell info} [dict get $module cells] {
        set type [dict get $info type]
        if {![dict exists $pins $type]} {
            error "cell $cell is $type, which the kit's SPICE does not define"
        }
        set connections [dict get $info connections]
        set nets {}
        foreach pin [dict get $pins $type] {
            switch -- $pin {
                VDD { lappend nets vdd }
                VSS { lappend nets vss }
                default {
                    if {[dict exists $connections $pin]} {
                        set bits [dict get $connections $pin]
                        if {[llength $bits] != 1} {
                            error "pin $pin of $cell has [llength $bits] bits"
                        }
                        set net [net_of $names [lindex $bits 0]]
                    } elseif {[dict get $info port_directions $pin] eq "output"} {
                        set net open_[llength $instances]_$pin
                    } else {
                        error "input $pin of $cell ($type) is not connected"
                    }
                    lappend nets $net
                }
            }
        }
        set index [llength $instances]
        lappend instances [list $type $nets]
        if {[string match sg13g2_*df* $type]} {
            set position [lsearch -exact [dict get $pins $type] CLK]
            dict lappend clock_sinks [lindex $nets $position] [list $index $position]
        }
    }

    # name the inverted clock for the falling-edge flip-flops
    set renamed {}
    set inverted 0
    foreach clock [dict keys $clock_sinks] {
        if {$clock eq "clk"} continue
        set name [expr {$inverted ? "clk_b$inverted" : "clk_b"}]
        incr inverted
        dict set renamed $clock $name
    }
    for {set index 0} {$index < [llength $instances]} {incr index} {
        set nets [lindex $instances $index 1]
        for {set position 0} {$position < [llength $nets]} {incr position} {
            set net [lindex $nets $position]
            if {[dict exists $renamed $net]} {
                lset instances $index 1 $position [dict get $renamed $net]
            }
        }
    }
    set named_sinks {}
    dict for {clock sinks} $clock_sinks {
        if {[dict exists $renamed $clock]} { set clock [dict get $renamed $clock] }
        dict set named_sinks $clock $sinks
    }

    # route every clock net through its own leaf buffers
    set tree {}
    set buffers 0
    dict for {clock sinks} $named_sinks {
        set leaves {}
        set driver $clock
        if {$clock eq "clk"} {
            lappend tree [list sg13g2_buf_4 [list clk_root clk vdd vss]]
            set driver clk_root
            incr buffers
        }
        set leaf 0
        for {set first 0} {$first < [llength $sinks]} {incr first $leaf_size} {
            set leaf_net ${clock}_leaf$leaf
            lappend tree [list sg13g2_buf_2 [list $leaf_net $driver vdd vss]]
            incr buffers
            foreach sink [lrange $sinks $first [expr {$first + $leaf_size - 1}]] {
                lassign $sink index position
                set instance [lindex $instances $index]
                lset instance 1 $position $leaf_net
                lset instances $index $instance
            }
            incr leaf
        }
    }

    # move other loads of clk (the clock inverter) onto the root
    for {set index 0} {$index < [llength $instances]} {incr index} {
        lassign [lindex $instances $index] type nets
        set position [lsearch -exact [dict get $pins $type] A]
        if {$position >= 0 && [lindex $nets $position] eq "clk"} {
            lset instances $index 1 $position clk_root
        }
    }

    set handle [open $path w]
    puts $handle "* sar_ctrl on sg13g2_stdcell"
    puts $handle "* Written by scripts/synth.tcl from rtl/sar_ctrl.sv. The clock is buffered in"
    puts $handle "* leaves of at most $leaf_size flip-flops under one root buffer, a first"
    puts $handle "* estimate of the flow's clock tree. The kit's cells are supplied by name."
    puts $handle ""
    set ports [port_order]
    puts $handle ".subckt sar_ctrl [join [lrange $ports 0 5]]"
    foreach {first last} {6 14 15 23 24 33 34 36} {
        puts $handle "+ [join [lrange $ports $first $last]]"
    }
    puts $handle ""
    set count 0
    foreach instance [concat $tree $instances] {
        lassign $instance type nets
        puts $handle "x[incr count] [join $nets] $type"
    }
    puts $handle ""
    puts $handle ".ends sar_ctrl"
    close $handle

    return [list [llength $instances] $buffers]
}

# check that the netlist's ports are the subcircuit's
proc check_ports {module} {
    set found {}
    dict for {port info} [dict get $module ports] {
        set width [llength [dict get $info bits]]
        if {$width == 1} {
            lappend found $port
        } else {
            for {set index 0} {$index < $width} {incr index} { lappend found $port$index }
        }
    }
    set wanted [lrange [port_order] 0 end-2]
    if {[lsort $found] ne [lsort $wanted]} {
        error "netlist ports {[lsort $found]} differ from {[lsort $wanted]}"
    }
}

if {![llength [info commands yosys]]} {
    error "run this script with yosys -c"
}

# synthesise and map
file mkdir $build
puts "synth: reading and mapping rtl/sar_ctrl.sv"

set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

yosys read_liberty -lib $liberty
yosys read_slang [file join $root rtl sar_ctrl.sv] --top sar_ctrl
yosys synth -top sar_ctrl -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys opt_merge
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert
yosys tee -o [file join $build sar_ctrl_gates.stat] stat -liberty $liberty
yosys write_json $json_file

# convert to SPICE
puts "synth: converting the netlist to SPICE"
set handle [open $json_file]
set design [json::json2dict [read $handle]]
close $handle
set module [dict get $design modules sar_ctrl]
check_ports $module
lassign [write_gates $module [read_pin_orders $cell_spice] $spice_file] cells buffers

set registers 0
set histogram {}
dict for {cell info} [dict get $module cells] {
    set type [dict get $info type]
    dict incr histogram $type
    if {[string match sg13g2_*df* $type]} { incr registers }
}
puts "sar_ctrl: $cells cells, $registers registers, $buffers clock buffers added"
dict for {type number} [lsort -stride 2 $histogram] {
    puts [format "  %-20s %3d" $type $number]
}
puts "wrote $spice_file"
