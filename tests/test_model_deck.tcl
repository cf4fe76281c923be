# model sampler deck tests

source [file join $root scripts model.tcl]

# one source line of a deck, continuations joined, as {kind values}
proc deck_source {deck name} {
    set text [string map [list "\n+ " " "] $deck]
    if {![regexp -line "^$name \\S+ 0 (pulse|pwl)\\((.*)\\)\\s*\$" $text -> kind body]} {
        error "no source $name in the deck"
    }
    set values {}
    foreach word $body {
        if {$word eq "vdd"} {
            lappend values 1.0
        } elseif {[regexp {^([-+0-9.e]+)n$} $word -> number]} {
            lappend values $number
        } elseif {[regexp {^([-+0-9.e]+)p$} $word -> number]} {
            lappend values [expr {$number * 1e-3}]
        } elseif {$word eq "period"} {
            lappend values $::deck_period
        } else {
            lappend values $word
        }
    }
    return [list $kind $values]
}

# level of a deck source at a time in ns, vdd taken as 1
proc deck_level {deck name time} {
    lassign [deck_source $deck $name] kind values
    if {$kind eq "pulse"} {
        lassign $values low high delay rise fall width period
        if {$time < $delay} {
            return $low
        }
        set phase [expr {fmod($time - $delay, $period)}]
        if {$phase < $rise} {
            return [expr {$low + ($high - $low) * $phase / $rise}]
        }
        if {$phase < $rise + $width} {
            return $high
        }
        if {$phase < $rise + $width + $fall} {
            return [expr {$high + ($low - $high) * ($phase - $rise - $width) / $fall}]
        }
        return $low
    }
    set level [lindex $values 1]
    foreach {start from} [lrange $values 0 end-2] {end to} [lrange $values 2 end] {
        if {$end eq {}} {
            break
        }
        if {$time >= $start && $time <= $end} {
            return [expr {$from + ($to - $from) * ($time - $start) / ($end - $start)}]
        }
        set level $to
    }
    return $level
}

# the word the d sources carry at a time
proc deck_word {deck time} {
    set word 0
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        set level [deck_level $deck vd$bit $time]
        if {$level > 0.01 && $level < 0.99} {
            error "d$bit is between levels at $time ns"
        }
        set word [expr {$word | (($level > 0.5 ? 1 : 0) << $bit)}]
    }
    return $word
}

test "ideal code at and beside the thresholds" {
    set lsb [expr {2.0 / 1024}]
    same [model::ideal_code 0 $lsb] 512
    same [model::ideal_code -1e-9 $lsb] 511
    same [model::ideal_code [expr {0.999 * $lsb}] $lsb] 512
    same [model::ideal_code [expr {3 * $lsb}] $lsb] 515
    same [model::ideal_code [expr {-300.5 * $lsb}] $lsb] 211
    same [model::ideal_code 2.0 $lsb] 1023
    same [model::ideal_code -2.0 $lsb] 0
}

test "P word is the inverted code less its last decision" {
    same [model::positive_word 512] 255
    same [model::positive_word 513] 255
    same [model::positive_word 514] 254
    same [model::positive_word 511] 256
    same [model::positive_word 1023] 0
    same [model::positive_word 0] 511
}

test "code and word refuse garbled input" {
    fails {model::ideal_code 0.1x [expr {2.0 / 1024}]} "*not a number*"
    fails {model::ideal_code 0.1 0} "*positive*"
    fails {model::positive_word 1024} "*10-bit*"
    fails {model::positive_word 12.5} "*10-bit*"
    fails {model::positive_word -1} "*10-bit*"
}

# A 25 MHz tone sampled every 10 ns moves a quarter period a sample, so at 45 degrees the
# input alternates in pairs: -, +, +, -, - for the samples before frames 0 to 4.
test "each frame takes the word of the sample one period earlier" {
    set words [model::previous_words 5 10 0 25e6 0.5 45]
    same $words {437 74 74 437 437}
    set words [model::previous_words 5 10 10 25e6 0.5 45]
    same $words {74 74 437 437 74}
}

test "previous words refuse garbled input" {
    fails {model::previous_words 0 10 0 25e6 0.5 45} "*positive integer*"
    fails {model::previous_words 5 10 0 x 0.5 45} "*not a number*"
    fails {model::previous_words 5 -10 0 25e6 0.5 45} "*positive*"
}

