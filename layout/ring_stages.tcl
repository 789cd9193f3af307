# Three starved stages, one column each, their loads and the output buffer
set stage_pitch 11.8
set stage_rows [dict create \
    vss 0.5 nvctrl 1.6 nfixed 2.3 ns 5.4 n 11.1 band 13.7 wrap 14.4 \
    p 16.3 ps 25.58 pfixed 32.6 pvctrl 33.3 vdda 34.3 top 35.2]

# a metal2 to metal4 stack with its metal3 pad grown to the minimum area
proc wide_stack {x y} {
    stack $x $y 2 4
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# well and substrate ties up the left side of a column, joined to the rails
proc column_taps {cx bottom band top} {
    tap n $cx [expr {$band + 0.5}] [expr {$cx + 0.45}] [expr {$top - 0.25}]
    tap p $cx [expr {$bottom + 0.25}] [expr {$cx + 0.45}] [expr {$band - 1.1}]
    vwire metal1 [expr {$cx + 0.225}] [expr {$top - 0.5}] $top 0.29
    vwire metal1 [expr {$cx + 0.225}] $bottom [expr {$bottom + 0.5}] 0.29
}

proc draw_stages {x0 y0} {
    global stage_pitch stage_rows
    dict for {key value} $stage_rows { set row($key) [expr {$y0 + $value}] }
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    set x1 [expr {$x0 + 3 * $stage_pitch + 7.7}]

    # wells, taps and rails
    rect nwell $x0 [expr {$row(band) - 0.1}] $x1 $row(top)
    tap n [expr {$x0 + 0.3}] [expr {$row(vdda) - 0.25}] [expr {$x1 - 0.3}] [expr {$row(vdda) + 0.25}]
    tap p [expr {$x0 + 0.3}] [expr {$row(vss) - 0.25}] [expr {$x1 - 0.3}] [expr {$row(vss) + 0.25}]
    hwire metal2 $row(vdda) [expr {$x0 + 0.5}] [expr {$x1 - 0.5}] 1.0
    hwire metal2 $row(vss) [expr {$x0 + 0.5}] [expr {$x1 - 0.5}] 1.0
    for {set x [expr {$x0 + 0.6}]} {$x < $x1 - 0.3} {set x [expr {$x + 1.2}]} {
        via1 $x $row(vdda)
        via1 $x $row(vss)
    }
    foreach net {pfixed pvctrl nfixed nvctrl} {
        hwire metal3 $row($net) [expr {$x0 + 0.15}] [expr {$x1 - 0.15}]
    }

    set drains {}
    for {set k 0} {$k < 3} {incr k} {
        set cx [expr {$x0 + 0.3 + $k * $stage_pitch}]
        set gx [expr {$cx + 0.9}]
        set dx [expr {$cx + 7.6}]

        column_taps $cx $row(vss) $row(band) $row(vdda)

        # fixed and vctrl sources into ptop
        set ps [mos $pfet [expr {$cx + 4.94}] $row(ps) 12.08 0.3 12]
        set pc [mos $pfet [expr {$cx + 10.27}] $row(ps) 7.5 0.3 2 3.02 -3.02]
        hwire metal2 [dict get $ps ys] [expr {$cx + 1.4}] [expr {$cx + 10.86}] 0.32
        hwire metal2 [dict get $ps yd] [expr {$cx + 1.41}] [expr {$cx + 10.86}] 0.32
        vwire metal1 $gx [dict get $ps gtop] $row(pfixed) 0.32
        stack $gx $row(pfixed) 1 3
        vwire metal1 [dict get $pc gx] [dict get $pc gtop] $row(pvctrl) 0.32
        stack [dict get $pc gx] $row(pvctrl) 1 3
        foreach sx {2.58 4.94 7.3 10.86} {
            vwire metal2 [expr {$cx + $sx}] [dict get $ps ys] $row(vdda) 0.4
        }

        # switches
        set p [mos $pfet [expr {$cx + 4.28}] $row(p) 4 0.15 12]
        set n [mos $nfet [expr {$cx + 2.84}] $row(n) 4 0.15 6 -1 1]
        foreach sx {2.6 4.9 6.7} {
            vwire metal2 [expr {$cx + $sx}] [dict get $ps yd] [dict get $p ys] 0.4
        }
        vwire metal1 $gx [dict get $n gtop] [dict get $p gbottom] 0.32
        hwire metal2 [dict get $p yd] [dict get $p x2] $dx 0.32
        hwire metal2 [dict get $n yd] [dict get $n x2] $dx 0.32
        vwire metal2 $dx [dict get $n yd] [dict get $p yd] 0.4

        # fixed and vctrl sinks from nfoot
        set ns [mos $nfet [expr {$cx + 4.94}] $row(ns) 4.83 0.3 12 -1.2 1.2]
        set nc [mos $nfet [expr {$cx + 10.27}] $row(ns) 3.2 0.3 2 -1.2 1.2]
        hwire metal2 [dict get $ns ys] [expr {$cx + 1.4}] [expr {$cx + 10.86}] 0.32
        hwire metal2 [dict get $ns yd] [expr {$cx + 1.41}] [expr {$cx + 10.86}] 0.32
        vwire metal1 $gx [dict get $ns gbottom] $row(nfixed) 0.32
        stack $gx $row(nfixed) 1 3
        vwire metal1 [dict get $nc gx] [dict get $nc gbottom] $row(nvctrl) 0.32
        stack [dict get $nc gx] $row(nvctrl) 1 3
        foreach sx {2.58 4.94 7.3 10.86} {
            vwire metal2 [expr {$cx + $sx}] [dict get $ns ys] $row(vss) 0.4
        }
        foreach sx {2.2 3.6} {
            vwire metal2 [expr {$cx + $sx}] [dict get $ns yd] [dict get $n ys] 0.4
        }

        # load over the NMOS rows, bottom plate onto the Mns sources, and
        # the phase on down through its top plate to the bank below
        device sky130_fd_pr__cap_mim_m3_1 [expr {$cx + 6.2}] [expr {$row(ns) + 1.9}] w 5.2 l 5.2
        rect metal3 [expr {$cx + 2.67}] [expr {[dict get $ns ys] - 0.19}] [expr {$cx + 9.73}] [expr {$row(ns) - 0.9}]
        foreach vx {3.4 5.0 6.6 8.2} { via2 [expr {$cx + $vx}] [dict get $ns ys] }
        wide_stack $dx [dict get $n yd]
        vwire metal4 $dx [expr {$y0 + 0.2}] [dict get $n yd] 0.4

        lappend drains [list $dx $gx]
    }

    # phase links: each drain join feeds the gates at the left of the next
    # column on metal2. Phase3 runs back to column 1 on metal4 over the
    # band, the one wire that the other two phases do not have.
    foreach k {0 1} {
        set from [lindex $drains $k 0]
        set to [lindex $drains [expr {$k + 1}] 1]
        hwire metal2 $row(band) $from $to 0.3
        via1 $to $row(band)
    }
    lassign [lindex $drains 2] d3
    set g1 [lindex $drains 0 1]
    wide_stack $d3 $row(wrap)
    vwire metal1 $g1 $row(band) $row(wrap) 0.32
    via1 $g1 $row(wrap)
    wide_stack $g1 $row(wrap)
    hwire metal4 $row(wrap) $g1 $d3 0.3

    # output buffer: phase3 -> vcob -> vco
    set bx [expr {$x0 + 0.3 + 3 * $stage_pitch}]
    column_taps $bx $row(vss) $row(band) $row(vdda)
    set b1p [mos $pfet [expr {$bx + 1.88}] $row(p) 2 0.15 2 0.5 -0.5]
    set b1n [mos $nfet [expr {$bx + 1.88}] $row(n) 1 0.15 2 -0.25 0.25]
    set b2p [mos $pfet [expr {$bx + 4.82}] $row(p) 2 0.15 4 0.5 -0.5]
    set b2n [mos $nfet [expr {$bx + 4.34}] $row(n) 2 0.15 2 -0.5 0.5]
    foreach b [list $b1p $b1n $b2p $b2n] {
        set rail [expr {[dict get $b ys] > $row(band) ? $row(vdda) : $row(vss)}]
        foreach sx [lmap {s d} [dict get $b stripes] {set s}] {
            vwire metal2 $sx [dict get $b ys] $rail 0.3
        }
    }
    foreach {bp bn} [list $b1p $b1n $b2p $b2n] {
        vwire metal1 [dict get $bp gx] [dict get $bn gtop] [dict get $bp gbottom] 0.32
    }
    set vcob [expr {$bx + 2.6}]
    hwire metal2 [dict get $b1p yd] [dict get $b1p x2] $vcob 0.32
    hwire metal2 [dict get $b1n yd] [dict get $b1n x2] $vcob 0.32
    vwire metal2 $vcob [dict get $b1n yd] [dict get $b1p yd] 0.3
    hwire metal2 $row(band) $vcob [dict get $b2p gx] 0.3
    via1 [dict get $b2p gx] $row(band)
    set vco [expr {$bx + 6.6}]
    hwire metal2 [dict get $b2p yd] [dict get $b2p x1] $vco 0.32
    hwire metal2 [dict get $b2n yd] [dict get $b2n x1] $vco 0.32
    vwire metal2 $vco [dict get $b2n yd] [dict get $b2p yd] 0.3
    hwire metal2 $row(band) $vco [expr {$x1 - 0.15}] 0.3
    hwire metal2 $row(band) $d3 [dict get $b1p gx] 0.3
    via1 [dict get $b1p gx] $row(band)

    set result [dict create bbox [list $x0 $y0 $x1 $row(top)]]
    foreach net {pfixed pvctrl nfixed nvctrl} {
        dict set result $net [list [list metal3 $x0 $row($net)] [list metal3 $x1 $row($net)]]
    }
    dict set result vdda [list [list metal2 $x0 $row(vdda)] [list metal2 $x1 $row(vdda)]]
    dict set result vss [list [list metal2 $x0 $row(vss)] [list metal2 $x1 $row(vss)]]
    foreach k {0 1 2} {
        dict set result phase[expr {$k + 1}] [list [list metal4 [lindex $drains $k 0] [expr {$y0 + 0.2}]]]
    }
    dict set result vco [list [list metal2 $x1 $row(band)]]
    return $result
}
