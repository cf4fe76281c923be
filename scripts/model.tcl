#!/usr/bin/env tclsh
# Model bench

source [file join [file dirname [file normalize [info script]]] code_error.tcl]

namespace eval model {
    # comparator trip search, in volts
    variable search_low -10.24e-3
    variable search_high 10.24e-3
    variable search_steps 12

    # Runs end this long after the start, the strobe at 1 ns. Inputs within a few uV
    # of the trip point take the longest to resolve, so the search runs longer.
    variable search_stop_ns 5.4
    variable delay_stop_ns 3.9

    # delay curve: overdrives in mV, the two fitted ones by value
    variable overdrives_mv {0.3 1 3 10 30 60 100}
    variable fit_mv {1 60}

    # Sample the real tone every 4/31 of its period (15.5 ns), 2 instants to settle first.
    # The 31 instants then fall on 31 evenly spread phases of the tone within 480 ns, a
    # coherent record whose third harmonic lands in its own bin. Each keeps the real frame
    # from the fall of join at the end of T11 to the sampling edge at the fall of T1, at the
    # real slope of the tone, so the switch's signal-dependent lag is the converter's. Only
    # the hold is shorter than a frame.
    variable record_points 31
    variable record_cycles 4
    variable settle_points 2
    variable break_ns 0.5
    variable track_ns 10.0
    variable held_read_ns 0.65
    variable join_delay_ns 0.8

    # The logic's lines reach the drivers 0.9 ns after their clock edge, so park returns
    # the DAC to the reset code 0.9 ns into T0 and leaves the tracking budget's 6.6 ns
    # before the sampling edge. The DAC takes the held sample's code after join and must
    # settle there before join breaks.
    variable return_ns 3.4
    variable load_ns 1.0
    variable settle_min_ns 3.0
    variable driver_ohm 100
    variable driver_edge_ps 40

    # converter timing and test tone
    variable bench_clock_hz 200e6
    variable frame_periods 12
    variable tone_bin 511
    variable tone_points 1024
    variable tone_dbfs -1.0
    variable tone_phase_deg 10

    # fixed model runs
    variable seed 1
    variable unit_ff 4.0
    variable unit_sigma 0.00612
    variable strobe_ns 0.4

    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc model::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# check that a value is a plain finite number
proc model::number {value what} {
    variable number_pattern
    if {![regexp "^$number_pattern\$" $value] || ![string is double -strict $value]} {
        error "$what is not a number: {$value}"
    }
    return [expr {double($value)}]
}

# take the last `name = number` line for a name from ngspice output
proc model::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            set found $value
        }
    }
    if {$found eq {}} {
        error "no $name in the ngspice output"
    }
    return [number $found $name]
}

# read the fields of one tagged line, `tag key=value ...`
proc model::tagged {text tag keys} {
    set lines [regexp -all -inline -line "^$tag\\s.*\$" $text]
    if {[llength $lines] != 1} {
        error "expected one $tag line in the ngspice output, found [llength $lines]"
    }
    set fields {}
    foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} [lindex $lines 0]] {
        dict set fields $key $value
    }
    set values {}
    foreach key $keys {
        if {![dict exists $fields $key]} {
            error "$tag line has no $key"
        }
        dict set values $key [number [dict get $fields $key] "$tag $key"]
    }
    return $values
}

# run one deck in its own folder and keep its log beside it
proc model::ngspice {deck_path} {
    set log_path "[file rootname $deck_path].log"
    set here [pwd]
    cd [file dirname $deck_path]
    set status [catch {exec ngspice -b $deck_path 2>@1} output]
    cd $here
    write_file $log_path $output
    if {$status} {
        error "ngspice failed on $deck_path (see $log_path): [string range $output end-400 end]"
    }
    # A failed measure is left to its sentinel value, which the caller checks.
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error:\s*measure\s|meas\S*\s+\w+\s+\S+.*failed!} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error\M|timestep too small|simulation interrupted|singular matrix} $line]} {
            error "ngspice reported `[string trim $line]` on $deck_path"
        }
    }
    return $output
}

# insert one thread into a deck's control block
proc model::single_thread {text} {
    if {[regexp -all -line {^\.control\s*$} $text] != 1} {
        error "the deck needs exactly one .control block"
    }
    regsub -line {^\.control\s*$} $text ".control\nset num_threads=1" text
    return $text
}

# wrap a project bench around the header and netlist
proc model::wrap_bench {bench_path header netlist root} {
    set lines [split [read_file $bench_path] \n]
    set body [join [lrange $lines 1 end] \n]
    set text "* model bench: $bench_path, as scripts/model.tcl runs it\n.include $header\n.include $netlist\n$body"
    return [single_thread [string map [list {$ROOT} $root] $text]]
}

