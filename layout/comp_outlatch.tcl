# comp_outlatch layout

namespace eval outlatch {
    variable top comp_outlatch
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

    # paint a box centred on x y
    proc pad {layer x y width height} {
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }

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

    # draw a substrate (p) or well (n) tie with metal1 over it
    proc tie {kind x1 y1 x2 y2} {
        rect ${kind}sd $x1 $y1 $x2 $y2
        rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
        rect m1 $x1 $y1 $x2 $y2
    }

    # label a port on metal in the top cell
    proc pin {name layer x1 y1 x2 y2 index} {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        select clear
        select area label
        # Magic's port command fails inside a namespace, so run it globally.
        uplevel #0 [list port make $index]
        select clear
    }

    # label an inner net that the benches probe
    proc label_net {net layer x y} {
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
    }

    # start the top cell afresh
    proc start {} {
        variable top
        variable instances
        set instances [dict create]
        cellname create $top
        load $top
        box values 0 0 0 0
        puts "outlatch: drawing $top"
    }

    # report the size and Magic's DRC count, then write the GDS
    proc finish {} {
        variable top
        select top cell
        set bbox [select bbox]
        select clear
        puts [format "outlatch: %s is %.2f x %.2f um, box %s" $top \
            [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
            [expr {[lindex $bbox 3] - [lindex $bbox 1]}] $bbox]
        drc on
        drc check
        drc catchup
        puts "outlatch: Magic finds [drc list count total] DRC errors in $top"
        foreach {rule boxes} [drc listall why] {
            foreach area $boxes {
                puts "outlatch:   $rule at $area"
            }
        }
        drc off
        gds write $top.gds
        puts "outlatch: wrote $top.gds"
    }
}

# Draw comp_outlatch with its lower left corner at 0 0. The nmos row sits
# under the pmos row and each column holds an nmos and its pmos counterpart,
# mirrored about the routing channel between the rows.
proc draw_comp_outlatch {} {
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
    outlatch::tie p 0 0 $width $yvss
    outlatch::rect nwell 0 [expr {$ypbot - 0.5}] $width $height
    outlatch::tie n 0.24 $yvdd [expr {$width - 0.24}] [expr {$yvdd + 0.3}]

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
    outlatch::rect m2 [expr {[outlatch::sd BN 0] - 0.1}] [expr {$y(nq) - 0.145}] \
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
    outlatch::rect m1 [expr {$x - 0.13}] [expr {$yn - 0.08}] [expr {$x + 0.17}] [expr {$yn + 0.22}]
    outlatch::rect m1 [expr {$x - 0.13}] [expr {$yp + 0.08}] [expr {$x + 0.17}] [expr {$yp - 0.22}]
    outlatch::pad poly $x $y(q) 0.3 0.3
    outlatch::pad pc $x $y(q) 0.16 0.16
    outlatch::rect m1 [expr {$xc(C) - 0.15}] [expr {$y(q) - 0.105}] [expr {$x + 0.13}] [expr {$y(q) + 0.105}]
    outlatch::via1 $xc(C) $y(q)
    outlatch::pad m2 $xc(C) $y(q) 0.38 0.38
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
        outlatch::rect m1 $x1 $y1 $x2 $y2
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
        outlatch::pin $port m3 $x1 [expr {$y($net) - 0.1}] [expr {$x1 + 0.3}] [expr {$y($net) + 0.1}] $index
    }
    outlatch::pin vdd m1 0.24 $yvdd 0.54 [expr {$yvdd + 0.3}] 6
    outlatch::pin vss m1 0 0 0.3 $yvss 7

    outlatch::finish
}

drc off
draw_comp_outlatch
quit -noprompt
