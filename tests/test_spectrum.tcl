# spectrum tests

source [file join $root scripts spectrum.tcl]

# tone in bin with optional spurs {bin relative_db ...}, in full-scale units
proc tone {count bin {spurs {}} {amplitude 1.0}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $count + 0.3)}]
        foreach {spur db} $spurs {
            set x [expr {$x + $amplitude * pow(10.0, $db / 20.0) * sin(2.0 * $pi * $spur * $n / $count + 1.1)}]
        }
        lappend samples $x
    }
    return $samples
}

# ideal 10-bit codes of a sine with its peak at full scale
proc quantised {count bin} {
    set codes {}
    foreach x [tone $count $bin {} 511.5] {
        lappend codes [expr {min(1023, max(0, int(floor($x)) + 512))}]
    }
    return $codes
}

test "tone with a -40 dBc second tone" {
    set figures [spectrum::measure [tone 1024 101 {300 -40}] 101]
    near [dict get $figures sndr_db] 40.0 0.01
    near [dict get $figures sfdr_db] 40.0 0.01
    same [dict get $figures spur_bin] 300
}

test "signal taken from the given bin, not the largest" {
    set figures [spectrum::measure [tone 1024 101 {300 -40}] 300]
    near [dict get $figures sndr_db] -40.0 0.01
}

test "worst spur picked in either order" {
    set one [spectrum::measure [tone 1024 101 {200 -50 350 -60}] 101]
    set two [spectrum::measure [tone 1024 101 {200 -60 350 -50}] 101]
    near [dict get $one sfdr_db] 50.0 0.01
    near [dict get $two sfdr_db] 50.0 0.01
    same [dict get $one spur_bin] 200
    same [dict get $two spur_bin] 350
    near [dict get $one sndr_db] [expr {-10.0 * log10(1e-5 + 1e-6)}] 0.01
    near [dict get $two sndr_db] [expr {-10.0 * log10(1e-5 + 1e-6)}] 0.01
}

test "spur at Nyquist counted once" {
    set samples {}
    set n 0
    foreach x [tone 1024 101] {
        lappend samples [expr {$x + 0.01 * (($n % 2) ? -1.0 : 1.0)}]
        incr n
    }
    near [dict get [spectrum::measure $samples 101] sfdr_db] [expr {10.0 * log10(0.5 / 1e-4)}] 0.01
}

test "DC is left out" {
    set samples {}
    foreach x [tone 1024 101 {300 -40}] {
        lappend samples [expr {$x + 5.0}]
    }
    near [dict get [spectrum::measure $samples 101] sndr_db] 40.0 0.01
}

test "ideal 10-bit full-scale sine near Nyquist" {
    set figures [spectrum::measure [quantised 1024 511] 511]
    near [dict get $figures sndr_db] 61.96 0.3
    near [dict get $figures enob] 10.0 0.05
}

test "plain transform agrees with the FFT" {
    set samples [tone 64 7 {20 -30}]
    foreach fast [spectrum::fft $samples] plain [spectrum::dft $samples] {
        near [lindex $fast 0] [lindex $plain 0] 1e-9
        near [lindex $fast 1] [lindex $plain 1] 1e-9
    }
    near [dict get [spectrum::measure [tone 1000 101 {300 -40}] 101] sndr_db] 40.0 0.01
}

test "code file read back" {
    set codes [spectrum::read_codes [file join $root tests cases spectrum_codes.txt] 16]
    same [llength $codes] 16
    same [lindex $codes 0] 512
    same [lindex $codes end] 1023
}

test "missing, short and garbled code files fail" {
    set cases [file join $root tests cases]
    fails {spectrum::read_codes [file join $cases spectrum_none.txt]} "*missing*"
    fails {spectrum::read_codes [file join $cases spectrum_codes.txt] 1024} "*16 codes, 1024 expected"
    fails {spectrum::read_codes [file join $cases spectrum_garbled.txt]} "unreadable code on line 3*"
    fails {spectrum::read_codes [file join $cases spectrum_range.txt]} "unreadable code on line 2*"
}

test "bad samples and bins fail" {
    fails {spectrum::measure {1 2 3} 1} "*too few*"
    fails {spectrum::measure [lreplace [tone 64 7] 5 5 x] 7} "*not a number"
    fails {spectrum::measure [tone 64 7] 0} "*outside*"
    fails {spectrum::measure [tone 64 7] 32} "*outside*"
    fails {spectrum::measure [lrepeat 64 0.0] 7} "*zero*"
}

test "command prints the figures and fails on a bad file" {
    set output [exec tclsh [file join $root scripts spectrum.tcl] [file join $root tests cases spectrum_codes.txt] 3]
    if {![regexp -line {^sndr_db = -?[0-9.]+$} $output]} {
        error "no sndr_db line in {$output}"
    }
    if {![catch {exec tclsh [file join $root scripts spectrum.tcl] [file join $root tests cases spectrum_garbled.txt] 3 2>@1}]} {
        error "a garbled file passed"
    }
}