# bisect for the input where a decision turns from 0 to 1
proc model::trip_search {decides low high steps} {
    if {[{*}$decides $low] != 0} {
        error "the comparator decides 1 at [format %.4g [expr {$low * 1e3}]] mV, below the search range"
    }
    if {[{*}$decides $high] != 1} {
        error "the comparator decides 0 at [format %.4g [expr {$high * 1e3}]] mV, above the search range"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$decides $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [list [expr {($low + $high) / 2.0}] [expr {$high - $low}]]
}

# fit td = t0 + tau ln(1 mV / v) through two points, v in mV and td in ns
proc model::fit_delay {first_mv first_ns second_mv second_ns} {
    foreach value [list $first_mv $first_ns $second_mv $second_ns] {
        number $value "delay fit input"
    }
    if {$first_mv <= 0 || $second_mv <= 0 || $first_ns <= 0 || $second_ns <= 0} {
        error "delay fit needs positive overdrives and delays"
    }
    if {$first_mv == $second_mv} {
        error "delay fit needs two different overdrives"
    }
    set tau [expr {($first_ns - $second_ns) / log(double($second_mv) / $first_mv)}]
    if {$tau <= 0} {
        error "the delay does not fall with the overdrive ($first_ns ns at $first_mv mV, $second_ns ns at $second_mv mV)"
    }
    set t0 [expr {$first_ns - $tau * log(1.0 / $first_mv)}]
    return [dict create t0_ns $t0 tau_ns $tau]
}

proc model::fitted_delay {fit overdrive_mv} {
    return [expr {[dict get $fit t0_ns] + [dict get $fit tau_ns] * log(1.0 / abs($overdrive_mv))}]
}

# largest error of the model against the transistors, in percent of the transistor delay
proc model::worst_error {transistor_ns model_ns} {
    if {[llength $transistor_ns] == 0 || [llength $transistor_ns] != [llength $model_ns]} {
        error "[llength $transistor_ns] transistor delays against [llength $model_ns] model delays"
    }
    set worst -1
    set where -1
    set index 0
    foreach reference $transistor_ns judged $model_ns {
        set reference [number $reference "transistor delay"]
        set judged [number $judged "model delay"]
        if {$reference <= 0} {
            error "transistor delay $reference ns is not positive"
        }
        set error_pct [expr {abs($judged - $reference) / $reference * 100.0}]
        if {$error_pct > $worst} {
            set worst $error_pct
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}

# phasor of one harmonic of a coherent record, amplitude scaled
proc model::harmonic {samples cycles order} {
    set count [llength $samples]
    set bin [expr {($order * $cycles) % $count}]
    set mirrored 0
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
        set mirrored 1
    }
    if {$bin == 0 || 2 * $bin == $count} {
        error "harmonic $order of $cycles cycles in $count points falls on DC or Nyquist"
    }
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        set angle [expr {2.0 * acos(-1) * $bin * $index / $count}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    set real [expr {2.0 * $real / $count}]
    set imaginary [expr {2.0 * $imaginary / $count}]
    if {$mirrored} {
        set imaginary [expr {-$imaginary}]
    }
    return [list $real $imaginary]
}

# gain and distortion of one side's held samples, input amplitude in volts
proc model::sampler_fit {samples cycles amplitude} {
    set count [llength $samples]
    if {$count < 8} {
        error "a sampler record needs at least 8 points, got $count"
    }
    foreach value $samples {
        number $value "held sample"
    }
    set amplitude [number $amplitude "tone amplitude"]
    if {$amplitude <= 0} {
        error "tone amplitude must be positive"
    }
    set gcd_a $count
    set gcd_b $cycles
    while {$gcd_b != 0} {
        lassign [list $gcd_b [expr {$gcd_a % $gcd_b}]] gcd_a gcd_b
    }
    if {$gcd_a != 1} {
        error "$cycles cycles in $count points is not coherent with distinct phases"
    }

    # project each harmonic on the fundamental's phase
    lassign [harmonic $samples $cycles 1] first_re first_im
    set first [expr {hypot($first_re, $first_im)}]
    set spread 0.0
    foreach value $samples {
        set spread [expr {max($spread, abs($value - [lindex $samples 0]))}]
    }
    if {$first <= 1e-6 * $spread || $spread == 0} {
        error "the record holds no tone"
    }
    set unit_re [expr {$first_re / $first}]
    set unit_im [expr {$first_im / $first}]
    set result [dict create]
    foreach order {2 3} {
        lassign [harmonic $samples $cycles $order] re im
        set turn_re 1.0
        set turn_im 0.0
        for {set k 0} {$k < $order} {incr k} {
            lassign [list [expr {$turn_re * $unit_re - $turn_im * $unit_im}] \
                [expr {$turn_re * $unit_im + $turn_im * $unit_re}]] turn_re turn_im
        }
        # The model's polynomial has no memory, so it takes the harmonic's whole
        # amplitude, with the sign of its part in phase with the fundamental.
        set in_phase [expr {($re * $turn_re + $im * $turn_im) / $first}]
        set magnitude [expr {hypot($re, $im) / $first}]
        dict set result ratio$order [expr {$in_phase < 0 ? -$magnitude : $magnitude}]
        dict set result hd${order}_dbc [expr {$magnitude > 0 ? 20.0 * log10($magnitude) : -400.0}]
    }

    # invert s = c + g (v + b2 v^2 + b3 v^3) for v = A cos
    set ratio3 [dict get $result ratio3]
    set b3 [expr {4.0 * $ratio3 / ((1.0 - 3.0 * $ratio3) * $amplitude ** 2)}]
    set gain [expr {$first / ($amplitude * (1.0 + 0.75 * $b3 * $amplitude ** 2))}]
    set b2 [expr {2.0 * [dict get $result ratio2] * $first / ($gain * $amplitude ** 2)}]
    dict set result gain $gain
    dict set result b2 $b2
    dict set result b3 $b3
    return $result
}

# the cdac_array units on each bottom plate, from cap_cmim areas
# The stub wire estimates add the same 1 % to every weight, so they are left out.
proc model::dac_weights {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trim $line] 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trim $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set areas {}
    set ports {}
    foreach line $lines {
        regsub {(^|\s)[$;].*$} $line {} line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "cdac_array"} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            break
        }
        if {[lsearch -exact $words cap_cmim] < 0} {
            continue
        }
        set width {}
        set length {}
        foreach word $words {
            regexp {^w=([0-9.e+-]+)u?$} $word -> width
            regexp {^l=([0-9.e+-]+)u?$} $word -> length
        }
        if {$width eq {} || $length eq {}} {
            error "cap_cmim without w and l: $line"
        }
        lassign [lrange $words 1 2] plus minus
        if {$plus ne "top"} {
            error "cap_cmim not on the top plate: $line"
        }
        dict lappend areas $minus [expr {[number $width width] * [number $length length]}]
    }
    if {$inside || [llength $ports] == 0} {
        error "no complete .subckt cdac_array in the netlist"
    }

    # take the most common capacitor as the unit
    set sizes [dict create]
    dict for {plate list} $areas {
        foreach area $list {
            dict incr sizes [format %.6g $area]
        }
    }
    set unit 0
    set most 0
    dict for {area count} $sizes {
        if {$count > $most} {
            set most $count
            set unit $area
        }
    }
    set weights {}
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        if {![dict exists $areas b$bit]} {
            error "no cap_cmim on bottom plate b$bit"
        }
        set sum 0.0
        foreach area [dict get $areas b$bit] {
            set sum [expr {$sum + $area}]
        }
        lappend weights [format %.6g [expr {$sum / $unit}]]
    }
    return $weights
}

