# model bench tests

source [file join $root scripts model.tcl]
set model_cases [file join $root tests cases]

proc model_case {name} {
    global model_cases
    return [model::read_file [file join $model_cases $name]]
}

# exact td = t0 + tau ln(1 mV / v)
proc model_curve {t0 tau overdrive_mv} {
    return [expr {$t0 + $tau * log(1.0 / abs($overdrive_mv))}]
}

# held samples of s = c + g (v + b2 v^2 + b3 v^3), v = A cos(2 pi M k / N + phase)
proc model_record {count cycles amplitude gain b2 b3 {phase 0.7} {offset 0.6}} {
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set v [expr {$amplitude * cos(2.0 * acos(-1) * $cycles * $k / $count + $phase)}]
        lappend samples [expr {$offset + $gain * ($v + $b2 * $v ** 2 + $b3 * $v ** 3)}]
    }
    return $samples
}

# stand in for the comparator with a known trip point
proc model_decides {trip vdiff} {
    return [expr {$vdiff > $trip ? 1 : 0}]
}

test "delay fit recovers t0 and tau from exact logarithmic data" {
    set fit [model::fit_delay 1 [model_curve 0.91 0.083 1] 30 [model_curve 0.91 0.083 30]]
    near [dict get $fit t0_ns] 0.91 1e-12
    near [dict get $fit tau_ns] 0.083 1e-12
    near [model::fitted_delay $fit 0.3] [model_curve 0.91 0.083 0.3] 1e-12
    near [model::fitted_delay $fit -0.3] [model_curve 0.91 0.083 0.3] 1e-12
}

test "delay fit away from 1 mV and in either order" {
    set fit [model::fit_delay 60 [model_curve 1.2 0.15 60] 3 [model_curve 1.2 0.15 3]]
    near [dict get $fit t0_ns] 1.2 1e-12
    near [dict get $fit tau_ns] 0.15 1e-12
}

test "delay fit sees a doubled tau" {
    set fit [model::fit_delay 1 [model_curve 0.91 0.166 1] 30 [model_curve 0.91 0.166 30]]
    near [dict get $fit tau_ns] 0.166 1e-12
    if {abs([dict get $fit tau_ns] - 0.083) < 0.05} {
        error "tau not told from half its value"
    }
}

test "delay fit refuses a delay that grows with the overdrive" {
    fails {model::fit_delay 1 [model_curve 0.91 0.083 30] 30 [model_curve 0.91 0.083 1]} "*does not fall*"
}

test "delay fit refuses bad input" {
    fails {model::fit_delay 1 0.9 1 0.8} "*two different*"
    fails {model::fit_delay -1 0.9 30 0.8} "*positive*"
    fails {model::fit_delay 1 abc 30 0.8} "*not a number*"
}

test "worst delay error picked in either order" {
    lassign [model::worst_error {1.0 2.0} {1.1 2.1}] worst where
    near $worst 10.0 1e-9
    same $where 0
    lassign [model::worst_error {2.0 1.0} {2.1 1.1}] worst where
    near $worst 10.0 1e-9
    same $where 1
}

test "worst delay error counts a short model delay" {
    lassign [model::worst_error {1.0 0.8 0.6} {1.02 0.8 0.51}] worst where
    near $worst 15.0 1e-9
    same $where 2
    lassign [model::worst_error {0.6 0.8 1.0} {0.51 0.8 1.02}] worst where
    near $worst 15.0 1e-9
    same $where 0
}

test "worst delay error refuses missing and garbled delays" {
    fails {model::worst_error {1.0 2.0} {1.1}} "*against*"
    fails {model::worst_error {} {}} "*against*"
    fails {model::worst_error {1.0 2.0} {1.1 nan}} "*not a number*"
    fails {model::worst_error {0 2.0} {1.1 2.0}} "*not positive*"
}

test "sampler fit recovers gain and distortion of a known record" {
    set amplitude 0.4456
    set fit [model::sampler_fit [model_record 32 3 $amplitude 0.998 0.05 -0.2] 3 $amplitude]
    near [dict get $fit gain] 0.998 1e-9
    near [dict get $fit b2] 0.05 1e-9
    near [dict get $fit b3] -0.2 1e-9
    set third [expr {-0.2 * $amplitude ** 2 / 4 / (1 - 0.75 * 0.2 * $amplitude ** 2)}]
    near [dict get $fit hd3_dbc] [expr {20 * log10(abs($third))}] 1e-6
    set second [expr {0.05 * $amplitude / 2 / (1 - 0.75 * 0.2 * $amplitude ** 2)}]
    near [dict get $fit hd2_dbc] [expr {20 * log10($second)}] 1e-6
}

test "sampler fit tells the sign and size of the third order" {
    set amplitude 0.4456
    set fit [model::sampler_fit [model_record 32 3 $amplitude 1.0 0 0.1 2.2] 3 $amplitude]
    near [dict get $fit b3] 0.1 1e-9
    set doubled [model::sampler_fit [model_record 32 3 $amplitude 1.0 0 0.2 2.2] 3 $amplitude]
    near [dict get $doubled b3] 0.2 1e-9
    set step [expr {20 * log10(2 * (1 + 0.075 * $amplitude ** 2) / (1 + 0.15 * $amplitude ** 2))}]
    near [expr {[dict get $doubled hd3_dbc] - [dict get $fit hd3_dbc]}] $step 1e-6
}

