# datasheet table tests

source [file join $root scripts datasheet_table.tcl]


test "datasheet: a max row misses only where a figure is above it, in either order" {
    set row [dict create name delay about x max 1.8 unit ns stretch false]
    same [datasheet::status $row {{tt 0.9} {slow_cold 1.9}}] "**missed** at slow_cold"
    same [datasheet::status $row {{slow_cold 1.9} {tt 0.9}}] "**missed** at slow_cold"
    same [datasheet::status $row {{tt 0.9} {slow_cold 1.8}}] "met"
}

test "datasheet: a min row misses below it, and a stretch row says so" {
    set row [dict create name sndr about x min 54 unit dB stretch false]
    same [datasheet::status $row {{tt 59.7} {fast_hot 27}}] "**missed** at fast_hot"
    set row [dict create name noise about x max 0.6 unit mV stretch true]
    same [datasheet::status $row {{tt 0.7}}] "stretch, **missed** at tt"
}

test "datasheet: corners come in the specification's order and samples are counted" {
    same [datasheet::places {{fs 1} {tt 1} {slow_cold 1}}] "tt, slow_cold, fs"
    same [datasheet::places {{{tt sample 1} 1} {{tt sample 2} 1}}] "tt, 2 samples"
}

test "datasheet: garbled or headless values fail" {
    set path [file join $root tests cases datasheet_values_garbled.csv]
    fails {datasheet::values $path} "*no number*"
    set path [file join $root tests cases datasheet_values_headless.csv]
    fails {datasheet::values $path} "*header*"
    fails {datasheet::values [file join $root tests cases no_such_file.csv]} "*cannot read*"
}

test "datasheet: values are grouped by row" {
    set figures [datasheet::values [file join $root tests cases datasheet_values.csv]]
    same [dict get $figures delay] {{tt 0.883} {slow_cold 1.18}}
    same [dict get $figures offset] {{{tt, sigma of 40 samples} 2.03}}
}