# comparator run at one input, q started at the other state
proc model::comparator_deck {header netlist root vdiff qstart stop_ns} {
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set q_level [expr {$qstart ? "{vdd}" : "0"}]
    set qb_level [expr {$qstart ? "0" : "{vdd}"}]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @STDCELLS@ $stdcells @ROOT@ $root \
        @VDIFF@ [format %.9g $vdiff] @Q@ $q_level @QB@ $qb_level @STOP@ [format %.4g $stop_ns]] {* model bench comparator run, written by scripts/model.tcl
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/circuits/comparator.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* one strobe at 1 ns with 50 ps edges, held to the end of the run
VCLK clksrc 0 PULSE(0 {vdd} 1n 50p 50p 10n 20n)
RCLK clksrc clkc 100
VCLKB clkbsrc 0 PULSE({vdd} 0 1n 50p 50p 10n 20n)
RCLKB clkbsrc clkcb 100
VPHI phisrc 0 {vdd}
RPHI phisrc phi_t 1k

* inputs through the top plates and the series switches
VINP srcp 0 {vcm + @VDIFF@/2}
RSRCP srcp topp 10k
CTOPP topp 0 2.1p
RJOINP topp inp 1.3k
VINN srcn 0 {vcm - @VDIFF@/2}
RSRCN srcn topn 10k
CTOPN topn 0 2.1p
RJOINN topn inn 1.3k

XCMP inp inn clkc clkcb phi_t q qb vdd vss comparator
XLQ qload q vdd vss sg13g2_buf_1
XLQB qbload qb vdd vss sg13g2_buf_1

.ic v(q)=@Q@ v(qb)=@QB@
.csparam half = {vdd/2}

.control
set num_threads=1
save v(clkc) v(q) v(qb) v(vdd)
tran 2p @STOP@n
let supply = -1
let t_clock = -1
let t_q = -1
let q_before = -1
let q_after = -1
meas tran supply find v(vdd) at=0.9n
meas tran t_clock when v(clkc)=$&half rise=1
meas tran t_q when v(q)=$&half cross=1
meas tran q_before find v(q) at=0.9n
meas tran q_after find v(q) at=@STOP@n
echo "comparator_run supply=$&supply clock=$&t_clock q_time=$&t_q q_before=$&q_before q_after=$&q_after"
wrdata comparator_wave v(clkc) v(q) v(qb)
.endc
.end
}]
}

