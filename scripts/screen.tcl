#!/usr/bin/env tclsh
# Open-defect screen search

namespace eval screen {
    variable cell comp_outlatch
    variable low_ohms 1e3
    variable high_ohms 1e9
    variable steps 8
    variable open_node screen_open
    variable open_resistor rscreen_open
}

# read a whole file
proc screen::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc screen::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# join continuation lines and drop inline comments
proc screen::logical_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+" && [llength $lines] > 0} {
            set last [lindex $lines end]
            lset lines end "$last [string range $trimmed 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc screen::strip_comment {line} {
    regsub {(^|\s)[$;].*$} $line {} line
    return [string trim $line]
}

# split a device line into name, nodes, model and parameters
proc screen::device {line} {
    set tokens [regexp -all -inline {\S+} [string tolower [strip_comment $line]]]
    set positional {}
    set parameters {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0 || [llength $parameters] > 0} {
            lappend parameters $token
        } else {
            lappend positional $token
        }
    }
    if {[llength $positional] < 2} {
        error "cannot read device line: $line"
    }
    set model [lindex $positional end]
    set kind other
    if {[regexp {nmos|nfet} $model]} {
        set kind n
    } elseif {[regexp {pmos|pfet} $model]} {
        set kind p
    }
    return [dict create name [lindex $tokens 0] nodes [lrange $positional 0 end-1] \
        model $model kind $kind parameters $parameters]
}

# locate the cell's subcircuit among the logical lines
proc screen::subckt_range {lines cell} {
    set first -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower [strip_comment $line]]]
        if {$first < 0} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                set first $index
            }
        } elseif {[lindex $words 0] eq ".ends"} {
            return [list $first $index]
        }
        incr index
    }
    if {$first < 0} {
        error "no .subckt $cell in the netlist"
    }
    error ".subckt $cell has no .ends"
}

# read ports and transistors of the cell
proc screen::read_cell {text cell} {
    set lines [logical_lines $text]
    lassign [subckt_range $lines $cell] first last
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [string tolower [strip_comment [lindex $lines $first]]]] 2 end] {
        if {[string first = $word] < 0} {
            lappend ports $word
        }
    }
    if {[llength $ports] != 7} {
        error "$cell has [llength $ports] ports, expected outp outn phi_t q qb vdd vss"
    }
    set transistors {}
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set line [strip_comment [lindex $lines $index]]
        if {![regexp -nocase {^[xm]} $line]} {
            continue
        }
        set device [device $line]
        if {[dict get $device kind] eq "other"} {
            continue
        }
        if {[llength [dict get $device nodes]] != 4} {
            error "transistor [dict get $device name] has no four terminals"
        }
        dict set device line $index
        lappend transistors $device
    }
    return [dict create lines $lines first $first last $last ports $ports transistors $transistors]
}

proc screen::terminal {device which} {
    return [lindex [dict get $device nodes] [dict get {drain 0 gate 1 source 2 body 3} $which]]
}

proc screen::channel {device} {
    return [list [terminal $device drain] [terminal $device source]]
}

proc screen::other_end {device node} {
    lassign [channel $device] drain source
    if {$drain eq $node} {
        return $source
    }
    return $drain
}

# find the outputs of inverters gated by a node
proc screen::inverter_outputs {transistors node vdd vss} {
    set pulled_up {}
    set pulled_down {}
    foreach device $transistors {
        if {[terminal $device gate] ne $node} {
            continue
        }
        set ends [channel $device]
        if {[dict get $device kind] eq "p" && $vdd in $ends} {
            lappend pulled_up [other_end $device $vdd]
        }
        if {[dict get $device kind] eq "n" && $vss in $ends} {
            lappend pulled_down [other_end $device $vss]
        }
    }
    set outputs {}
    foreach output [lsort -unique $pulled_up] {
        if {$output in $pulled_down && $output ni [list $vdd $vss]} {
            lappend outputs $output
        }
    }
    return $outputs
}

# collect transistors of one kind in series behind a device, up to the stop nodes
proc screen::series_group {transistors start kind stops} {
    set group [list [dict get $start name]]
    set frontier [list [other_end $start [lindex $stops 0]]]
    set seen $stops
    while {[llength $frontier] > 0} {
        set node [lindex $frontier 0]
        set frontier [lrange $frontier 1 end]
        if {$node in $seen} {
            continue
        }
        lappend seen $node
        foreach device $transistors {
            if {[dict get $device kind] ne $kind || [dict get $device name] in $group} {
                continue
            }
            if {$node in [channel $device]} {
                lappend group [dict get $device name]
                lappend frontier [other_end $device $node]
            }
        }
    }
    return $group
}

