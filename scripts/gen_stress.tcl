#!/usr/bin/env tclsh
# Device-voltage terms of the sampling network

namespace eval stress {
    variable blocks {bootstrap_switch comp_input cdac_driver clock_gen}
    variable parents {sar_adc}
    variable cascodes {bootstrap_switch xmn5 comp_input xmn5}
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}
    variable gate_limit 1.32
    variable channel_limit 1.5
}

# read a whole file
proc stress::read_file {path} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# split netlist text into logical lines
# Comments go before continuations are joined, so a commented line never swallows the next.
proc stress::logical_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        regsub {;.*$} $line {} line
        regsub {(^|\s)\$(\s.*)?$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation with no line before it: $line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# words of a line up to its first parameter
proc stress::nodes_of {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        lappend words [string tolower $word]
    }
    return $words
}

# split an instance line into name, nets and the subcircuit it places
proc stress::instance {line} {
    set words [nodes_of $line]
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
}

# read every subcircuit in the netlists
proc stress::read_subcircuits {paths} {
    set subcircuits [dict create]
    foreach path $paths {
        set name ""
        foreach line [logical_lines [read_file $path]] {
            set words [nodes_of $line]
            set keyword [lindex $words 0]
            if {$keyword eq ".subckt"} {
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
                set body {}
            } elseif {$keyword eq ".ends" && $name ne ""} {
                dict set subcircuits $name [dict create ports $ports body $body]
                set name ""
            } elseif {$name ne "" && [string match x* $keyword]} {
                lappend body $line
            }
        }
        if {$name ne ""} {
            error "subcircuit $name in $path has no .ends"
        }
    }
    return $subcircuits
}

# a net of a subcircuit, as ngspice names it from the top
proc stress::net_name {net prefix map} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    if {$net in {0 gnd}} {
        return 0
    }
    return $prefix$net
}

# walk the hierarchy and collect every MOS device of the blocks
# Each device is {block instance device drain gate source}.
proc stress::collect {lines prefix map cell subcircuits} {
    variable blocks
    variable mos_models
    set devices {}
    foreach line $lines {
        if {![string match -nocase x* $line]} {
            continue
        }
        lassign [instance $line] name nets model
        if {$model in $mos_models} {
            if {[llength $nets] != 4} {
                error "$prefix$name has [llength $nets] nets, a MOS device has 4"
            }
            if {$cell in $blocks} {
                lassign $nets drain gate source
                lappend devices [list $cell [string trimright $prefix .] $name \
                    [net_name $drain $prefix $map] [net_name $gate $prefix $map] \
                    [net_name $source $prefix $map]]
            }
            continue
        }
        if {![dict exists $subcircuits $model]} {
            continue
        }
        set ports [dict get $subcircuits $model ports]
        if {[llength $ports] != [llength $nets]} {
            error "$prefix$name places $model with [llength $nets] nets for [llength $ports] ports"
        }
        set inner [dict create]
        foreach port $ports net $nets {
            dict set inner $port [net_name $net $prefix $map]
        }
        lappend devices {*}[collect [dict get $subcircuits $model body] $prefix$name. $inner \
            $model $subcircuits]
    }
    return $devices
}

# every MOS device of the blocks in a placement
proc stress::devices {placement netlists} {
    variable blocks
    set subcircuits [read_subcircuits $netlists]
    foreach block $blocks {
        if {![dict exists $subcircuits $block]} {
            error "no subcircuit $block in the netlists"
        }
    }
    set devices [collect [logical_lines [read_file $placement]] "" [dict create] "" $subcircuits]
    foreach block $blocks {
        if {[lsearch -index 0 -exact $devices $block] < 0} {
            error "no device of $block in the placement $placement"
        }
    }
    return $devices
}

# largest magnitude of the difference of two nets over the run
proc stress::term {plus minus} {
    if {$plus eq $minus} {
        return ""
    }
    if {$minus eq "0"} {
        return "vecmax(abs(v($plus)))"
    }
    if {$plus eq "0"} {
        return "vecmax(abs(v($minus)))"
    }
    return "vecmax(abs(v($plus) - v($minus)))"
}