# classify one comparator run: 1, 0 or unresolved (-1), and its delay
proc model::comparator_result {text qstart} {
    set run [tagged $text comparator_run {supply clock q_time q_before q_after}]
    dict with run {}
    if {$supply <= 0 || $clock <= 0} {
        error "a comparator measure failed (supply $supply V, clock edge $clock s)"
    }
    if {$q_before < -0.2 * $supply || $q_after < -0.2 * $supply} {
        error "q was not measured (before $q_before V, after $q_after V)"
    }
    set start [expr {$qstart ? $q_before > 0.8 * $supply : $q_before < 0.2 * $supply}]
    if {!$start} {
        error "q did not start at $qstart (q = $q_before V)"
    }
    set decision -1
    if {$q_after > 0.8 * $supply} {
        set decision 1
    } elseif {$q_after > -0.2 * $supply && $q_after < 0.2 * $supply} {
        set decision 0
    }
    set delay {}
    if {$decision >= 0 && $decision != $qstart} {
        if {$q_time <= $clock} {
            error "q changed but its edge was not measured after the strobe"
        }
        set delay [expr {($q_time - $clock) * 1e9}]
    }
    return [dict create decision $decision delay_ns $delay q_after $q_after]
}

proc model::comparator_run {context tag vdiff qstart stop_ns} {
    dict with context {}
    set deck_path [file join $directory "comparator_$tag.sp"]
    write_file $deck_path [comparator_deck $header $netlist $root $vdiff $qstart $stop_ns]
    set output [ngspice $deck_path]
    file rename -force [file join $directory comparator_wave] [file join $directory "comparator_$tag.txt"]
    return [comparator_result $output $qstart]
}

# one search step: q starts low, so a 1 means q rose
proc model::search_step {context vdiff} {
    variable search_count
    variable search_stop_ns
    incr search_count
    set result [comparator_run $context [format "trip_%02d" $search_count] $vdiff 0 $search_stop_ns]
    set decision [dict get $result decision]
    if {$decision < 0} {
        puts [format "  trip search %+.4f mV: q %.3f V unresolved, taken as 1 beside the trip point" \
            [expr {$vdiff * 1e3}] [dict get $result q_after]]
        return 1
    }
    puts [format "  trip search %+.4f mV: decision %d" [expr {$vdiff * 1e3}] $decision]
    return $decision
}

# delay at one signed overdrive around the trip point
proc model::delay_at {context trip overdrive_mv} {
    set sign [expr {$overdrive_mv > 0 ? 1 : 0}]
    set tag [format "delay_%s%g" [expr {$sign ? "p" : "n"}] [expr {abs($overdrive_mv)}]]
    variable delay_stop_ns
    set result [comparator_run $context $tag [expr {$trip + $overdrive_mv * 1e-3}] [expr {1 - $sign}] $delay_stop_ns]
    if {[dict get $result decision] != $sign} {
        error [format "q did not go to %d at %+g mV around the trip point (q = %.3f V)" \
            $sign $overdrive_mv [dict get $result q_after]]
    }
    puts [format "  delay %+g mV: %.4f ns" $overdrive_mv [dict get $result delay_ns]]
    return [dict get $result delay_ns]
}

