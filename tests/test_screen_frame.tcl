# screen frame tests

source [file join $root scripts screen_frame.tcl]

# a log as the screen frame deck prints it
proc frame_log {codes} {
    set text "Circuit: * screen frame run\n"
    set index 1
    foreach code $codes {
        append text "frame $index code = $code\n"
        incr index
    }
    return $text
}

test "screen frame: good latch reads back both loaded states" {
    set codes [screen_frame::frames [frame_log {1023 1 0 0}]]
    same [screen_frame::wrong_reads $codes {{1 1} {0 0}}] 0
}

test "screen frame: a good read where a flip was due counts as wrong" {
    set codes [screen_frame::frames [frame_log {1023 1}]]
    same [screen_frame::wrong_reads $codes {{1 0}}] 1
    set codes [screen_frame::frames [frame_log {0 0}]]
    same [screen_frame::wrong_reads $codes {{0 1}}] 1
}

test "screen frame: a flipped read counts once per screen, in either order" {
    set codes [screen_frame::frames [frame_log {1023 0 0 0}]]
    same [screen_frame::wrong_reads $codes {{1 1} {0 0}}] 1
    set codes [screen_frame::frames [frame_log {1023 1 0 1}]]
    same [screen_frame::wrong_reads $codes {{1 1} {0 0}}] 1
}

test "screen frame: a screen code with upper bits set is wrong" {
    set codes [screen_frame::frames [frame_log {1023 513}]]
    same [screen_frame::wrong_reads $codes {{1 1}}] 1
}

test "screen frame: a load frame that missed full scale fails" {
    set codes [screen_frame::frames [frame_log {1022 1}]]
    fails {screen_frame::wrong_reads $codes {{1 1}}} "*cannot be judged*"
}

test "screen frame: a missing screen frame fails" {
    set codes [screen_frame::frames [frame_log {1023}]]
    fails {screen_frame::wrong_reads $codes {{1 1}}} "*no code*"
}

test "screen frame: an unmeasured or garbled frame line fails" {
    fails {screen_frame::frames "frame 1 code = unmeasured\n"} "*unreadable*"
    fails {screen_frame::frames "frame 2 code = 2048\n"} "*unreadable*"
    fails {screen_frame::frames "frame x code = 5\n"} "*unreadable*"
}

test "screen frame: phi_t is low for exactly one period from each screen frame's T0" {
    set line [screen_frame::phi_source {{1 1} {0 0}}]
    same [string match "*92.550n {vdd} 92.650n 0 97.550n 0 97.650n {vdd}*" $line] 1
    same [string match "*212.550n {vdd} 212.650n 0 217.550n 0 217.650n {vdd}*" $line] 1
}

test "screen frame: the input steps to the second load at the end of the screen frame's T3" {
    set line [screen_frame::input_source vinp0 p {{1 1} {0 0}}]
    same [string match "*110.000n {vcm + 1 * 1 * (vref + 30m) / 2} 111.000n {vcm + 1 * -1 * (vref + 30m) / 2})" $line] 1
    set line [screen_frame::input_source vinn0 n {{0 1}}]
    same $line "vinn0 inn0 0 pwl(0 {vcm + -1 * -1 * (vref + 30m) / 2})"
}
