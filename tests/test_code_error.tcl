# code error tests

source [file join $root scripts code_error.tcl]
set lsb [expr {2.0 / 1024}]

test "ideal code at and around mid-scale" {
    same [code_error::ideal 0.0 $lsb] 512
    same [code_error::ideal [expr {-0.5 * $lsb}] $lsb] 511
    same [code_error::ideal [expr {0.999 * $lsb}] $lsb] 512
    same [code_error::ideal $lsb $lsb] 513
}

test "ideal code scale and sign" {
    same [code_error::ideal [expr {100.5 * $lsb}] $lsb] 612
    same [code_error::ideal [expr {-100.5 * $lsb}] $lsb] 411
}

test "ideal code clips at both ends" {
    same [code_error::ideal 1.5 $lsb] 1023
    same [code_error::ideal -1.5 $lsb] 0
}

test "worst error picked in either order" {
    set one "conversion 1 vd_mv = 0 code = 512\nconversion 2 vd_mv = 195.8 code = 613\nconversion 3 vd_mv = -195.8 code = 408\n"
    set two "conversion 1 vd_mv = 0 code = 512\nconversion 2 vd_mv = -195.8 code = 408\nconversion 3 vd_mv = 195.8 code = 613\n"
    same [code_error::figures $one $lsb] {3 0}
    same [code_error::figures $two $lsb] {3 0}
}

test "start-up conversion is kept apart" {
    set text "conversion 1 vd_mv = 0 code = 517\nconversion 2 vd_mv = 0 code = 511\n"
    same [code_error::figures $text $lsb] {1 5}
}

test "garbled conversion line fails" {
    fails {code_error::figures "conversion 1 vd_mv = 0 code = 512\nconversion 2 vd_mv = x code = 5\n" $lsb} "unreadable*"
    fails {code_error::figures "conversion 1 vd_mv = 0 code = 512\nconversion 2 vd_mv = 0 code = 1024\n" $lsb} "unreadable*"
}

test "missing conversions fail" {
    fails {code_error::figures "" $lsb} "*at least two*"
    fails {code_error::figures "conversion 1 vd_mv = 0 code = 512\nconversion 3 vd_mv = 0 code = 512\n" $lsb} "*missing*"
}

test "command fails without its run folder" {
    set saved [array get env]
    unset -nocomplain env(SIGNOFF_DIR)
    set status [catch {exec tclsh [file join $root scripts code_error.tcl] 2>@1} output]
    array set env $saved
    if {!$status} {
        error "ran without SIGNOFF_DIR: $output"
    }
}