# lay out the terms: gate terms by block, then channel terms with each cascode first
# Each term is {name expression}, and ranges gives each block's first and last index.
proc stress::terms {devices} {
    variable blocks
    variable cascodes
    set gate {}
    set channel {}
    set ranges [dict create]
    foreach block $blocks {
        set first [llength $gate]
        foreach device $devices {
            lassign $device cell path name drain gate_net source
            if {$cell ne $block} {
                continue
            }
            foreach {kind plus minus} [list vgs $gate_net $source vgd $gate_net $drain] {
                set expression [term $plus $minus]
                if {$expression ne ""} {
                    lappend gate [list $path.$name.$kind $expression]
                }
            }
        }
        dict set ranges $block gate [list $first [expr {[llength $gate] - 1}]]
    }
    foreach block $blocks {
        set cascode [expr {[dict exists $cascodes $block] ? [dict get $cascodes $block] : ""}]
        set first_devices {}
        set other_devices {}
        foreach device $devices {
            if {[lindex $device 0] ne $block} {
                continue
            }
            if {[lindex $device 2] eq $cascode} {
                lappend first_devices $device
            } else {
                lappend other_devices $device
            }
        }
        set first [llength $channel]
        set cascode_last -1
        foreach device [concat $first_devices $other_devices] {
            lassign $device cell path name drain gate_net source
            set expression [term $drain $source]
            if {$expression ne ""} {
                lappend channel [list $path.$name.vds $expression]
                if {$device in $first_devices} {
                    set cascode_last [expr {[llength $channel] - 1}]
                }
            }
        }
        dict set ranges $block cascode [list $first $cascode_last]
    }
    return [list $gate $channel $ranges]
}

# write the control fragment
proc stress::fragment {devices} {
    variable gate_limit
    variable channel_limit
    lassign [terms $devices] gate channel ranges
    set offset [llength $gate]
    set count [expr {$offset + [llength $channel]}]

    # list the nets to save
    set nets {}
    foreach device $devices {
        foreach net [lrange $device 3 5] {
            if {$net ne "0" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set lines [list "* Written by scripts/gen_stress.tcl from the block netlists; edit the generator, not this file." ""]
    lappend lines "* nets of the terms"
    for {set index 0} {$index < [llength $nets]} {incr index 8} {
        set group {}
        foreach net [lrange $nets $index [expr {$index + 7}]] {
            lappend group v($net)
        }
        lappend lines ".save [join $group { }]"
    }

    # one term a line
    lappend lines "" ".control" "let stress = vector($count) * 0"
    set index 0
    foreach item [concat $gate $channel] {
        lappend lines "let stress\[$index\] = [lindex $item 1]"
        incr index
    }

    # name the terms over their limits
    lappend lines "" "* name every term over its limit"
    foreach {list limit start} [list $gate $gate_limit 0 $channel $channel_limit $offset] {
        set names [lmap item $list {lindex $item 0}]
        lappend lines "let index = $start" "foreach term_name [join [lrange $names 0 3] { }]"
        for {set index 4} {$index < [llength $names]} {incr index 4} {
            lappend lines "+ [join [lrange $names $index [expr {$index + 3}]] { }]"
        }
        lappend lines "  let term = stress\[index\]" "  if term gt $limit" \
            "    echo \"stress: \$term_name \$&term V\"" "  end" "  let index = index + 1" "end"
    }

    # reduce to the figures
    lappend lines "" "* figures"
    foreach {figure block kind shift} [list boot_gate bootstrap_switch gate 0 \
            boot_cascode bootstrap_switch cascode $offset \
            input_gate comp_input gate 0 input_cascode comp_input cascode $offset] {
        lassign [dict get $ranges $block $kind] first last
        if {$last < $first} {
            error "no $kind terms found for $block"
        }
        lappend lines "let $figure = vecmax(stress\[[expr {$first + $shift}],[expr {$last + $shift}]\])"
    }
    lappend lines "let soa = vecmax(stress)"
    lappend lines "" "* print the figures unless the bench has withheld them" "if \$?stress_void" \
        "  echo \"device voltages withheld: \$stress_void\"" "else"
    foreach figure {boot_gate boot_cascode input_gate input_cascode soa} {
        lappend lines "  echo \"${figure}_v = \$&$figure\""
    }
    lappend lines "end" ".endc"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    lassign $argv placement output
    if {[llength $argv] != 2} {
        puts stderr "usage: gen_stress.tcl PLACEMENT OUTPUT"
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set netlists [lmap cell [concat $stress::parents $stress::blocks] {file join $root circuits $cell.spice}]

    puts "reading the blocks and the placement in $placement"
    if {[catch {stress::devices $placement $netlists} devices]} {
        puts stderr "gen_stress: $devices"
        exit 1
    }
    foreach block $stress::blocks {
        set instances {}
        set count 0
        foreach device $devices {
            if {[lindex $device 0] eq $block} {
                incr count
                if {[lindex $device 1] ni $instances} {
                    lappend instances [lindex $device 1]
                }
            }
        }
        puts "  $block: $count devices in [join $instances {, }]"
    }
    if {[catch {stress::fragment $devices} text]} {
        puts stderr "gen_stress: $text"
        exit 1
    }
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $output with [llength $devices] devices"
}