# the comparator in reset, as the load on cin of the sampler and cin decks
namespace eval model {
    variable comparator_load {vclk clk0 0 0
rclk clk0 clkc 100
vclkb clkb0 0 {vdd}
rclkb clkb0 clkcb 100
vphi phi0 0 {vdd}
rphi phi0 phi_t 1k
vinn inn0 0 {vcm}
rinn inn0 inn 1k
cinn inn 0 2.1p
xcomparator cin inn clkc clkcb phi_t q qb vdd 0 comparator}
}

# ideal code of a differential input, with the thresholds at whole LSBs, as the convert
# bench's code error takes it
proc model::ideal_code {vdiff lsb} {
    set vdiff [number $vdiff "differential input"]
    set lsb [number $lsb "LSB"]
    if {$lsb <= 0} {
        error "LSB must be positive, got $lsb"
    }
    return [code_error::ideal $vdiff $lsb]
}

# the P array's word for a code
# The P array takes the inverted decisions, and the last decision moves no weight.
proc model::positive_word {code} {
    if {![string is entier -strict $code] || $code < 0 || $code > 1023} {
        error "code is not a 10-bit integer: {$code}"
    }
    return [expr {511 - ($code >> 1)}]
}

# the P array's word in each deck period, from the ideal code of the sample held one
# period earlier, with the input in units of VREF
proc model::previous_words {count period_ns edge_ns tone_hz fraction phase_deg} {
    if {![string is entier -strict $count] || $count < 1} {
        error "word count is not a positive integer: {$count}"
    }
    foreach value [list $period_ns $edge_ns $tone_hz $fraction $phase_deg] {
        number $value "tone or timing"
    }
    if {$period_ns <= 0 || $tone_hz <= 0} {
        error "period and tone frequency must be positive"
    }
    set pi [expr {acos(-1)}]
    set words {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {(($k - 1) * $period_ns + $edge_ns) * 1e-9}]
        set vdiff [expr {2.0 * $fraction * sin(2.0 * $pi * $tone_hz * $time + $phase_deg * $pi / 180.0)}]
        lappend words [positive_word [ideal_code $vdiff [expr {2.0 / 1024}]]]
    }
    return $words
}

# cdac_driver inputs, one word a deck period, each input from its own source
proc model::driver_sources {words period_ns} {
    variable return_ns
    variable track_ns
    variable load_ns
    variable driver_ohm
    variable driver_edge_ps
    variable bench_clock_hz
    foreach word $words {
        if {![string is entier -strict $word] || $word < 0 || $word > 511} {
            error "DAC word is not a 9-bit integer: {$word}"
        }
    }
    if {[llength $words] == 0} {
        error "no DAC words"
    }
    set edge [expr {$driver_edge_ps * 1e-3}]
    set clock_ns [expr {1e9 / $bench_clock_hz}]
    set clear [expr {$return_ns + $clock_ns / 2.0}]
    set load [expr {$track_ns + $load_ns}]
    set lines {}

    # park from the rising edge of T0 to that of T1
    set timing [format "%.6gn %.6gn %.6gn %.6gn %.9gn" $return_ns $edge $edge [expr {$clock_ns - $edge}] $period_ns]
    lappend lines "vpark parks 0 pulse(0 {vdd} $timing)" "rpark parks park $driver_ohm"
    lappend lines "vparkb parkbs 0 pulse({vdd} 0 $timing)" "rparkb parkbs park_b $driver_ohm"

    # hold p high and t low from the falling edge of T0 to the load
    set timing [format "%.6gn %.6gn %.6gn %.6gn %.9gn" $clear $edge $edge [expr {$load - $clear - $edge}] $period_ns]
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        lappend lines "vp$bit p${bit}s 0 pulse(0 {vdd} $timing)" "rp$bit p${bit}s p$bit $driver_ohm"
    }
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend lines "vt$bit t${bit}s 0 pulse({vdd} 0 $timing)" "rt$bit t${bit}s t$bit $driver_ohm"
    }

    # Clear d with p and t, then step it to the next word at the load. The P array takes
    # the inverted decision, so its cleared lines are high.
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        set level [expr {([lindex $words 0] >> $bit) & 1 ? {{vdd}} : 0}]
        set points [list "0 $level"]
        for {set k 0} {$k < [llength $words]} {incr k} {
            set start [expr {$k * $period_ns}]
            lappend points [format "%.9gn %s %.9gn {vdd}" [expr {$start + $clear}] $level [expr {$start + $clear + $edge}]]
            if {$k + 1 < [llength $words]} {
                set level [expr {([lindex $words $k+1] >> $bit) & 1 ? {{vdd}} : 0}]
                lappend points [format "%.9gn {vdd} %.9gn %s" [expr {$start + $load}] [expr {$start + $load + $edge}] $level]
            }
        }
        set text "vd$bit d${bit}s 0 pwl("
        for {set first 0} {$first < [llength $points]} {incr first 4} {
            append text [join [lrange $points $first [expr {$first + 3}]] " "] "\n+ "
        }
        lappend lines "[string range $text 0 end-3])" "rd$bit d${bit}s d$bit $driver_ohm"
    }
    return [join $lines \n]
}