# follow channels from a set of nodes through inner nodes that drive no gate
proc screen::series_reach {transistors nodes rails} {
    set gates {}
    foreach device $transistors {
        lappend gates [terminal $device gate]
    }
    set reached {}
    set frontier $nodes
    while {[llength $frontier] > 0} {
        set node [lindex $frontier 0]
        set frontier [lrange $frontier 1 end]
        if {$node in $rails || $node in $reached} {
            continue
        }
        lappend reached $node
        if {$node in $gates} {
            continue
        }
        foreach device $transistors {
            if {$node in [channel $device]} {
                lappend frontier [other_end $device $node]
            }
        }
    }
    return $reached
}

# find the storage node and both branches of the clocked feedback inverter
proc screen::find_branches {cell_data} {
    lassign [dict get $cell_data ports] outp outn phi_t q qb vdd vss
    set transistors [dict get $cell_data transistors]
    set rails [list $vdd $vss]

    # trace phi_t through the control inverter
    set enables [inverter_outputs $transistors $phi_t $vdd $vss]
    if {[llength $enables] == 0} {
        error "no control inverter on $phi_t"
    }

    # take the node that both test transistors reach, directly or through a series switch
    set up_nodes {}
    set down_nodes {}
    foreach device $transistors {
        set gate [terminal $device gate]
        if {[dict get $device kind] eq "p" && $gate eq $phi_t} {
            lappend up_nodes {*}[series_reach $transistors [channel $device] $rails]
        }
        if {[dict get $device kind] eq "n" && $gate in $enables} {
            lappend down_nodes {*}[series_reach $transistors [channel $device] $rails]
        }
    }
    set storage {}
    foreach node [lsort -unique $up_nodes] {
        if {$node in $down_nodes && $node ni $rails} {
            lappend storage $node
        }
    }
    if {[llength $storage] != 1} {
        error "expected one node driven by MTP and MTN, found [llength $storage] ({$storage})"
    }
    set storage [lindex $storage 0]

    # find the forward inverter's output
    set forward [inverter_outputs $transistors $storage $vdd $vss]
    if {[llength $forward] == 0} {
        error "no forward inverter on $storage"
    }

    # keep devices on the storage node whose series path holds a forward-gated device
    set branches [dict create n {} p {}]
    foreach device $transistors {
        set kind [dict get $device kind]
        set gate [terminal $device gate]
        if {$storage ni [channel $device] || $gate eq $phi_t || $gate in $enables} {
            continue
        }
        set group [series_group $transistors $device $kind [list $storage {*}$rails]]
        foreach member $transistors {
            if {[dict get $member name] in $group && [terminal $member gate] in $forward} {
                dict lappend branches $kind [dict get $device name]
                break
            }
        }
    }
    foreach kind {n p} {
        if {[llength [dict get $branches $kind]] == 0} {
            error "no $kind branch of the clocked feedback inverter on $storage"
        }
    }
    return [dict create storage $storage forward $forward n [dict get $branches n] p [dict get $branches p]]
}

# put a resistor between the storage node and one branch
proc screen::insert_open {text cell branch ohms} {
    variable open_node
    variable open_resistor
    if {$branch ni {n p}} {
        error "branch must be n or p, not $branch"
    }
    if {![string is double -strict $ohms] || $ohms <= 0} {
        error "open must be a positive resistance, not $ohms"
    }
    set cell_data [read_cell $text $cell]
    set found [find_branches $cell_data]
    set storage [dict get $found storage]
    set lines [dict get $cell_data lines]
    foreach device [dict get $cell_data transistors] {
        if {[dict get $device name] ni [dict get $found $branch]} {
            continue
        }
        set nodes [dict get $device nodes]
        foreach position {0 2} {
            if {[lindex $nodes $position] eq $storage} {
                lset nodes $position $open_node
            }
        }
        lset lines [dict get $device line] [join [list [dict get $device name] {*}$nodes \
            [dict get $device model] {*}[dict get $device parameters]]]
    }
    set last [dict get $cell_data last]
    set lines [linsert $lines $last [format "%s %s %s %.6g" $open_resistor $storage $open_node $ohms]]
    return [join $lines "\n"]
}

proc screen::state_for {branch} {
    return [dict get {n 1 p 0} $branch]
}

# write a deck that writes the state, pulses phi_t and samples q
proc screen::deck {header netlist state} {
    variable cell
    if {$state ni {0 1}} {
        error "state must be 0 or 1"
    }
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set outp_level [expr {$state == 1 ? "{vdd}" : "0"}]
    set outn_level [expr {$state == 1 ? "0" : "{vdd}"}]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @STDCELLS@ $stdcells \
        @CELL@ $cell @OUTP@ $outp_level @OUTN@ $outn_level] {* screen run
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

VDD vdd 0 {vdd}
VOP op 0 pwl(0 0 1n 0 1.03n @OUTP@ 3n @OUTP@ 3.03n 0)
VON on 0 pwl(0 0 1n 0 1.03n @OUTN@ 3n @OUTN@ 3.03n 0)
ROP op outp 1k
RON on outn 1k
VPH ph 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 10n 0 10.2n {vdd})
RPH ph phi_t 1k
XDUT outp outn phi_t q qb vdd 0 @CELL@
XLOAD sar_in q vdd 0 sg13g2_buf_1
CQ q 0 2f