test "driver sources hold each word until park and load the next after the hold" {
    set ::deck_period 15
    set deck [model::driver_sources {256 1 510} 15]
    same [deck_word $deck 2.0] 256
    same [deck_word $deck 7.0] 511
    same [deck_word $deck 11.5] 1
    same [deck_word $deck 18.0] 1
    same [deck_word $deck 22.0] 511
    same [deck_word $deck 26.5] 510
    same [deck_word $deck 40.0] 511
    near [deck_level $deck vpark 3.3] 0
    near [deck_level $deck vpark 3.5] 1
    near [deck_level $deck vpark 8.3] 1
    near [deck_level $deck vpark 8.5] 0
    near [deck_level $deck vparkb 3.5] 0
    near [deck_level $deck vparkb 8.5] 1
    near [deck_level $deck vp8 5.8] 0
    near [deck_level $deck vp8 6.0] 1
    near [deck_level $deck vp0 10.9] 1
    near [deck_level $deck vp0 11.1] 0
    near [deck_level $deck vp3 18.4] 0
    near [deck_level $deck vpark 18.5] 1
    near [deck_level $deck vt7 5.8] 1
    near [deck_level $deck vt7 6.0] 0
    near [deck_level $deck vt0 11.1] 1
    if {![regexp -line {^rd0 d0s d0 100$} $deck] || ![regexp -line {^rpark parks park 100$} $deck]} {
        error "a driver input has no 100 ohm source resistance"
    }
}

test "driver sources refuse a garbled word" {
    fails {model::driver_sources {256 x} 15} "*9-bit*"
    fails {model::driver_sources {256 512} 15} "*9-bit*"
    fails {model::driver_sources {} 15} "*no DAC words*"
}

test "sampler deck returns the previous sample's word inside the frame" {
    lassign [model::tone] tone_hz fraction
    set period [expr {$model::record_cycles / $tone_hz / $model::record_points * 1e9}]
    set ::deck_period $period
    set deck [model::sampler_deck header.spice netlist.spice /root]
    set count [expr {$model::record_points + $model::settle_points}]
    set pi [expr {acos(-1)}]
    foreach frame [list 1 2 17 [expr {$count - 1}]] {
        set start [expr {$frame * $period}]

        # join breaks, then sample closes the switch
        near [deck_level $deck vjoin [expr {$start - 0.1}]] 1
        near [deck_level $deck vjoin [expr {$start + 0.1}]] 0
        near [deck_level $deck vsample [expr {$start + 0.4}]] 0
        near [deck_level $deck vsample [expr {$start + 0.6}]] 1

        # the array holds the code of the last sample until park, 0.9 ns into T0
        set time [expr {(($frame - 1) * $period + 10.0) * 1e-9}]
        set vdiff [expr {2 * $fraction * sin(2 * $pi * $tone_hz * $time + $pi / 18)}]
        set code [expr {int(floor($vdiff * 512)) + 512}]
        same [deck_word $deck [expr {$start + 3.3}]] [expr {511 - $code / 2}]
        near [deck_level $deck vp8 [expr {$start + 3.3}]] 0
        near [deck_level $deck vt0 [expr {$start + 3.3}]] 1
        near [deck_level $deck vpark [expr {$start + 3.3}]] 0
        near [deck_level $deck vpark [expr {$start + 3.5}]] 1

        # p and t take over the reset code before park ends at T1
        near [deck_level $deck vp8 [expr {$start + 6.0}]] 1
        near [deck_level $deck vt0 [expr {$start + 6.0}]] 0
        near [deck_level $deck vpark [expr {$start + 8.5}]] 0

        # the sampling edge at the fall of T1, join 0.8 ns later
        near [deck_level $deck vsample [expr {$start + 9.95}]] 1
        near [deck_level $deck vsample [expr {$start + 10.1}]] 0
        near [deck_level $deck vjoin [expr {$start + 10.75}]] 0
        near [deck_level $deck vjoin [expr {$start + 10.9}]] 1
    }
    if {![regexp -line {^\s*let t_read = k\*period_s \+ 1.065e-08$} $deck]} {
        error "the held sample is not read 0.65 ns after the sampling edge"
    }
    if {![regexp -line {^set num_threads=1$} $deck]} {
        error "the deck does not run on one thread"
    }
}

test "sampler deck refuses a record period too short for the DAC" {
    set saved $model::record_points
    set model::record_points 40
    set status [catch {model::sampler_deck header.spice netlist.spice /root} message]
    set model::record_points $saved
    if {!$status || ![string match "*to settle*" $message]} {
        error "expected a settling error, got {$message}"
    }
}