# one side's sampling network on a coherent tone
proc model::sampler_deck {header netlist root} {
    variable record_points
    variable record_cycles
    variable settle_points
    variable break_ns
    variable track_ns
    variable held_read_ns
    variable join_delay_ns
    variable return_ns
    variable load_ns
    variable settle_min_ns
    variable tone_phase_deg
    variable bench_clock_hz
    lassign [tone] tone_hz amplitude_fraction
    set period_ns [expr {$record_cycles / $tone_hz / $record_points * 1e9}]
    if {$period_ns - $track_ns - $load_ns < $settle_min_ns} {
        error [format "a %.4g ns record period leaves the DAC less than %.4g ns to settle" $period_ns $settle_min_ns]
    }
    if {$return_ns <= $break_ns || $return_ns + 1e9 / $bench_clock_hz >= $track_ns
        || $held_read_ns >= $join_delay_ns || $load_ns <= $join_delay_ns} {
        error "the sampler's frame times are out of order"
    }
    variable comparator_load
    set points [expr {$record_points + $settle_points}]
    set words [previous_words $points $period_ns $track_ns $tone_hz $amplitude_fraction $tone_phase_deg]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @COMPARATOR_LOAD@ $comparator_load \
        @PERIOD@ [format %.9g $period_ns] @FIN@ [format %.9g $tone_hz] @AMP@ [format %.9g $amplitude_fraction] \
        @PHASE@ [format %.6g $tone_phase_deg] @DRIVERS@ [driver_sources $words $period_ns] \
        @BREAK@ [format %.6g $break_ns] \
        @TRACK@ [format %.6g [expr {$track_ns - $break_ns - 0.05}]] \
        @JOIN@ [format %.6g [expr {$track_ns + $join_delay_ns}]] \
        @JOINWIDTH@ [format %.6g [expr {$period_ns - $track_ns - $join_delay_ns - 0.05}]] \
        @READ@ [format %.6g [expr {($track_ns + $held_read_ns) * 1e-9}]] \
        @POINTS@ $points @STOP@ [format %.6g [expr {$points * $period_ns}]]] {* model bench sampler run, written by scripts/model.tcl
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/comparator.spice

.param period = @PERIOD@n
.param fin = @FIN@
.param amp = {@AMP@*vref}

* supplies, reference and common mode as on the converter rig
vdd vdd 0 {vdd}
vref0 ref0 0 {vref}
rref ref0 vref 0.5
cref vref 0 1n
vcm0 cm0 0 {vcm}
rcm cm0 vcm 5
ccm vcm 0 1n

* one side of the -1 dBFS tone through 50 ohm
vin0 in0 0 sin({vcm} {amp} {fin} 0 0 @PHASE@)
rin in0 vin 50

* break join at the end of T11, track to the fall of T1, then join again
vsample sample0 0 pulse(0 {vdd} @BREAK@n 50p 50p @TRACK@n {period})
rsample sample0 sample 50
csample sample 0 20f
vjoin join0 0 pulse(0 {vdd} @JOIN@n 50p 50p @JOINWIDTH@n {period})
rjoin join0 join 200
cjoin join 0 15f
xswitch vin top sample vdd 0 bootstrap_switch
xinput top cin sample join vcm vdd 0 comp_input

* the array at the previous sample's code until it returns to the reset code
@DRIVERS@
xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 0 cdac_array
xdriver d8 d7 d6 d5 d4 d3 d2 d1 d0 t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0 park park_b b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd 0 cdac_driver

* the comparator in reset loads cin
@COMPARATOR_LOAD@

.csparam period_s = {period}

.control
set num_threads=1
set numdgt=10
save v(top) v(vin) v(sample) v(join) v(cin) v(xswitch.g) v(b8) v(b7) v(b0)
* The step is capped at 100 ps as in the converter benches, not at the 10 ps print step
* that ngspice takes by default (design note on the CI time)
tran 10p @STOP@n 0 100p
let k = 0
while k lt @POINTS@
  let held = -100
  let t_read = k*period_s + @READ@
  meas tran held find v(top) at=$&t_read
  let held_volt = held
  echo "held_sample index=$&k"
  print held_volt
  let k = k + 1
end
wrdata sampler_wave v(top) v(vin) v(sample) v(join) v(cin) v(xswitch.g) v(b8) v(b7) v(b0)
.endc
.end
}]
}

