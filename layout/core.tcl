# comparator core layout

namespace eval core {
    variable top ""
    variable devices [dict create]
    variable instances [dict create]

    # snap a length in um to the 5 nm grid
    proc um {value} {
        return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }

    proc rect {layer x1 y1 x2 y2} {
        box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
            [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
        paint $layer
    }

    # paint a centred box
    proc pad {layer x y width height} {
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }

    # Draw a straight wire between two via centres. The ends run 0.045 um past
    # a 0.2 um via, which is the end cap that the via rules ask for.
    proc wire {layer x1 y1 x2 y2 {width 0.2}} {
        set extend [expr {$width / 2.0 + 0.045}]
        if {$y1 == $y2} {
            rect $layer [expr {min($x1, $x2) - $extend}] [expr {$y1 - $width / 2.0}] \
                [expr {max($x1, $x2) + $extend}] [expr {$y1 + $width / 2.0}]
        } else {
            rect $layer [expr {$x1 - $width / 2.0}] [expr {min($y1, $y2) - $extend}] \
                [expr {$x1 + $width / 2.0}] [expr {max($y1, $y2) + $extend}]
        }
    }

    # Draw one via from metal level to level + 1. Each metal runs 0.045 um past
    # the 0.2 um via along its own direction (h or v), and metal1 keeps the
    # 5 nm surround of V1.c on the other sides.
    proc via {level x y {lower h} {upper h}} {
        pad via$level $x $y 0.2 0.2
        foreach metal [list $level [expr {$level + 1}]] direction [list $lower $upper] {
            if {$metal == 1} {
                set long 0.3
                set short 0.21
            } else {
                set long 0.29
                set short 0.2
            }
            if {$direction eq "h"} {
                pad m$metal $x $y $long $short
            } else {
                pad m$metal $x $y $short $long
            }
        }
    }

    # Stack vias from metal 'from' to metal 'to'. The metals in between get
    # square pads that meet the minimum area (0.144 um2).
    proc stack {x y from to {lower h} {upper h}} {
        for {set level $from} {$level < $to} {incr level} {
            set down [expr {$level == $from ? $lower : "h"}]
            set up [expr {$level + 1 == $to ? $upper : "h"}]
            via $level $x $y $down $up
            if {$level + 1 < $to} {
                pad m[expr {$level + 1}] $x $y 0.38 0.38
            }
        }
    }

    # Start a new top cell. No .mag file is written, so nothing stale is read.
    proc start {cell} {
        variable top
        variable instances
        set top $cell
        set instances [dict create]
        cellname create $cell
        load $cell
        box values 0 0 0 0
        puts "core: drawing $cell"
    }

    # Draw one kit device into a cell of its own and keep its geometry for the
    # routing. The cell is named after the top cell rather than by the kit's
    # gencell, so names stay the same between runs and never clash when the
    # core's GDS files are merged.
    proc device {name type params} {
        variable top
        variable devices
        set cell ${top}_$name
        cellname create $cell
        load $cell
        set base [dict create doports 0 viagate 0 guard 0]
        set params [dict merge [sg13g2::${type}_defaults] $base $params]
        sg13g2::${type}_draw $params
        set kind [expr {[string match *pmos* $type] ? "p" : "n"}]
        set geometry [dict create l [dict get $params l]]
        box values -50um -50um 50um 50um
        foreach {key layer} [list gate ${kind}fet contact ${kind}dc poly pc metal2 m2] {
            select clear
            select area $layer
            dict set geometry $key [select bbox]
        }
        select clear
        dict set devices $cell $geometry
        load $top
        return $cell
    }

    # Place a device cell with its origin at x y, turned by orient: 0, v
    # (mirrored top to bottom), h (mirrored left to right) or 180.
    proc place {cell inst x y {orient 0}} {
        variable instances
        box values [um $x] [um $y] [um $x] [um $y]
        if {$orient eq "0"} {
            getcell $cell child 0 0 parent [um $x] [um $y]
        } else {
            getcell $cell $orient child 0 0 parent [um $x] [um $y]
        }
        identify $inst
        select clear
        dict set instances $inst [list $cell $x $y $orient]
    }

    proc field {inst key} {
        variable devices
        variable instances
        set cell [lindex [dict get $instances $inst] 0]
        return [dict get $devices $cell $key]
    }

    # map a point of an instance's cell to the top cell
    proc map {inst x y} {
        variable instances
        lassign [dict get $instances $inst] cell originx originy orient
        switch -- $orient {
            v   {set y [expr {-$y}]}
            h   {set x [expr {-$x}]}
            180 {set x [expr {-$x}]; set y [expr {-$y}]}
        }
        return [list [expr {$originx + $x}] [expr {$originy + $y}]]
    }

    # give the x of source/drain contact k, counted from the cell's left end
    proc contact {inst k} {
        set box [field $inst contact]
        set pitch [expr {[field $inst l] + 0.38}]
        set x [expr {[lindex $box 0] + 0.08 + $k * $pitch}]
        return [lindex [map $inst $x 0] 0]
    }

    # give the y range of a recorded layer (gate, contact, poly, metal2)
    proc yspan {inst key} {
        set box [field $inst $key]
        set y1 [lindex [map $inst 0 [lindex $box 1]] 1]
        set y2 [lindex [map $inst 0 [lindex $box 3]] 1]
        return [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    }

    proc ymid {inst key} {
        lassign [yspan $inst $key] y1 y2
        return [expr {($y1 + $y2) / 2.0}]
    }

    proc xmid {inst} {
        variable instances
        return [lindex [dict get $instances $inst] 1]
    }

    # draw a substrate (p) or well (n) tie with metal1 over its contacts
    proc tap {kind x1 y1 x2 y2} {
        rect ${kind}sd $x1 $y1 $x2 $y2
        rect ${kind}sc [expr {min($x1, $x2) + 0.07}] [expr {min($y1, $y2) + 0.07}] \
            [expr {max($x1, $x2) - 0.07}] [expr {max($y1, $y2) - 0.07}]
        rect m1 $x1 $y1 $x2 $y2
    }

    # label a port on metal in the top cell
    proc pin {name layer x1 y1 x2 y2 index} {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        select clear
        select area label
        # Magic's port command fails when it is called inside a namespace, so
        # run it at the global level.
        uplevel #0 [list port make $index]
        select clear
    }

    # report size and Magic's DRC count, then write the GDS
    proc finish {} {
        variable top
        select top cell
        set bbox [select bbox]
        select clear
        puts [format "core: %s is %.2f x %.2f um, box %s" $top \
            [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
            [expr {[lindex $bbox 3] - [lindex $bbox 1]}] $bbox]
        drc on
        drc check
        drc catchup
        puts "core: Magic finds [drc list count total] DRC errors in $top"
        foreach {rule boxes} [drc listall why] {
            puts "core:   $rule at [lindex $boxes 0]"
        }
        drc off
        gds write $top.gds
        puts "core: wrote $top.gds"
    }
}

# Draw comp_preamp with its axis at x = 0 and its bottom edge at y = 0.
proc draw_preamp {} {
    core::start comp_preamp

    set pair [core::device pair sg13_lv_nmos \
        {w 2 l 0.5 nf 4 topc 1 botc 0 conn_gates 1 viasrc +80 viadrn +80}]
    set dummy [core::device dummy sg13_lv_nmos \
        {w 2 l 0.5 nf 1 topc 1 botc 0 viasrc 0 viadrn 0}]
    set tailfet [core::device tail sg13_lv_nmos \
        {w 0.5 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 viasrc 100 viadrn 0}]
    set reset [core::device reset sg13_lv_pmos \
        {w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 100 viadrn 0}]

    # set columns and rows
    set edge 6.47
    set xside [expr {$edge - 0.15}]
    set xpair 2.2
    set xdummy 5.28
    set xinput 0.41
    set xdrain 1.23
    set xreset 2.0
    set ytail 1.0
    set yrow2 3.2
    set yrow1 6.675
    set yring [expr {$yrow1 + 1.5}]
    set ywell [expr {$yring + 0.6}]
    set yreset [expr {$yring + 1.4}]
    set yvdd [expr {$yreset + 1.0}]
    set top [expr {$yvdd + 0.55}]

    # place the cross-quad, row 1: D A B D, row 2: D B A D
    core::place $dummy XD1 -$xdummy $yrow1 v
    core::place $pair XA1 -$xpair $yrow1 v
    core::place $pair XB1 $xpair $yrow1 v
    core::place $dummy XD2 $xdummy $yrow1 v
    core::place $dummy XD3 -$xdummy $yrow2
    core::place $pair XB2 -$xpair $yrow2
    core::place $pair XA2 $xpair $yrow2
    core::place $dummy XD4 $xdummy $yrow2

    # place the tail and the resets
    core::place $tailfet XT 0 $ytail
    core::place $reset XRP -$xreset $yreset
    core::place $reset XRN $xreset $yreset h

    # tie the substrate with a ring
    core::tap p -$edge 0 $edge 0.3
    core::tap p -$edge $yring $edge [expr {$yring + 0.3}]
    core::tap p -$edge 0 [expr {0.3 - $edge}] [expr {$yring + 0.3}]
    core::tap p [expr {$edge - 0.3}] 0 $edge [expr {$yring + 0.3}]

    # tie each dummy to the ring with metal1 over all of it
    foreach inst {XD1 XD2 XD3 XD4} {
        set x [core::xmid $inst]
        set outer [expr {$x < 0 ? -$edge : $edge}]
        set inner [expr {$x < 0 ? $x + 0.59 : $x - 0.59}]
        set span [concat [core::yspan $inst gate] [core::yspan $inst poly]]
        core::rect m1 $outer [tcl::mathfunc::min {*}$span] $inner [tcl::mathfunc::max {*}$span]
    }

    # draw the well and its tie
    core::rect nwell -$edge $ywell $edge $top
    core::tap n [expr {0.24 - $edge}] $yvdd [expr {$edge - 0.24}] [expr {$yvdd + 0.3}]

    # Join sources and drains of each row on metal3. Row 1 has its tail next
    # to the channel and both drains on one track. Row 2 needs a track for each
    # drain and has a tail track on either side, so din and dip each see the
    # tail on one side and the other drain on the other.
    set ytail1 [expr {$yrow1 - 0.21}]
    set ydip1 [expr {$yrow1 + 0.2}]
    set ydin1 $ydip1
    set ytail2 [expr {$yrow2 + 0.41}]
    set ydin2 $yrow2
    set ydip2 [expr {$yrow2 - 0.41}]
    set yshield2 [expr {$yrow2 - 0.82}]
    foreach inst {XA1 XB1 XB2 XA2} {
        set row [string index $inst 2]
        set net [expr {[string index $inst 1] eq "A" ? "dip" : "din"}]
        set ydrainnet [set y$net$row]
        foreach k {0 2 4} {
            core::via 2 [core::contact $inst $k] [set ytail$row] v h
            if {$row == 2} {
                core::via 2 [core::contact $inst $k] $yshield2 v h
            }
        }
        foreach k {1 3} {
            core::via 2 [core::contact $inst $k] $ydrainnet v h
        }
    }
    set xend [core::contact XA2 4]
    foreach y [list $ytail1 $ytail2 $yshield2] {
        core::wire m3 -$xend $y $xend $y
    }
    set xlast [core::contact XA2 3]
    core::wire m3 -$xlast $ydip1 -$xdrain $ydip1
    core::wire m3 $xdrain $ydin1 $xlast $ydin1
    core::wire m3 -$xlast $ydin2 $xdrain $ydin2
    core::wire m3 -$xdrain $ydip2 $xlast $ydip2

    # Cross the inputs in the channel between the rows. Each input has one
    # track on each side and passes once under the other's vertical, so inp
    # and inn get the same length, vias and crossings. A tail track above the
    # upper input track mirrors the row 2 tail below the lower one.
    set ystrap1 [core::ymid XA1 poly]
    set ystrap2 [core::ymid XA2 poly]
    set yupper [expr {$ystrap2 + 0.205}]
    set ylower [expr {$ystrap2 - 0.205}]
    set yshield1 [expr {$yupper + $ylower - $ytail2}]
    core::wire m3 -$xend $yshield1 $xend $yshield1
    core::via 3 0 $yshield1 h v
    foreach inst {XA1 XB1 XB2 XA2} {
        set direction [expr {[string index $inst 2] == 1 ? "h" : "v"}]
        core::stack [core::xmid $inst] [core::ymid $inst poly] 1 3 h $direction
    }
    core::wire m3 -$xpair $ystrap1 -$xinput $ystrap1
    core::wire m3 $xinput $ystrap1 $xpair $ystrap1
    core::wire m3 -$xpair $yupper $xinput $yupper
    core::wire m3 -$xpair $ystrap2 -$xpair $yupper
    core::wire m3 -$xinput $ylower $xpair $ylower
    core::wire m3 $xpair $ylower $xpair $ystrap2

    # run the inputs up from the bottom edge
    foreach x [list -$xinput $xinput] y [list $ylower $yupper] {
        core::rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$ystrap1 + 0.145}]
        core::via 3 $x $ystrap1 h v
        core::via 3 $x $y h v
    }

    # Run the drains up to the top edge. din reaches down as far as dip, so
    # both have the same length and cross each other once.
    foreach x [list -$xdrain $xdrain] y1 [list $ydip1 $ydin1] y2 [list $ydip2 $ydin2] {
        core::rect m4 [expr {$x - 0.1}] [expr {$ydip2 - 0.145}] [expr {$x + 0.1}] $top
        core::via 3 $x $y1 h v
        core::via 3 $x $y2 h v
    }

    # Take the tail down the axis to the tail device's drain. The drain's
    # metal2 is lengthened to meet the minimum area.
    set ytaildrain [core::ymid XT metal2]
    lassign [core::yspan XT metal2] y1 y2
    core::rect m2 -0.1 [expr {$y2 - 0.725}] 0.1 $y2
    core::stack 0 $ytaildrain 2 4 v v
    core::wire m4 0 $ytaildrain 0 $ytail1
    core::via 3 0 $ytail2 h v
    core::via 3 0 $ytail1 h v

    # tie the tail sources to the ring
    foreach k {0 2} {
        set x [core::contact XT $k]
        lassign [core::yspan XT contact] y1 y2
        core::rect m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y2
    }

    # bring the clock along the bottom edge to both ends of the tail gate
    set yclock 0.15
    set ygate [core::ymid XT poly]
    core::rect m1 -1.15 [expr {$ygate - 0.08}] 1.15 [expr {$ygate + 0.08}]
    foreach x {-1.0 1.0} {
        core::via 1 $x $ygate h v
        core::wire m2 $x $ygate $x $yclock
        core::via 2 $x $yclock v h
    }
    core::rect m3 -$edge [expr {$yclock - 0.1}] $edge [expr {$yclock + 0.1}]

    # run the clock up both sides to the reset gates
    set yresetgate [core::ymid XRP poly]
    foreach x [list -$xside $xside] {
        core::via 2 $x $yclock v h
        core::wire m2 $x $yclock $x $yresetgate
        core::via 2 $x $yresetgate v h
    }
    core::wire m3 -$xside $yresetgate $xside $yresetgate
    foreach inst {XRP XRN} side {-1 1} {
        set xgate [core::xmid $inst]
        set xstack [expr {$xgate + $side * 0.3}]
        core::rect m1 [expr {$xstack - 0.15 * $side}] [expr {$yresetgate - 0.105}] \
            [expr {$xgate - 0.13 * $side}] [expr {$yresetgate + 0.105}]
        core::stack $xstack $yresetgate 1 3 h h
    }

    # join the reset drains to the drain verticals, sources to the well tie
    set yresetdrain [core::ymid XRP metal2]
    foreach inst {XRP XRN} x [list -$xdrain $xdrain] {
        set xresetdrain [core::contact $inst 1]
        set xsource [core::contact $inst 0]
        core::via 2 $xresetdrain $yresetdrain v h
        core::wire m3 $xresetdrain $yresetdrain $x $yresetdrain
        core::via 3 $x $yresetdrain h v
        lassign [core::yspan $inst contact] y1 y2
        core::rect m1 [expr {$xsource - 0.15}] $y1 [expr {$xsource + 0.15}] $yvdd
    }

    # label the ports
    core::pin inp m4 [expr {-$xinput - 0.1}] 0 [expr {-$xinput + 0.1}] 0.2 1
    core::pin inn m4 [expr {$xinput - 0.1}] 0 [expr {$xinput + 0.1}] 0.2 2
    core::pin clk m3 -$edge [expr {$yclock - 0.1}] [expr {0.2 - $edge}] [expr {$yclock + 0.1}] 3
    core::pin dip m4 [expr {-$xdrain - 0.1}] [expr {$top - 0.2}] [expr {-$xdrain + 0.1}] $top 4
    core::pin din m4 [expr {$xdrain - 0.1}] [expr {$top - 0.2}] [expr {$xdrain + 0.1}] $top 5
    core::pin vdd m1 [expr {0.24 - $edge}] $yvdd [expr {0.54 - $edge}] [expr {$yvdd + 0.3}] 6
    core::pin vss m1 -$edge 0 [expr {0.3 - $edge}] 0.3 7

    core::finish
}

# Draw comp_latch with its axis at x = 0 and its bottom edge at y = 0.
proc draw_latch {} {
    core::start comp_latch

    set input [core::device input sg13_lv_nmos \
        {w 1 l 0.5 nf 4 topc 1 botc 0 conn_gates 1 viasrc 100 viadrn 0}]
    set ncross [core::device ncross sg13_lv_nmos \
        {w 1 l 0.3 nf 2 topc 1 botc 0 conn_gates 1 viasrc 100 viadrn 0}]
    set pcross [core::device pcross sg13_lv_pmos \
        {w 1.5 l 0.5 nf 4 topc 0 botc 1 conn_gates 1 viasrc -70 viadrn -70}]
    set ptail [core::device tail sg13_lv_pmos \
        {w 2 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 viasrc +80 viadrn 100}]

    # set columns and rows
    set edge 6.75
    set xinput 4.72
    set xncross 1.4
    set xpcross 3.15
    set xout 1.0
    set xport 1.23
    set xshield 1.45
    set ynmos 1.25
    set ypmos 4.2
    set yptail 4.6
    set ywell 3.2
    set yvdd 6.1
    set top [expr {$yvdd + 0.55}]

    # place the halves mirrored about the axis, inputs outside
    core::place $input XIP -$xinput $ynmos
    core::place $ncross XNP -$xncross $ynmos
    core::place $ncross XNN $xncross $ynmos h
    core::place $input XIN $xinput $ynmos h
    core::place $pcross XPP -$xpcross $ypmos
    core::place $ptail XT 0 $yptail
    core::place $pcross XPN $xpcross $ypmos h

    # draw the substrate tie, the well and its tie
    core::tap p -$edge 0 $edge 0.3
    core::rect nwell -$edge $ywell $edge $top
    core::tap n [expr {0.24 - $edge}] $yvdd [expr {$edge - 0.24}] [expr {$yvdd + 0.3}]

    # take the nmos sources down to the substrate tie
    foreach inst {XIP XNP XNN XIN} {
        set sources [expr {[string match XN? $inst] ? {0 2} : {0 2 4}}]
        lassign [core::yspan $inst contact] y1 y2
        foreach k $sources {
            set x [core::contact $inst $k]
            core::rect m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y2
        }
    }

    # join the nmos drains on one metal3 track, outp left and outn right
    set ynout [core::ymid XNP metal2]
    foreach inst {XIP XNP XNN XIN} {
        set drains [expr {[string match XN? $inst] ? {1} : {1 3}}]
        foreach k $drains {
            core::via 2 [core::contact $inst $k] $ynout v h
        }
    }
    set xfar [core::contact XIP 1]
    core::wire m3 $xfar $ynout -$xout $ynout
    core::wire m3 $xout $ynout [expr {-$xfar}] $ynout

    # join the pmos sources and the tail drain on one track, drains on another
    set ypout [expr {$ypmos + 0.12}]
    set yhead [expr {$ypmos + 0.53}]
    foreach inst {XPP XPN} {
        foreach k {0 2 4} {
            core::via 2 [core::contact $inst $k] $yhead v h
        }
        foreach k {1 3} {
            core::via 2 [core::contact $inst $k] $ypout v h
        }
    }
    core::via 2 [core::contact XT 1] $yhead v h
    set xhead [core::contact XPN 0]
    core::wire m3 [expr {-$xhead}] $yhead $xhead $yhead
    set xnear [core::contact XPP 1]
    core::wire m3 $xnear $ypout -$xout $ypout
    core::wire m3 $xout $ypout [expr {-$xnear}] $ypout

    # run the outputs from the nmos track to the top edge
    foreach x [list -$xout $xout] {
        core::rect m4 [expr {$x - 0.1}] [expr {$ynout - 0.145}] [expr {$x + 0.1}] $top
        core::via 3 $x $ynout h v
        core::via 3 $x $ypout h v
    }

    # Cross-couple the gates through the channel. outp takes the upper track to
    # the right half's gates and outn the lower track to the left half's. Both
    # gate verticals span the whole channel, so the paths have the same length
    # and each crosses the other output's vertical once.
    set xgate [core::contact XNN 0]
    set ynstrap [core::ymid XNN poly]
    set ypstrap [core::ymid XPN poly]
    set ycentre [expr {($ynstrap + $ypstrap) / 2.0}]
    set youtp [expr {$ycentre + 0.205}]
    set youtn [expr {$ycentre - 0.205}]
    foreach x [list -$xgate $xgate] {
        core::stack $x $ynstrap 1 4 h v
        core::stack $x $ypstrap 1 4 h v
        core::wire m4 $x $ynstrap $x $ypstrap
    }
    core::wire m3 -$xout $youtp $xgate $youtp
    core::via 3 -$xout $youtp h v
    core::via 3 $xgate $youtp h v
    core::wire m3 -$xgate $youtn $xout $youtn
    core::via 3 -$xgate $youtn h v
    core::via 3 $xout $youtn h v

    # Shield the gate tracks with vss on their outer sides, so each sees the
    # other output on one side and ground on the other. Both shields hang on
    # one vertical from the substrate tie and carry no other metal near them.
    set ylow [expr {$ycentre - 0.615}]
    set yhigh [expr {$ycentre + 0.615}]
    set yground 0.19
    core::wire m3 -$xshield $ylow $xshield $ylow
    core::wire m3 -$xshield $yhigh $xshield $yhigh
    core::stack 0 $yground 1 4 h v
    core::wire m4 0 $yground 0 $yhigh
    core::via 3 0 $ylow h v
    core::via 3 0 $yhigh h v

    # Bring dip and din in below the nmos row at the x of the preamp's drain
    # verticals, and up to the input gates.
    set yjog 0.6
    foreach side {-1 1} inst {XIP XIN} {
        set x [expr {$side * $xport}]
        set xstrap [core::contact $inst 2]
        core::rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$yjog + 0.145}]
        core::via 3 $x $yjog h v
        core::wire m3 $x $yjog $xstrap $yjog
        core::via 3 $xstrap $yjog h v
        core::wire m4 $xstrap $yjog $xstrap $ynstrap
        core::stack $xstrap $ynstrap 1 4 h v
    }

    # take the tail sources up to the well tie on metal2
    foreach k {0 2} {
        set x [core::contact XT $k]
        lassign [core::yspan XT metal2] y1 y2
        core::rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$yvdd + 0.15}]
        core::via 1 $x [expr {$yvdd + 0.15}] h v
    }

    # bring the clock across the whole width to the tail gate
    set yclock [core::ymid XT poly]
    core::stack 0 $yclock 1 3 h h
    core::rect m3 -$edge [expr {$yclock - 0.1}] $edge [expr {$yclock + 0.1}]

    # label the ports
    core::pin dip m4 [expr {-$xport - 0.1}] 0 [expr {-$xport + 0.1}] 0.2 1
    core::pin din m4 [expr {$xport - 0.1}] 0 [expr {$xport + 0.1}] 0.2 2
    core::pin clkb m3 -$edge [expr {$yclock - 0.1}] [expr {0.2 - $edge}] [expr {$yclock + 0.1}] 3
    core::pin outp m4 [expr {-$xout - 0.1}] [expr {$top - 0.2}] [expr {-$xout + 0.1}] $top 4
    core::pin outn m4 [expr {$xout - 0.1}] [expr {$top - 0.2}] [expr {$xout + 0.1}] $top 5
    core::pin vdd m1 [expr {0.24 - $edge}] $yvdd [expr {0.54 - $edge}] [expr {$yvdd + 0.3}] 6
    core::pin vss m1 -$edge 0 [expr {0.3 - $edge}] 0.3 7

    core::finish
}