.control
set num_threads=1
tran 10p 13n
let supply = -10
let written = -10
let sampled = -10
meas tran supply find v(vdd) at=4n
meas tran written find v(q) at=4.9n
meas tran sampled find v(q) at=12.8n
echo "screen_run supply=$&supply written=$&written sampled=$&sampled"
.endc
.end
}]
}

# read supply, written and sampled q from ngspice's output
proc screen::parse_output {text} {
    set number {[-+0-9.eE]+}
    if {![regexp -line "^screen_run supply=($number) written=($number) sampled=($number)\\s*\$" \
            $text -> supply written sampled]} {
        error "no screen_run line in the ngspice output"
    }
    foreach value [list $supply $written $sampled] {
        if {![string is double -strict $value]} {
            error "unreadable value $value in the ngspice output"
        }
    }
    if {$supply <= 0 || $written < -1 || $sampled < -1} {
        error "a measure failed in the ngspice run (supply $supply, written $written, sampled $sampled)"
    }
    return [dict create supply $supply written $written sampled $sampled]
}

# decide whether the pulse flipped a latch that held state
proc screen::flipped {result state} {
    set supply [dict get $result supply]
    set written [dict get $result written]
    set sampled [dict get $result sampled]
    if {$state == 1} {
        if {$written < 0.8 * $supply} {
            error "the write of 1 failed (q = $written V)"
        }
        return [expr {$sampled < 0.5 * $supply}]
    }
    if {$written > 0.2 * $supply} {
        error "the write of 0 failed (q = $written V)"
    }
    return [expr {$sampled > 0.5 * $supply}]
}

# simulate one open and report whether it flipped the latch
proc screen::simulate {netlist_text header directory branch ohms} {
    variable cell
    set state [state_for $branch]
    set tag [format "%s_%.0f" $branch $ohms]
    set netlist [file join $directory "open_$tag.spice"]
    set deck_path [file join $directory "screen_$tag.sp"]
    write_file $netlist [insert_open $netlist_text $cell $branch $ohms]
    write_file $deck_path [deck $header $netlist $state]
    if {[catch {exec ngspice -b $deck_path 2>@1} output]} {
        error "ngspice failed on $deck_path: [string range $output end-600 end]"
    }
    write_file [file join $directory "screen_$tag.log"] $output
    set result [parse_output $output]
    set flip [flipped $result $state]
    puts [format "  %s branch, %.4g kohm: q %.3f V after the pulse, %s" $branch [expr {$ohms / 1e3}] \
        [dict get $result sampled] [expr {$flip ? "flipped" : "held"}]]
    return $flip
}

# bisect on a log scale for the smallest open that flips
proc screen::search {flips low high steps} {
    if {![{*}$flips $high]} {
        return {}
    }
    if {[{*}$flips $low]} {
        return $low
    }
    set below [expr {log($low)}]
    set above [expr {log($high)}]
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($below + $above) / 2.0}]
        if {[{*}$flips [expr {exp($middle)}]]} {
            set above $middle
        } else {
            set below $middle
        }
    }
    return [expr {exp($above)}]
}

# search one branch and return its figure in kohm
proc screen::rmin_kohm {runner branch} {
    variable low_ohms
    variable high_ohms
    variable steps
    set ohms [search [list {*}$runner $branch] $low_ohms $high_ohms $steps]
    if {$ohms eq {}} {
        puts "$branch branch: a [format %.0e $high_ohms] ohm open does not flip the latch, so this branch is undetectable"
        return 1e6
    }
    return [expr {$ohms / 1e3}]
}

# fail unless signoff has set the bench's environment
proc screen::require_env {} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
}

proc screen::main {} {
    variable cell
    require_env
    set directory $::env(SIGNOFF_DIR)
    file mkdir $directory
    set netlist_text [read_file $::env(SIGNOFF_NETLIST)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    if {![file readable $header]} {
        error "cannot read $header"
    }

    # report the branches found
    set found [find_branches [read_cell $netlist_text $cell]]
    puts "screen: storage node [dict get $found storage], n branch [dict get $found n], p branch [dict get $found p]"

    # search both branches, one ngspice run at a time
    set runner [list screen::simulate $netlist_text $header $directory]
    set figures {}
    foreach branch {n p} {
        puts "screen: $branch branch, state [state_for $branch] written first"
        dict set figures $branch [rmin_kohm $runner $branch]
    }
    puts [format "rmin_n_kohm = %.4g" [dict get $figures n]]
    puts [format "rmin_p_kohm = %.4g" [dict get $figures p]]
}

if {[info script] eq $::argv0} {
    if {[catch {screen::main} message]} {
        puts stderr "screen: $message"
        exit 1
    }
}