# read the held samples in order, each index line followed by its value
proc model::held_samples {text count} {
    set samples {}
    set pattern {^held_sample index=(\S+)\s*\n\s*held_volt\s*=\s*(\S+)\s*$}
    foreach {-> index value} [regexp -all -inline -line $pattern $text] {
        if {$index != [llength $samples]} {
            error "held sample $index out of order"
        }
        set value [number $value "held sample $index"]
        if {$value < -10} {
            error "held sample $index was not measured"
        }
        lappend samples $value
    }
    if {[regexp -all -line {^held_sample} $text] != [llength $samples]} {
        error "a held sample line has no value after it"
    }
    if {[llength $samples] != $count} {
        error "expected $count held samples, found [llength $samples]"
    }
    return $samples
}

# test tone: frequency and amplitude per side as a fraction of VREF
proc model::tone {} {
    variable bench_clock_hz
    variable frame_periods
    variable tone_bin
    variable tone_points
    variable tone_dbfs
    set rate [expr {$bench_clock_hz / $frame_periods}]
    return [list [expr {$rate * $tone_bin / $tone_points}] [expr {0.5 * 10 ** ($tone_dbfs / 20.0)}]]
}

# capacitance at cin with both switches of comp_input open and the comparator in reset
proc model::cin_deck {header netlist root} {
    variable comparator_load
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @COMPARATOR_LOAD@ $comparator_load] {* model bench cin capacitance, written by scripts/model.tcl
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/comparator.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vtop top0 0 {vcm}
rtop top0 top 50
vsample sample0 0 0
rsample sample0 sample 1k
vjoin join0 0 0
rjoin join0 join 1k
xinput top cin sample join vcm vdd 0 comp_input
rbias cin vcm 1g
iprobe 0 cin dc 0 ac 1

@COMPARATOR_LOAD@

.control
set num_threads=1
ac lin 1 1meg 1meg
let cin_ff = 1e15 / (2 * pi * 1e6 * mag(v(cin)))
echo "cin_ff = $&cin_ff"
.endc
.end
}]
}