namespace eval outlatch {
    namespace path ::core
    variable top comp_outlatch
    variable devices [dict create]
    variable instances [dict create]

    proc vline {layer x y1 y2 {width 0.2}} {
        rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    }

    proc hline {layer y x1 x2 {width 0.2}} {
        rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    }

    # Draw via1 with metal1 long in x and metal2 long in y. Each metal runs
    # 0.045 um past the via along its long side, as the via rules ask.
    proc via1 {x y} {
        pad via1 $x $y 0.2 0.2
        pad m1 $x $y 0.3 0.21
        pad m2 $x $y 0.2 0.29
    }

    proc via2 {x y} {
        pad via2 $x $y 0.2 0.2
        pad m2 $x $y 0.2 0.29
        pad m3 $x $y 0.29 0.2
    }

    # Draw one kit device into a cell of its own and keep its geometry. The
    # cell is named after the top cell, because gencell's names carry a
    # random suffix.
    proc device {name type params} {
        variable top
        variable devices
        set cell ${top}_$name
        cellname create $cell
        load $cell
        set fixed {doports 0 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
        set params [dict merge [sg13g2::${type}_defaults] $fixed $params]
        sg13g2::${type}_draw $params
        set kind [expr {[string match *pmos* $type] ? "p" : "n"}]
        box values -50um -50um 50um 50um
        set geometry [dict create nf [dict get $params nf]]
        foreach {key layer} [list gate ${kind}fet contact ${kind}dc pc pc] {
            select clear
            select area $layer
            dict set geometry $key [select bbox]
        }
        select clear
        dict set devices $cell $geometry
        load $top
        return $cell
    }

    # place a device cell with its origin at x y, upright (0) or upside down (v)
    proc place {cell inst x y {orient 0}} {
        variable instances
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
        identify $inst
        select clear
        dict set instances $inst [list $cell $x $y $orient]
    }

    proc field {inst key} {
        variable devices
        variable instances
        return [dict get $devices [lindex [dict get $instances $inst] 0] $key]
    }

    # map a y of an instance's cell to the top cell
    proc ymap {inst y} {
        variable instances
        lassign [dict get $instances $inst] cell originx originy orient
        if {$orient eq "v"} {
            set y [expr {-$y}]
        }
        return [expr {$originy + $y}]
    }

    # give the x of source or drain contact k, counted from the left
    proc sd {inst k} {
        variable instances
        lassign [field $inst contact] x1 y1 x2 y2
        set count [expr {[field $inst nf] + 1}]
        set pitch [expr {($x2 - $x1 - 0.16) / ($count - 1)}]
        return [expr {[lindex [dict get $instances $inst] 1] + $x1 + 0.08 + $k * $pitch}]
    }

    # give the x of gate k, halfway between its contacts
    proc gate {inst k} {
        return [expr {([sd $inst $k] + [sd $inst [expr {$k + 1}]]) / 2.0}]
    }

    # give the y range of the source and drain contacts
    proc sdspan {inst} {
        lassign [field $inst contact] x1 y1 x2 y2
        set a [ymap $inst $y1]
        set b [ymap $inst $y2]
        return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }

    # give the y of the gate contacts
    proc pcy {inst} {
        lassign [field $inst pc] x1 y1 x2 y2
        return [ymap $inst [expr {($y1 + $y2) / 2.0}]]
    }

    # give the origin y that puts the channel edge nearest the middle at y
    proc origin {cell y orient} {
        variable devices
        set top [lindex [dict get $devices $cell gate] 3]
        return [expr {$orient eq "v" ? $y + $top : $y - $top}]
    }

    # run a contact strip out to a rail on metal1
    proc rail {inst k yrail} {
        set x [sd $inst $k]
        lassign [sdspan $inst] y1 y2
        rect m1 [expr {$x - 0.13}] [expr {min($y1, $yrail)}] [expr {$x + 0.13}] [expr {max($y2, $yrail)}]
    }

    # Put via1 on a contact strip at its end nearest the middle. A strip
    # too short for the via gets a metal1 pad grown away from the middle.
    proc tap_sd {inst k} {
        variable ymid
        set x [sd $inst $k]
        lassign [sdspan $inst] y1 y2
        set inward [expr {$y2 < $ymid ? 1 : -1}]
        if {$y2 - $y1 < 0.3} {
            set y [expr {($y1 + $y2) / 2.0}]
            rect m1 [expr {$x - 0.15}] [expr {$y + 0.105 * $inward}] [expr {$x + 0.15}] [expr {$y - 0.195 * $inward}]
        } elseif {$inward > 0} {
            set y [expr {$y2 - 0.15}]
        } else {
            set y [expr {$y1 + 0.15}]
        }
        via1 $x $y
        return $y
    }

    # Take gate k out sideways on metal1 to x and put via1 there. The bar has
    # the height of the gate contact's own metal1.
    proc gate_out {inst k x} {
        set y [pcy $inst]
        set xg [gate $inst $k]
        rect m1 [expr {min($x, $xg) - 0.13}] [expr {$y - 0.08}] [expr {max($x, $xg) + 0.13}] [expr {$y + 0.08}]
        via1 $x $y
        return $y
    }

    # label an inner net that the benches probe
    proc label_net {net layer x y} {
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
    }

    # start the cell afresh
    proc start {} {
        variable top
        variable instances
        set instances [dict create]
        core::start $top
    }

}

# Draw comp_outlatch with its lower left corner at 0 0. The nmos row sits
# under the pmos row and each column holds an nmos and its pmos counterpart,
# mirrored about the routing channel between the rows.
proc draw_outlatch {} {
    outlatch::start
    namespace upvar outlatch ymid ymid

    # draw the devices
    foreach {name type params} {
        inv_n     sg13_lv_nmos {w 1 l 0.13}
        inv_p     sg13_lv_pmos {w 2 l 0.13}
        write_n   sg13_lv_nmos {w 1.5 l 0.13}
        write_p   sg13_lv_pmos {w 1.5 l 0.13 nf 2 conn_gates 1}
        branch_n  sg13_lv_nmos {w 1 l 0.13 nf 2 conn_gates 0}
        branch_p  sg13_lv_pmos {w 2 l 0.13 nf 2 conn_gates 0}
        forward_n sg13_lv_nmos {w 1 l 0.13}
        forward_p sg13_lv_pmos {w 2 l 0.13}
        comp_n    sg13_lv_nmos {w 0.5 l 0.13}
        comp_p    sg13_lv_pmos {w 1 l 0.13}
        sample_n  sg13_lv_nmos {w 0.15 l 0.13}
        sample_p  sg13_lv_pmos {w 0.15 l 0.13}
        control_n sg13_lv_nmos {w 0.5 l 0.13}
        control_p sg13_lv_pmos {w 1 l 0.13}
        hold_n    sg13_lv_nmos {w 1 l 1 nf 2 conn_gates 1}
        hold_p    sg13_lv_pmos {w 1 l 1 nf 2 conn_gates 1}
        switch_n  sg13_lv_nmos {w 0.5 l 0.13}
        switch_p  sg13_lv_pmos {w 1 l 0.13}
        test_n    sg13_lv_nmos {w 0.35 l 0.25}
        test_p    sg13_lv_pmos {w 0.7 l 0.15}
    } {
        set cell($name) [outlatch::device $name $type $params]
    }

    # Set rows, rails and tracks. The channel between the rows carries the
    # tracks on metal3, bottom to top. The phi_t and phi_tb runs to the test
    # devices and the far end of nq go over the rows instead, so that no
    # wire of phi_t, phi_tb or nq crosses the held state.
    set width 19.4
    set yntop 2.4
    set ypbot 6.55
    set ymid [expr {($yntop + $ypbot) / 2.0}]
    set yvss 0.3
    set yvdd 8.95
    set height [expr {$yvdd + 0.55}]
    set tracks {state outp q qb nq outn_b phi_t}
    foreach net $tracks k {0 1 2 3 4 5 6} {
        set y($net) [expr {3.2 + 0.41 * $k}]
    }
    set y(outn) $y(nq)
    set y(qb_port) 1.0
    set y(phi_tb_low) 1.7
    set y(phi_tb_high) 7.15
    set y(phi_t_high) 7.6
    set y(nq_high) 8.4

    # place the columns, nmos upright and pmos upside down
    foreach {column name x} {
        A inv     0.9
        B write   2.7
        C branch  4.75
        D forward 6.55
        E comp    8.1
        G control 9.65
        F sample  11.45
        H hold    14.25
        I switch  16.9
        J test    18.3
    } {
        set xc($column) $x
        set n $cell(${name}_n)
        set p $cell(${name}_p)
        outlatch::place $n ${column}N $x [outlatch::origin $n $yntop 0]
        outlatch::place $p ${column}P $x [outlatch::origin $p $ypbot v] v
    }

    # tie the substrate and the well along the rails
    core::tap p 0 0 $width $yvss
    core::rect nwell 0 [expr {$ypbot - 0.5}] $width $height
    core::tap n 0.24 $yvdd [expr {$width - 0.24}] [expr {$yvdd + 0.3}]

    # take sources and the hold capacitors to the rails
    foreach {inst k} {AN 0 BN 1 CN 0 DN 0 EN 0 GN 0 HN 0 HN 1 HN 2 JN 1} {
        outlatch::rail $inst $k $yvss
    }
    foreach {inst k} {AP 0 BP 0 BP 2 CP 0 DP 0 EP 0 GP 0 HP 0 HP 1 HP 2 JP 1} {
        outlatch::rail $inst $k $yvdd
    }

    # Join each output across the channel on metal2 and drop it onto its
    # tracks: outn_b, q, qb and phi_tb from the inverters, and qb and state
    # through the sampler.
    foreach {column k nets} {
        A 1 outn_b
        D 1 q
        E 1 {qb qb_port}
        G 1 {phi_tb_low phi_tb_high}
        F 0 qb
        F 1 state
    } {
        set x [outlatch::sd ${column}N $k]
        set ends [list [outlatch::tap_sd ${column}N $k] [outlatch::tap_sd ${column}P $k]]
        foreach net $nets {
            lappend ends $y($net)
            outlatch::via2 $x $y($net)
        }
        outlatch::vline m2 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    }

    # Join the gates of each inverter pair on metal2 over its source side,
    # which leaves the channel side of the output free. The switch gates are
    # joined past the switch, away from nq.
    foreach {column nets} {A outn D nq E q G {phi_t phi_t_high} H state I state} {
        switch -- $column {
            H {set x $xc(H)}
            I {set x [expr {$xc(I) + 0.6}]}
            default {set x [outlatch::sd ${column}N 0]}
        }
        set ends [list [outlatch::gate_out ${column}N 0 $x] [outlatch::gate_out ${column}P 0 $x]]
        foreach net $nets {
            lappend ends $y($net)
            outlatch::via2 $x $y($net)
        }
        outlatch::vline m2 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    }

    # Draw the storage node nq. Every device on it reaches the nq track on
    # metal2 of its own, so an open in the n or p branch is a wire. The
    # switches are reached over the pmos row.
    foreach {inst k nets} {BN 0 nq BP 1 {} CN 2 nq CP 2 nq_high IN 0 {} IP 0 nq_high} {
        set x [outlatch::sd $inst $k]
        set ends [list [outlatch::tap_sd $inst $k] $y(nq)]
        foreach net $nets {
            lappend ends $y($net)
            outlatch::via2 $x $y($net)
        }
        outlatch::vline m2 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    }
    core::rect m2 [expr {[outlatch::sd BN 0] - 0.1}] [expr {$y(nq) - 0.145}] \
        [expr {[outlatch::sd BP 1] + 0.1}] [expr {$y(nq) + 0.145}]

    # Cross the two write paths between columns B and C: outp runs to the
    # nmos write gate and the pmos clock gate, outn_b to the pmos write gate
    # and the nmos clock gate.
    set x [outlatch::sd BN 1]
    outlatch::vline m2 $x [outlatch::gate_out BN 0 $x] $y(outp)
    outlatch::via2 $x $y(outp)
    set x [outlatch::sd BP 2]
    outlatch::vline m2 $x $y(outn_b) [outlatch::gate_out BP 0 $x]
    outlatch::via2 $x $y(outn_b)
    set x [expr {$xc(C) - 0.95}]
    outlatch::vline m2 $x [outlatch::gate_out CN 0 $x] $y(outn_b)
    outlatch::via2 $x $y(outn_b)
    set x [outlatch::sd CP 0]
    outlatch::vline m2 $x $y(outp) [outlatch::gate_out CP 0 $x]
    outlatch::via2 $x $y(outp)

    # Join the branch gates on q with a poly strap and contact it mid
    # channel. Each gate contact gets metal1 enough for the area rule.
    set x [outlatch::gate CN 1]
    set yn [outlatch::pcy CN]
    set yp [outlatch::pcy CP]
    outlatch::vline poly $x $yn $yp 0.2
    core::rect m1 [expr {$x - 0.13}] [expr {$yn - 0.08}] [expr {$x + 0.17}] [expr {$yn + 0.22}]
    core::rect m1 [expr {$x - 0.13}] [expr {$yp + 0.08}] [expr {$x + 0.17}] [expr {$yp - 0.22}]
    core::pad poly $x $y(q) 0.3 0.3
    core::pad pc $x $y(q) 0.16 0.16
    core::rect m1 [expr {$xc(C) - 0.15}] [expr {$y(q) - 0.105}] [expr {$x + 0.13}] [expr {$y(q) + 0.105}]
    outlatch::via1 $xc(C) $y(q)
    core::pad m2 $xc(C) $y(q) 0.38 0.38
    outlatch::via2 $xc(C) $y(q)

    # take the sampler gates out on the side away from state
    set x [expr {$xc(F) - 0.8}]
    outlatch::vline m2 $x [outlatch::gate_out FN 0 $x] $y(phi_t)
    outlatch::via2 $x $y(phi_t)
    outlatch::vline m2 $x [outlatch::gate_out FP 0 $x] $y(phi_tb_high)
    outlatch::via2 $x $y(phi_tb_high)

    # take the test gates to their runs over the rows
    set x [outlatch::sd JN 1]
    outlatch::vline m2 $x $y(phi_tb_low) [outlatch::gate_out JN 0 $x]
    outlatch::via2 $x $y(phi_tb_low)
    set x [outlatch::sd JP 1]
    outlatch::vline m2 $x [outlatch::gate_out JP 0 $x] $y(phi_t_high)
    outlatch::via2 $x $y(phi_t_high)

    # bridge each switch to its test transistor in the rows
    foreach row {N P} net {mn mp} {
        lassign [outlatch::sdspan J$row] y1 y2
        set x1 [expr {[outlatch::sd I$row 1] - 0.13}]
        set x2 [expr {[outlatch::sd J$row 0] + 0.13}]
        core::rect m1 $x1 $y1 $x2 $y2
        outlatch::label_net $net m1 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }

    # run the tracks on metal3
    set span(state) [list [outlatch::sd FN 1] [expr {$xc(I) + 0.6}]]
    set span(outp) [list 0 [outlatch::sd CP 0]]
    set span(q) [list 0 [outlatch::sd EN 0]]
    set span(qb) [list [outlatch::sd EN 1] [outlatch::sd FN 0]]
    set span(nq) [list [outlatch::sd BN 0] [outlatch::sd DN 0]]
    set span(outn_b) [list [expr {$xc(C) - 0.95}] [outlatch::sd AN 1]]
    set span(phi_t) [list 0 [expr {$xc(F) - 0.8}]]
    set span(outn) [list 0 [outlatch::sd AN 0]]
    set span(qb_port) [list [outlatch::sd EN 1] $width]
    set span(phi_tb_low) [list [outlatch::sd GN 1] [outlatch::sd JN 1]]
    set span(phi_tb_high) [list [outlatch::sd GN 1] [expr {$xc(F) - 0.8}]]
    set span(phi_t_high) [list [outlatch::sd GN 0] [outlatch::sd JP 1]]
    set span(nq_high) [list [outlatch::sd CP 2] [outlatch::sd IP 0]]
    foreach net [array names span] {
        lassign [lsort -real $span($net)] x1 x2
        outlatch::hline m3 $y($net) [expr {max(0, $x1 - 0.145)}] [expr {min($width, $x2 + 0.145)}]
    }

    # label the inner nets that the benches probe
    outlatch::label_net state m3 $xc(H) $y(state)
    outlatch::label_net phi_tb m3 $xc(I) $y(phi_tb_low)
    outlatch::label_net nq m3 $xc(H) $y(nq_high)

    # label the ports
    foreach {net port edge index} {
        outp outp 0 1 outn outn 0 2 phi_t phi_t 0 3 q q 0 4 qb_port qb 1 5
    } {
        set x1 [expr {$edge ? $width - 0.3 : 0}]
        core::pin $port m3 $x1 [expr {$y($net) - 0.1}] [expr {$x1 + 0.3}] [expr {$y($net) + 0.1}] $index
    }
    core::pin vdd m1 0.24 $yvdd 0.54 [expr {$yvdd + 0.3}] 6
    core::pin vss m1 0 0 0.3 $yvss 7

    core::finish
}

# Place the three cells for the picture and for the wire estimates in
# circuits/comparator.spice. The latch sits 0.3 um above the preamplifier on
# its axis, the output latch 0.5 um above the latch, centred on the same axis.
proc draw_core {} {
    core::start comp_core
    foreach {cell y} {comp_preamp 0 comp_latch 11.425 comp_outlatch 18.575} {
        set x [expr {$cell eq "comp_outlatch" ? -9.7 : 0}]
        box values [core::um $x] [core::um $y] [core::um $x] [core::um $y]
        getcell $cell child 0 0 parent [core::um $x] [core::um $y]
        select clear
    }
    gds write comp_core.gds
    puts "core: wrote comp_core.gds"
}

drc off
draw_preamp
draw_latch
draw_outlatch
draw_core

quit -noprompt
