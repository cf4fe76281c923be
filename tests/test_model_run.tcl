# converter model tests

source [file join $root scripts model_run.tcl]

set model_dir [expr {[info exists env(MODEL_TEST_DIR)] ? $env(MODEL_TEST_DIR) : [file join $root build test_model]}]

# the non-ideal mode with ideal values
set exact_params {
    seed 1 vref_v 1.0 unit_ff 4 unit_sigma 0 top_parasitic_ff 4 cin_ff 0
    weight8 256 weight7 128 weight6 64 weight5 32 weight4 16 weight3 8 weight2 4 weight1 2 weight0 1
    sampler_gain 1 sampler_a2 0 sampler_a3 0 offset_mv 0 noise_mv 0 delay_t0_ns 0.9 delay_tau_ns 0.1
}

test "plusargs from a dict" {
    same [model_run::plusargs {ideal 1 seed 3 vref_v 1.0}] {+ideal +seed=3 +vref_v=1.0}
    same [model_run::plusargs {ideal 0 defect n}] {+defect=n}
    fails {model_run::plusargs {"bad name" 1}} "bad plusarg name*"
}

test "delay lines read in order" {
    set text "delay overdrive_mv = 0.3 td_ns = 1.0204\nnoise\ndelay overdrive_mv = -10 td_ns = 0.6700\n"
    same [model_run::parse_delays $text {0.3 -10}] {1.0204 0.6700}
}

test "short, garbled or mismatched delay output fails" {
    set text "delay overdrive_mv = 0.3 td_ns = 1.0204\n"
    fails {model_run::parse_delays $text {0.3 -10}} "*1 delays for 2*"
    fails {model_run::parse_delays "delay overdrive_mv = 0.3 td_ns = 1.o2\n" {0.3}} "unreadable*"
    fails {model_run::parse_delays "delay overdrive_mv = -0.3 td_ns = 1.02\n" {0.3}} "*where 0.3*"
}

test "model builds" {
    model_run::build $model_dir
}

test "ideal sine near the 10-bit figure" {
    set figures [model_run::sine $model_dir {ideal 1}]
    puts [format "     ideal mode: sndr_db %.2f enob %.2f sfdr_db %.2f in %.1f s" [dict get $figures sndr_db] \
        [dict get $figures enob] [dict get $figures sfdr_db] [dict get $figures seconds]]
    near [dict get $figures sndr_db] 61.0 0.5
    file copy -force [dict get $figures codes] [file join $model_dir ideal_codes.txt]
}

test "exact parameters give the ideal codes" {
    set figures [model_run::sine $model_dir $exact_params]
    same [spectrum::read_codes [dict get $figures codes]] [spectrum::read_codes [file join $model_dir ideal_codes.txt]]
}

# 1 mV rms on top of 0.564 mV of quantisation noise against a 0.63 V rms tone
test "comparator noise lowers SNDR by its known amount" {
    set figures [model_run::sine $model_dir [dict replace $exact_params noise_mv 1.0]]
    near [dict get $figures sndr_db] [expr {20.0 * log10(0.891 / sqrt(2.0) / hypot(0.564e-3, 1.0e-3))}] 1.0
}

# a3 of 0.01 gives a third harmonic of a3 A^2 / 4, folded to bin 509
test "cubic distortion sets the SFDR" {
    set figures [model_run::sine $model_dir [dict replace $exact_params sampler_a3 0.01]]
    near [dict get $figures sfdr_db] [expr {-20.0 * log10(0.01 * 0.891 * 0.891 / 4.0)}] 0.5
    same [dict get $figures spur_bin] 509
}

test "missing plusarg outside the ideal mode fails" {
    fails {model_run::sine $model_dir [dict remove $exact_params cin_ff]} "*+cin_ff=VALUE is missing*"
    fails {model_run::sine $model_dir [dict replace $exact_params offset_mv 1.0x0]} "*not a number*"
}

test "delay curve follows t0 + tau ln(1 mV / v)" {
    set delays [model_run::delays $model_dir [dict replace $exact_params offset_mv 0.7 noise_mv 2] {0.3 -0.3 1 -10 100}]
    foreach td $delays want {1.0204 1.0204 0.9 0.6697 0.4395} {
        near $td $want 0.002
    }
}

test "ideal delay is fixed" {
    same [model_run::delays $model_dir {ideal 1} {0.5 -20}] {1.0000 1.0000}
}

test "delays fail on a bad overdrive" {
    fails {model_run::delays $model_dir {ideal 1} {0.5 abc}} "*not a number"
    fails {model_run::delays $model_dir {ideal 1} {}} "no overdrives*"
}

source [file join $root scripts logic.tcl]

test "logic figure read exactly once" {
    same [logic_bench::figure "tb_logic: 4 frames\nfailures = 3\n" failures] 3
    fails {logic_bench::figure "tb_logic: 4 frames\n" failures} "*0 lines of failures*"
    fails {logic_bench::figure "failures = 1\nfailures = 0\n" failures} "*2 lines of failures*"
    fails {logic_bench::figure "failures = x\n" failures} "*0 lines*"
}

test "logic bench fails without its folder" {
    set saved [array get env]
    unset -nocomplain env(SIGNOFF_DIR)
    set status [catch {exec tclsh [file join $root scripts logic.tcl] 2>@1} output]
    array set env $saved
    if {!$status} {
        error "ran without a folder: $output"
    }
}

test "logic bench fails when a bench is missing" {
    set dir [file join $model_dir logic_missing]
    file mkdir $dir
    fails {model_run::simulate $dir tb_logic {+ideal}} "*missing*"
}