test "sampler fit reads harmonics that fold past Nyquist" {
    set amplitude 0.4456
    set fit [model::sampler_fit [model_record 32 13 $amplitude 0.97 -0.03 0.12 -1.1] 13 $amplitude]
    near [dict get $fit gain] 0.97 1e-9
    near [dict get $fit b2] -0.03 1e-9
    near [dict get $fit b3] 0.12 1e-9
}

test "sampler fit keeps a second order in quadrature" {
    set samples {}
    for {set k 0} {$k < 32} {incr k} {
        set angle [expr {2.0 * acos(-1) * 3 * $k / 32}]
        lappend samples [expr {0.4 * cos($angle) + 0.004 * sin(2 * $angle)}]
    }
    set fit [model::sampler_fit $samples 3 0.4]
    near [dict get $fit hd2_dbc] -40.0 1e-9
    near [expr {abs([dict get $fit b2])}] 0.05 1e-9
}

test "sampler fit refuses an incoherent, short or garbled record" {
    fails {model::sampler_fit [model_record 32 4 0.4 1 0 0] 4 0.4} "*coherent*"
    fails {model::sampler_fit [model_record 6 1 0.4 1 0 0] 1 0.4} "*at least 8*"
    fails {model::sampler_fit [lreplace [model_record 32 3 0.4 1 0 0] 5 5 x] 3 0.4} "*not a number*"
    fails {model::sampler_fit [lrepeat 32 0.6] 3 0.4} "*no tone*"
}

test "trip search finds a positive and a negative trip point to 10 uV" {
    lassign [model::trip_search {model_decides 1.3871e-3} -10.24e-3 10.24e-3 12] trip bracket
    near $trip 1.3871e-3 5e-6
    if {$bracket > 10e-6} {
        error "bracket $bracket V is wider than 10 uV"
    }
    lassign [model::trip_search {model_decides -0.4123e-3} -10.24e-3 10.24e-3 12] trip bracket
    near $trip -0.4123e-3 5e-6
}

test "trip search fails outside its range" {
    fails {model::trip_search {model_decides 12e-3} -10.24e-3 10.24e-3 12} "*above the search range*"
    fails {model::trip_search {model_decides -12e-3} -10.24e-3 10.24e-3 12} "*below the search range*"
}

test "comparator run that rose gives its delay" {
    set result [model::comparator_result [model_case model_comparator_rose.log] 0]
    same [dict get $result decision] 1
    near [dict get $result delay_ns] 1.11205 1e-9
}

test "comparator run that stayed low decides 0" {
    set result [model::comparator_result [model_case model_comparator_stayed.log] 0]
    same [dict get $result decision] 0
    same [dict get $result delay_ns] {}
}

test "comparator run with q wrong at the start fails" {
    fails {model::comparator_result [model_case model_comparator_rose.log] 1} "*did not start*"
}

test "comparator run without its edge measure fails" {
    fails {model::comparator_result [model_case model_comparator_lost_edge.log] 0} "*not measured*"
}

test "comparator run with a garbled or missing line fails" {
    fails {model::comparator_result [model_case model_comparator_garbled.log] 0} "*not a number*"
    fails {model::comparator_result [model_case model_noise_missing.log] 0} "*one comparator_run line*"
}

test "noise figure read, missing or garbled" {
    near [model::figure "input_noise_mv = 0.263708\n" input_noise_mv] 0.263708
    fails {model::figure [model_case model_noise_missing.log] input_noise_mv} "no input_noise_mv*"
    fails {model::figure [model_case model_noise_garbled.log] input_noise_mv} "*not a number*"
}

test "held samples with one lost fail" {
    fails {model::held_samples [model_case model_held_short.log] 3} "*"
    set text "held_sample index=0\nheld_volt = 8.076631834e-01\nheld_sample index=1\nheld_volt = 9.8923e-01\n"
    same [model::held_samples $text 2] {0.8076631834 0.98923}
    fails {model::held_samples $text 3} "*expected 3*"
}

test "DAC weights counted from the array netlist" {
    set text [model::read_file [file join $root circuits cdac_array.spice]]
    same [model::dac_weights $text] {256 128 64 32 16 8 4 2 1}
    regsub -line {^XC3_7 .*$} $text {} short
    same [lindex [model::dac_weights $short] 5] 7
}

test "DAC weights refuse a missing plate or array" {
    set text [model::read_file [file join $root circuits cdac_array.spice]]
    regsub -all -line {^XC0_0 .*$} $text {} missing
    fails {model::dac_weights $missing} "*b0*"
    fails {model::dac_weights "* nothing here\n"} "*cdac_array*"
}

test "a bench deck takes one thread in its one control block" {
    set deck [model::single_thread "* t\n.control\nop\n.endc\n.end\n"]
    same [lindex [split $deck \n] 2] "set num_threads=1"
    fails {model::single_thread "* t\n.control\n.endc\n.control\n.endc\n"} "*exactly one*"
}