proc model::print_figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc model::main {} {
    variable search_low
    variable search_high
    variable search_steps
    variable search_count 0
    variable overdrives_mv
    variable fit_mv
    variable record_points
    variable record_cycles
    variable settle_points
    variable seed
    variable unit_ff
    variable unit_sigma
    variable strobe_ns
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set directory [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $directory
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    read_file $header
    set netlist_text [read_file $netlist]
    set context [dict create directory $directory header $header netlist $netlist root $root]
    set vref [figure [read_file $header] .param\ vref]

    # find the trip point with q starting low
    puts "model: trip point search, [format %.4g [expr {$search_low * 1e3}]] to [format %.4g [expr {$search_high * 1e3}]] mV"
    lassign [trip_search [list model::search_step $context] $search_low $search_high $search_steps] trip bracket
    puts [format "model: trip point %+.4f mV within %.1f uV" [expr {$trip * 1e3}] [expr {$bracket * 1e6}]]

    # measure the delay around it in both polarities
    set transistor {}
    foreach overdrive $overdrives_mv {
        foreach sign {1 -1} {
            dict set transistor [expr {$sign * $overdrive}] [delay_at $context $trip [expr {$sign * $overdrive}]]
        }
    }

    # fit at the two chosen overdrives, on the mean of both polarities
    lassign $fit_mv first second
    set fit [fit_delay $first [expr {([dict get $transistor $first] + [dict get $transistor -$first]) / 2.0}] \
        $second [expr {([dict get $transistor $second] + [dict get $transistor -$second]) / 2.0}]]
    puts [format "model: delay fit t0 %.4f ns, tau %.4f ns" [dict get $fit t0_ns] [dict get $fit tau_ns]]

    # estimate the noise with the project's noise bench
    puts "model: noise estimate"
    set noise_path [file join $directory noise.sp]
    write_file $noise_path [wrap_bench [file join $root benches noise.sp] $header $netlist $root]
    set noise_mv [figure [ngspice $noise_path] input_noise_mv]

    # count the top-plate capacitance outside the array with the project's bench
    puts "model: top-plate capacitance outside the array"
    set parasitic_path [file join $directory top_parasitic.sp]
    write_file $parasitic_path [wrap_bench [file join $root benches top_parasitic.sp] $header $netlist $root]
    set top_parasitic_ff [figure [ngspice $parasitic_path] top_parasitic_ff]

    puts "model: comparator input capacitance"
    set cin_path [file join $directory cin.sp]
    write_file $cin_path [cin_deck $header $netlist $root]
    set cin_ff [figure [ngspice $cin_path] cin_ff]

    # Sample one side only. The other side is the same circuit driven in antiphase, and
    # its array returns from its own code, which is within one unit of this side's for the
    # inverted input. Even orders cancel in the difference, and odd orders and the gain
    # are this side's.
    puts "model: sampler, $record_points held samples over $record_cycles tone periods"
    set sampler_path [file join $directory sampler.sp]
    write_file $sampler_path [sampler_deck $header $netlist $root]
    set output [ngspice $sampler_path]
    set held [lrange [held_samples $output [expr {$record_points + $settle_points}]] $settle_points end]
    lassign [tone] tone_hz amplitude_fraction
    set sampler [sampler_fit $held $record_cycles [expr {$amplitude_fraction * $vref}]]
    set sampler_gain [dict get $sampler gain]
    set sampler_a3 [expr {[dict get $sampler b3] / 4.0}]
    puts [format "model: one side gain %.5f, b2 %.4g 1/V, b3 %.4g 1/V2" $sampler_gain [dict get $sampler b2] [dict get $sampler b3]]

    set weights [dac_weights $netlist_text]
    puts "model: DAC weights $weights units"

    # build the model and judge its delay curve at the five other overdrives
    set model_dir [file join $directory model]
    file mkdir $model_dir
    uplevel #0 [list source [file join $root scripts model_run.tcl]]
    ::model_run::build $model_dir
    set params [dict create seed $seed vref_v $vref unit_ff $unit_ff unit_sigma $unit_sigma \
        top_parasitic_ff $top_parasitic_ff cin_ff $cin_ff sampler_gain $sampler_gain sampler_a2 0 \
        sampler_a3 $sampler_a3 offset_mv [expr {-$trip * 1e3}] noise_mv $noise_mv \
        delay_t0_ns [dict get $fit t0_ns] delay_tau_ns [dict get $fit tau_ns] strobe_ns $strobe_ns]
    foreach bit {8 7 6 5 4 3 2 1 0} weight $weights {
        dict set params weight$bit $weight
    }
    set judged {}
    foreach overdrive $overdrives_mv {
        if {$overdrive ni $fit_mv} {
            lappend judged $overdrive [expr {-$overdrive}]
        }
    }
    # The overdrives are already taken from the trip point, so the model's delay curve
    # is run without its offset and noise.
    set delay_params [dict merge $params [dict create offset_mv 0 noise_mv 0]]
    set model_ns [::model_run::delays $model_dir $delay_params $judged]
    set reference {}
    foreach overdrive $judged {
        lappend reference [dict get $transistor $overdrive]
    }
    lassign [worst_error $reference $model_ns] delay_error where
    foreach overdrive $judged reference_ns $reference judged_ns $model_ns {
        puts [format "  judged %+g mV: transistors %.4f ns, model %.4f ns" $overdrive $reference_ns $judged_ns]
    }
    puts "model: worst delay error at [lindex $judged $where] mV"

    # run the converter model on the sine
    puts "model: sine, seed $seed"
    set spectrum [::model_run::sine $model_dir $params]
    foreach name {sndr_db enob sfdr_db} {
        if {![dict exists $spectrum $name]} {
            error "the model's sine run gave no $name"
        }
        dict set spectrum $name [number [dict get $spectrum $name] $name]
    }

    print_figure sndr_db [dict get $spectrum sndr_db]
    print_figure enob [dict get $spectrum enob]
    print_figure sfdr_db [dict get $spectrum sfdr_db]
    print_figure delay_error_pct $delay_error
    print_figure trip_mv [expr {$trip * 1e3}]
    print_figure noise_mv $noise_mv
    # one side's harmonics, whose second cancels in the difference
    print_figure hd2_dbc [dict get $sampler hd2_dbc]
    print_figure hd3_dbc [dict get $sampler hd3_dbc]
    print_figure sampler_gain $sampler_gain
    print_figure sampler_a3 $sampler_a3
    print_figure top_parasitic_ff $top_parasitic_ff
    print_figure cin_ff $cin_ff
    print_figure delay_t0_ns [dict get $fit t0_ns]
    print_figure delay_tau_ns [dict get $fit tau_ns]
}

if {[info script] eq $::argv0} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
