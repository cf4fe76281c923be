#!/usr/bin/env tclsh
# Screen frame on the whole converter

set here [file dirname [file normalize [info script]]]
source [file join $here screen.tcl]

namespace eval screen_frame {
    variable root [file dirname $here]
    variable open_ohms 50e3
    variable frame_ns 60.0

    # Each case loads the latch with a conversion 30 mV beyond full scale and
    # then runs a screen frame. The good latch is screened from both states,
    # each defective one from the state whose branch holds the node.
    variable cases {
        good {{1 1} {0 0}}
        open_n {{1 0}}
        open_p {{0 1}}
    }
}

# read the frame lines of a run log
proc screen_frame::frames {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*frame\M} $line]} {
            continue
        }
        if {![regexp {^\s*frame\s+(\d+)\s+code\s*=\s*(\S+)\s*$} $line -> index code]
            || ![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "unreadable frame line: $line"
        }
        dict set found $index $code
    }
    return $found
}

# count screen frames that read back the wrong state
# steps is a list of {loaded expected}: the state loaded and the state the screen must return.
proc screen_frame::wrong_reads {codes steps} {
    set wrong 0
    set frame 1
    foreach step $steps {
        lassign $step loaded expected
        set load_code [expr {$loaded ? 1023 : 0}]
        foreach index [list $frame [expr {$frame + 1}]] {
            if {![dict exists $codes $index]} {
                error "frame $index has no code"
            }
        }
        set load [dict get $codes $frame]
        if {$load != $load_code} {
            error "load frame $frame read $load, not $load_code, so its screen cannot be judged"
        }
        set screen [dict get $codes [expr {$frame + 1}]]
        if {$screen != $expected} {
            incr wrong
        }
        incr frame 2
    }
    return $wrong
}

# differential input of each frame, stepped at the end of T3 of the screen frame before it
proc screen_frame::input_source {name side steps} {
    variable frame_ns
    set sign [expr {$side eq "p" ? 1 : -1}]
    set points {}
    set time 0
    set frame 0
    foreach step $steps {
        set level [expr {[lindex $step 0] ? 1 : -1}]
        set value "{vcm + $sign * $level * (vref + 30m) / 2}"
        if {$frame > 0} {
            set edge [expr {40.0 + $frame_ns * ($frame - 1) + 10.0}]
            lappend points [format %.3fn $edge] [lindex $points end] [format %.3fn [expr {$edge + 1.0}]] $value
        } else {
            lappend points 0 $value
        }
        incr frame 2
    }
    return "$name in${side}0 0 pwl([join $points])"
}

# phi_t low from the rising edge of T0 to that of T1 in each screen frame
proc screen_frame::phi_source {steps} {
    variable frame_ns
    set high "{vdd}"
    set points [list 0 0 20n $high]
    set frame 1
    foreach step $steps {
        set start [expr {32.5 + $frame_ns * $frame + 0.05}]
        set stop [expr {$start + 5.0}]
        foreach {time level} [list $start $high [expr {$start + 0.1}] 0 $stop 0 [expr {$stop + 0.1}] $high] {
            lappend points [format %.3fn $time] $level
        }
        incr frame 2
    }
    return "vphi phi0 0 pwl([join $points])"
}

# the rig with phi_t driven by the screen pulses
proc screen_frame::rig {steps} {
    variable root
    set text [screen::read_file [file join $root benches converter_rig.spice]]
    set lines {}
    set replaced 0
    foreach line [split $text \n] {
        if {[regexp {^vphi\s} $line]} {
            lappend lines [phi_source $steps]
            incr replaced
        } else {
            lappend lines $line
        }
    }
    if {$replaced != 1} {
        error "converter_rig.spice has $replaced vphi lines, one is needed"
    }
    return [join $lines \n]
}

