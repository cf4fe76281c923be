# Layout picture of the comparator core

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build layout]
set output [file join $root doc core_layout.png]
set width_px 520

# layer colours, drawn in this order with 45 % cover
set layers {
    nwell        {200 200 200}
    pwell        {}
    ndiff        {60 170 60}
    ndiffc       {60 170 60}
    psubdiff     {150 110 40}
    psubdiffcont {150 110 40}
    pdiff        {150 110 40}
    pdiffc       {150 110 40}
    nsubdiff     {60 170 60}
    nsubdiffcont {60 170 60}
    nmos         {210 40 40}
    pmos         {210 40 40}
    poly         {210 40 40}
    polycont     {210 40 40}
    metal1       {40 80 220}
    via1         {20 20 20}
    metal2       {160 60 200}
    via2         {20 20 20}
    metal3       {40 170 190}
    via3         {20 20 20}
    metal4       {230 150 30}
}

# flatten the top cell into one .mag file of rectangles
proc flatten_core {build} {
    cd $build
    gds read comp_core.gds
    load comp_core
    select top cell
    flatten comp_core_flat
    load comp_core_flat
    save comp_core_flat
    return [file join $build comp_core_flat.mag]
}

# read the rectangles of each layer, in internal units
proc read_rects {path} {
    set handle [open $path]
    set rects [dict create]
    set layer ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    if {[dict size $rects] == 0} {
        error "no rectangles in $path"
    }
    return $rects
}

# paint the layers into a white canvas and write it as a binary PPM
proc rasterise {rects layers width_px path} {
    set xs {}
    set ys {}
    dict for {layer boxes} $rects {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set ymax [tcl::mathfunc::max {*}$ys]
    set scale [expr {double($width_px) / ([tcl::mathfunc::max {*}$xs] - $xmin)}]
    set height_px [expr {int(ceil(($ymax - [tcl::mathfunc::min {*}$ys]) * $scale))}]
    set white [lrepeat [expr {$width_px * $height_px}] {255 255 255}]
    set canvas $white
    foreach {layer colour} $layers {
        if {$colour eq "" || ![dict exists $rects $layer]} {
            continue
        }
        foreach box [dict get $rects $layer] {
            lassign $box x1 y1 x2 y2
            set column1 [expr {int(($x1 - $xmin) * $scale)}]
            set column2 [expr {max($column1 + 1, int(($x2 - $xmin) * $scale))}]
            set row1 [expr {int(($ymax - $y2) * $scale)}]
            set row2 [expr {max($row1 + 1, int(($ymax - $y1) * $scale))}]
            for {set row $row1} {$row < min($row2, $height_px)} {incr row} {
                for {set column $column1} {$column < min($column2, $width_px)} {incr column} {
                    set index [expr {$row * $width_px + $column}]
                    set mixed {}
                    foreach old [lindex $canvas $index] new $colour {
                        lappend mixed [expr {int(0.55 * $old + 0.45 * $new)}]
                    }
                    lset canvas $index $mixed
                }
            }
        }
    }
    set handle [open $path wb]
    puts -nonewline $handle "P6\n$width_px $height_px\n255\n"
    foreach pixel $canvas {
        puts -nonewline $handle [binary format ccc {*}$pixel]
    }
    close $handle
}

puts "plot_layout: flattening comp_core"
set rects [read_rects [flatten_core $build]]
set ppm [file join $build comp_core.ppm]
puts "plot_layout: painting [dict size $rects] layers"
rasterise $rects $layers $width_px $ppm
exec pnmtopng $ppm > $output
puts "plot_layout: wrote $output"
quit -noprompt