proc screen_frame::deck {header netlist cosim rig steps} {
    variable frame_ns
    set frames [expr {2 * [llength $steps]}]
    set stop [expr {32.5 + $frame_ns * $frames + 3.0}]
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set adc [file join $screen_frame::root circuits sar_adc.spice]
    set text "* screen frame run\n"
    foreach include [list $header $netlist $stdcells $adc $cosim $rig] {
        append text ".include $include\n"
    }
    append text "\n"
    append text "[input_source vinp0 p $steps]\n"
    append text "[input_source vinn0 n $steps]\n"
    append text "rinp inp0 vinp 50\nrinn inn0 vinn 50\n\n"
    append text "xadc vinp vinn vref vcm clk rst_n phi_t c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd 0 sar_adc\n\n"
    append text [string map [list @STOP@ ${stop}n @FRAMES@ $frames] {.control
set num_threads=1
save v(clk) v(valid) v(vdd) v(phi_t) v(xadc.q) v(vinp) v(vinn) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* keep ngspice's analog trtol of 7, which XSPICE lowers to 1 for the d_cosim view; the
* figures are the codes that the converter reads, not a peak voltage (design note on the CI time)
set xtrtol=7
tran 10p @STOP@ 0 100p
wrdata screen_frame_wave.txt v(clk) v(phi_t) v(xadc.q) v(valid) v(c0)
meas tran vdd_end find v(vdd) at=30n
let half = vdd_end/2

* A failed meas keeps its old value, so each one starts from -1 and is checked.
let frame = 1
while frame le @FRAMES@
  let tvalid = -1
  meas tran tvalid when v(valid)=$&half rise=$&frame
  let tread = tvalid + 1n
  let code = 0
  let weight = 512
  let broken = tvalid lt 0
  foreach bit c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
    let level = -1
    meas tran level find v($bit) at=$&tread
    if level lt 0
      let broken = 1
    end
    if level gt half
      let code = code + weight
    end
    let weight = weight / 2
  end
  if broken
    echo "frame $&frame code = unmeasured"
  else
    echo "frame $&frame code = $&code"
  end
  let frame = frame + 1
end
.endc
.end
}]
    return $text
}

# write one case's netlist, compiled RTL, d_cosim view, rig and deck
# Each run gets its own copy of the compiled RTL.
proc screen_frame::run_case {directory netlist_text header vvp cosim_text name steps} {
    variable open_ohms
    set netlist [file join $directory "netlist_$name.spice"]
    if {$name eq "good"} {
        screen::write_file $netlist $netlist_text
    } else {
        set branch [string index $name end]
        screen::write_file $netlist [screen::insert_open $netlist_text $screen::cell $branch $open_ohms]
    }
    set case_dir [file join $directory $name]
    file mkdir $case_dir
    set case_vvp [file join $case_dir sar_ctrl.vvp]
    file copy -force $vvp $case_vvp
    set cosim [file join $case_dir sar_ctrl_cosim.spice]
    screen::write_file $cosim [string map [list {$ROOT/build/sar_ctrl.vvp} $case_vvp] $cosim_text]
    set rig [file join $case_dir rig.spice]
    screen::write_file $rig [rig $steps]
    set deck_path [file join $case_dir screen_frame.sp]
    screen::write_file $deck_path [deck $header $netlist $cosim $rig $steps]
    return [list $case_dir $deck_path]
}

proc screen_frame::judge {case_dir name steps} {
    set log [file join $case_dir screen_frame.log]
    set text [screen::read_file $log]
    if {[regexp -line {mismatched XSPICE/co-simulator} $text]} {
        error "$name: d_cosim ran without its compiled RTL"
    }
    if {[regexp -line -nocase {^\s*error} $text]} {
        error "$name: ngspice reported an error (see $log)"
    }
    set codes [frames $text]
    set wrong [wrong_reads $codes $steps]
    set reads {}
    dict for {index code} $codes {
        lappend reads "frame $index $code"
    }
    puts "screen_frame: $name: [join $reads {, }]; $wrong wrong"
    return $wrong
}

proc screen_frame::main {} {
    variable root
    variable cases
    screen::require_env
    set directory [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $directory
    set netlist_text [screen::read_file $::env(SIGNOFF_NETLIST)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set vvp [file join $root build sar_ctrl.vvp]
    if {![file readable $vvp]} {
        error "cannot read $vvp; run make rtl first"
    }

    set found [screen::find_branches [screen::read_cell $netlist_text $screen::cell]]
    puts "screen_frame: storage node [dict get $found storage], n branch [dict get $found n], p branch [dict get $found p]"
    set cosim_text [screen::read_file [file join $root benches sar_ctrl_cosim.spice]]
    set runs {}
    dict for {name steps} $cases {
        lassign [run_case $directory $netlist_text $header $vvp $cosim_text $name $steps] case_dir deck_path
        lappend runs $name $case_dir $deck_path
    }

    # run the three cases side by side, one thread each
    set channels {}
    foreach {name case_dir deck_path} $runs {
        puts "screen_frame: starting $name"
        set command [list sh -c "cd '$case_dir' && exec ngspice -b '$deck_path' > screen_frame.log 2>&1"]
        lappend channels $name [open |$command r]
    }
    set failed {}
    foreach {name channel} $channels {
        if {[catch {close $channel} message]} {
            lappend failed "$name ($message)"
        }
    }
    if {[llength $failed] > 0} {
        error "ngspice failed: [join $failed {, }]"
    }

    set wrong 0
    foreach {name case_dir deck_path} $runs {
        incr wrong [judge $case_dir $name [dict get $cases $name]]
    }
    puts "wrong_reads = $wrong"
}

if {[info script] eq $::argv0} {
    if {[catch {screen_frame::main} message]} {
        puts stderr "screen_frame: $message"
        exit 1
    }
}
