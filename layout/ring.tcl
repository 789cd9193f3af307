# Ring oscillator and band bank, drawn from the kit's device generators

# units and grid: every coordinate in um on the 5 nm grid, box values in
# internal units, because Magic starts in lambda (10 nm)
units internal
proc ongrid {v} { expr {round($v * 200) / 200.0} }
proc internal {v} { expr {round($v * 200)} }

set build_dir [file normalize [expr {[info exists ::env(LAYOUT_BUILD)] ? $::env(LAYOUT_BUILD) : "build/layout"}]]
file mkdir $build_dir

# painting
proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias centred on (x, y) with their metal pads. A via1 pad can be made as
# narrow as the cut (width 0.26), so that both stripes of a one-finger
# device take a via at the same height.
proc via1 {x y {width 0.32}} {
    set h [expr {$width / 2.0}]
    rect metal1 [expr {$x - $h}] [expr {$y - 0.16}] [expr {$x + $h}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - $h}] [expr {$y - 0.16}] [expr {$x + $h}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}
proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.165
    square via2 $x $y 0.14
}
proc via3 {x y} {
    square metal3 $x $y 0.19
    square metal4 $x $y 0.165
    square via3 $x $y 0.16
}
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square metal1 $x $y 0.145
    square viali $x $y 0.085
}
proc stack {x y a b} {
    for {set level $a} {$level < $b} {incr level} { via$level $x $y }
}

# a stack with its metal3 pad grown to the minimum area, for a stack that
# only passes through metal3
proc wide_stack {x y a b} {
    stack $x $y $a $b
    square metal3 $x $y 0.25
}

# a metal2 drop onto a tie strip, with its via1
proc tie {x from to {w 0.3}} {
    vwire metal2 $x $from $to $w
    via1 $x $to
}

# a riser on metal3 between two metal2 points
proc riser {x y1 y2} {
    vwire metal3 $x $y1 $y2 0.33
    via2 $x $y1
    via2 $x $y2
}

# well and substrate ties: a strip of tap with contacts up to metal1
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diff $x1 $y1 $x2 $y2
    if {($x2 - $x1) >= ($y2 - $y1)} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect locali [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
        rect viali [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect metal1 [expr {$x1 + 0.06}] [expr {$yc - 0.145}] [expr {$x2 - 0.06}] [expr {$yc + 0.145}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        rect locali [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
        rect viali [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        rect metal1 [expr {$xc - 0.145}] [expr {$y1 + 0.06}] [expr {$xc + 0.145}] [expr {$y2 - 0.06}]
    }
}

# labels: a plain one keeps an inner net's name, a pin makes a port
proc net_label {net layer x y} {
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net c $layer
}
proc pin {net layer x y} {
    net_label $net $layer $x $y
    port make
}

# each part draws from its own origin into the top cell and returns a dict
# with its bbox {x1 y1 x2 y2} and, for every net it shares, a list of
# access points {layer x y}
proc access {layer x y} { list $layer [ongrid $x] [ongrid $y] }

# rectangles of one layer in a saved cell, in um. Magic writes a cell that
# lies wholly on the 10 nm grid without magscale, in 10 nm units, and
# several resistors come out that way.
proc cell_rects {file layer} {
    set rects {}
    set current ""
    set per_um 100.0
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set per_um [expr {100.0 * $b / $a}]; continue }
        if {[regexp {^<< (\S+) >>} $line -> name]} { set current $name; continue }
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [lmap v [list $a $b $c $d] {expr {$v / $per_um}}]
        }
    }
    close $handle
    return $rects
}

# kit generator cells, saved to the build folder and placed by their origin
proc generate {type args} {
    global build_dir
    set name [magic::gencell_makecell sky130::$type {*}$args]
    cellname filepath $name $build_dir
    writeall force $name
    return $name
}
proc place {name x y {orientation 0}} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    getcell $name $orientation child 0 0 parent [format %.3fum [ongrid $x]] [format %.3fum [ongrid $y]]
}
proc device {type x y args} {
    set name [generate $type {*}$args]
    place $name $x $y
    return $name
}

# a MIM with its capm's lower left corner at (x, y); orientation h flips it
# so that its bottom plate strip faces left. With rows, a column of equal
# units that the generator joins on both plates.
proc mim {x y size {orientation 0} {rows 1}} {
    global build_dir
    set name [generate sky130_fd_pr__cap_mim_m3_1 w $size l $size ny $rows]
    set corners [cell_rects $build_dir/$name.mag mimcap]
    set cx1 [tcl::mathfunc::min {*}[lmap r $corners {lindex $r 0}]]
    set cy1 [tcl::mathfunc::min {*}[lmap r $corners {lindex $r 1}]]
    set cy2 [tcl::mathfunc::max {*}[lmap r $corners {lindex $r 3}]]
    if {$rows > 1 && abs($cy2 - $cy1 - [column_height $size $rows]) > 0.006} {
        error "MIM column of $rows units of $size um is [expr {$cy2 - $cy1}] um tall"
    }
    set ox [expr {$orientation eq "h" ? $x + [tcl::mathfunc::max {*}[lmap r $corners {lindex $r 2}]] : $x - $cx1}]
    place $name $ox [expr {$y - $cy1}] $orientation
}

# two mirrored columns of units, the right one's lowest capm at (x, y). The
# top plates face each other across the gap and are joined there on metal4,
# and each row's bottom plates are joined on metal3 between the capms.
proc unit_pair {x y size rows} {
    set left [expr {$x - $::unit_column_gap - $size}]
    mim $x $y $size 0 $rows
    mim $left $y $size h $rows
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y + $r * ($size + $::unit_pitch_gap)}]
        rect metal3 [expr {$left + $size + 0.05}] [expr {$yr - 0.2}] [expr {$x - 0.05}] [expr {$yr + $size + 0.2}]
    }
    rect metal4 [expr {$left + $size - 0.5}] [expr {$y + 0.3}] [expr {$x + 0.5}] \
        [expr {$y + [column_height $size $rows] - 0.3}]
}

# a snaked res_high_po (even nx, both heads at the bottom) centred on x with
# its origin at y, or with its poly contacts starting at y when lift is set;
# returns the x of the first and last leg and the contacts' lower edge
proc snake {type x y l nx {lift 0}} {
    global build_dir
    set cell [device $type $x $y l $l nx $nx snake 1 guard 0]
    set contacts [cell_rects $build_dir/$cell.mag xpolycontact]
    set low [tcl::mathfunc::min {*}[lmap r $contacts {lindex $r 1}]]
    if {$lift} {
        # the instance that device has just placed is still selected
        move n [internal [expr {-$low}]]
    } else {
        set low [expr {$y + $low}]
    }
    set legs [lsort -real [lmap r $contacts {expr {$x + ([lindex $r 0] + [lindex $r 2]) / 2.0}}]]
    return [list [lindex $legs 0] [lindex $legs end] $low]
}

# a transistor with its gate contacts joined: metal1 bars above and below
# and a join 0.5 left of the leftmost stripe; returns a dict of the straps
proc gated {type x y w l nf} {
    global build_dir
    set name [device $type $x $y w $w l $l nf $nf guard 0 topc 1 botc 1]
    set half [expr {$w / 2.0}]
    set stripes {}
    set gates {}
    foreach r [cell_rects $build_dir/$name.mag viali] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        if {abs($yc) < $half} { lappend stripes $xc } else { lappend gates [list $xc $yc] }
    }
    set stripes [lsort -real $stripes]
    set left [expr {$x + [lindex $stripes 0]}]
    set right [expr {$x + [lindex $stripes end]}]
    set result [dict create cell $name x1 $left x2 $right]

    set tops {}
    set bottoms {}
    foreach g $gates {
        lassign $g gx gy
        if {$gy > 0} { lappend tops [expr {$x + $gx}]; set ytop [expr {$y + $gy}] } \
        else { lappend bottoms [expr {$x + $gx}]; set ybottom [expr {$y + $gy}] }
    }
    set gleft [expr {$left - 0.5}]
    if {[llength $tops]} {
        hwire metal1 $ytop $gleft [tcl::mathfunc::max {*}$tops] 0.23
        dict set result gtop $ytop
    }
    if {[llength $bottoms]} {
        hwire metal1 $ybottom $gleft [tcl::mathfunc::max {*}$bottoms] 0.23
        dict set result gbottom $ybottom
    }
    if {[llength $tops] && [llength $bottoms]} {
        vwire metal1 $gleft $ybottom $ytop 0.29
    }
    dict set result gx $gleft
    dict set result stripes [lmap sx $stripes {expr {$x + $sx}}]
    return $result
}

# a strapped transistor: sources (even stripes) on a metal2 bar at y + ys,
# drains at y + yd (defaults +w/4 and -w/4; both 0 below w = 1.5, where
# two via pads on one stripe collide)
proc mos {type x y w l nf {ys ""} {yd ""}} {
    set result [gated $type $x $y $w $l $nf]
    if {$ys eq ""} { set ys [expr {$w >= 1.5 ? $w / 4.0 : 0}] }
    if {$yd eq ""} { set yd [expr {$w >= 1.5 ? -$w / 4.0 : 0}] }
    set stripes [dict get $result stripes]
    set left [dict get $result x1]
    set right [dict get $result x2]
    set i 0
    foreach sx $stripes {
        via1 $sx [expr {$y + ($i % 2 ? $yd : $ys)}]
        incr i
    }
    if {[llength $stripes] > 2 || $ys != $yd} {
        hwire metal2 [expr {$y + $ys}] $left [expr {$nf > 1 ? $right : $left}] 0.32
        if {$nf > 1} { hwire metal2 [expr {$y + $yd}] [expr {$left + 0.01}] $right 0.32 }
    }
    dict set result ys [expr {$y + $ys}]
    dict set result yd [expr {$y + $yd}]
    return $result
}

# the same with narrow via pads, for the small l = 0.15 devices, whose
# stripes are too close for two full pads side by side
proc narrow_mos {type x y w nf ys yd} {
    set result [gated $type $x $y $w 0.15 $nf]
    set stripes [dict get $result stripes]
    set i 0
    foreach sx $stripes {
        via1 $sx [expr {$y + ($i % 2 ? $yd : $ys)}] 0.26
        incr i
    }
    if {$nf > 1} {
        hwire metal2 [expr {$y + $ys}] [dict get $result x1] [dict get $result x2] 0.32
        hwire metal2 [expr {$y + $yd}] [dict get $result x1] [dict get $result x2] 0.32
    }
    dict set result ys [expr {$y + $ys}]
    dict set result yd [expr {$y + $yd}]
    return $result
}

# stages: three starved inverters, one column each, their loads and the
# output buffer
set stage_pitch 11.8
set stage_rows [dict create \
    vss 0.5 nvctrl 1.6 nfixed 2.3 ns 5.4 n 11.1 band 13.7 wrap 14.4 \
    p 16.3 ps 25.58 pfixed 32.6 pvctrl 33.3 vdda 34.3 top 35.2]

# well and substrate ties up the left side of a column, joined to the rails
proc column_taps {cx bottom band top} {
    tap n $cx [expr {$band + 0.5}] [expr {$cx + 0.45}] [expr {$top - 0.25}]
    tap p $cx [expr {$bottom + 0.25}] [expr {$cx + 0.45}] [expr {$band - 1.1}]
    vwire metal1 [expr {$cx + 0.225}] [expr {$top - 0.5}] $top 0.29
    vwire metal1 [expr {$cx + 0.225}] $bottom [expr {$bottom + 0.5}] 0.29
}

# a stage's fixed (12 fingers) and vctrl (2 fingers) starve devices side by
# side on one row, their sources and drains joined, each gate taken from the
# gate bar on the side given to its bias track, the sources down to the rail;
# returns the fixed device's straps
proc starve_pair {type cx gx y fixed vctrl ys yd side fixed_track vctrl_track rail} {
    set f [mos $type [expr {$cx + 4.94}] $y $fixed 0.3 12 $ys $yd]
    set v [mos $type [expr {$cx + 10.27}] $y $vctrl 0.3 2 $ys $yd]
    hwire metal2 [dict get $f ys] [expr {$cx + 1.4}] [expr {$cx + 10.86}] 0.32
    hwire metal2 [dict get $f yd] [expr {$cx + 1.41}] [expr {$cx + 10.86}] 0.32
    vwire metal1 $gx [dict get $f $side] $fixed_track 0.32
    stack $gx $fixed_track 1 3
    vwire metal1 [dict get $v gx] [dict get $v $side] $vctrl_track 0.32
    stack [dict get $v gx] $vctrl_track 1 3
    foreach sx {2.58 4.94 7.3 10.86} {
        vwire metal2 [expr {$cx + $sx}] [dict get $f ys] $rail 0.4
    }
    return $f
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
        set ps [starve_pair $pfet $cx $gx $row(ps) 12.08 7.5 3.02 -3.02 gtop $row(pfixed) $row(pvctrl) $row(vdda)]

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
        set ns [starve_pair $nfet $cx $gx $row(ns) 4.83 3.2 -1.2 1.2 gbottom $row(nfixed) $row(nvctrl) $row(vss)]
        foreach sx {2.2 3.6} {
            vwire metal2 [expr {$cx + $sx}] [dict get $ns yd] [dict get $n ys] 0.4
        }

        # load over the NMOS rows, bottom plate onto the Mns sources, and
        # the phase on down through its top plate to the bank below
        device sky130_fd_pr__cap_mim_m3_1 [expr {$cx + 6.2}] [expr {$row(ns) + 1.9}] w 5.2 l 5.2
        rect metal3 [expr {$cx + 2.67}] [expr {[dict get $ns ys] - 0.19}] [expr {$cx + 9.73}] [expr {$row(ns) - 0.9}]
        foreach vx {3.4 5.0 6.6 8.2} { via2 [expr {$cx + $vx}] [dict get $ns ys] }
        wide_stack $dx [dict get $n yd] 2 4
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
    wide_stack $d3 $row(wrap) 2 4
    vwire metal1 $g1 $row(band) $row(wrap) 0.32
    via1 $g1 $row(wrap)
    wide_stack $g1 $row(wrap) 2 4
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
        dict set result $net [list [access metal3 $x0 $row($net)] [access metal3 $x1 $row($net)]]
    }
    dict set result vdda [list [access metal2 $x0 $row(vdda)] [access metal2 $x1 $row(vdda)]]
    dict set result vss [list [access metal2 $x0 $row(vss)] [access metal2 $x1 $row(vss)]]
    foreach k {0 1 2} {
        dict set result phase[expr {$k + 1}] [list [access metal4 [lindex $drains $k 0] [expr {$y0 + 0.2}]]]
    }
    dict set result vco [list [access metal2 $x1 $row(band)]]
    return $result
}

# band bank: the binary MIM bits with their switches, holds and hold
# resistors in one column per phase, and the cap code inverters

# rows from the bottom, each a list of cells {column bit cap_w sw_w sw_nf hold_w res_l res_nx units}
# Bits 5 to 7 are 2, 4 and 8 equal units in two mirrored columns, so that
# every upper bit has the same MIM edge per area and the corner's edge term
# moves them all alike.
set bank_rows {
    {{0 3 4 2.5 2 0.8 41.62 10 1}}
    {{0 0 2.17 1 1 0.47 70.47 10 1} {1 1 2 1 1 0.42 141.5 16 1} {2 2 2.77 1.5 1 0.42 83.78 10 1}}
    {{0 4 3.215 1.5 1 0.53 63.7 10 1} {1 4 3.215 1.5 1 0.53 63.7 10 1} {2 4 3.215 1.5 1 0.53 63.7 10 1}}
    {{0 5 3.1 3 2 1 33.19 8 2} {1 5 3.1 3 2 1 33.19 8 2} {2 5 3.1 3 2 1 33.19 8 2}}
    {{0 6 3.04 6 2 1.93 16.99 4 4} {1 6 3.04 6 2 1.93 16.99 4 4} {2 6 3.04 6 2 1.93 16.99 4 4}}
    {{0 7 3.02 12 4 3.85 8.229 2 8} {1 7 3.02 12 4 3.85 8.229 2 8} {2 7 3.02 12 4 3.85 8.229 2 8}}
}

# generator's spacing between the units of a column, and between the two
# mirrored columns of a bit (capm to capm, so that the bottom plates keep
# the rule's 1.2 um with their 0.14 um margins)
set unit_pitch_gap 1.6
set unit_column_gap 1.5

# height of a column of rows equal units, and of a bit's MIM from the
# bottom of its lowest unit (a single square, or two columns of units / 2)
proc column_height {size rows} {
    expr {$rows * $size + ($rows - 1) * $::unit_pitch_gap}
}
proc bit_height {cap units} {
    if {$units == 1} { return $cap }
    column_height $cap [expr {$units / 2}]
}

proc resistor_width {nx} { expr {0.83 * ($nx - 1) + 0.35} }

proc draw_bank {x0 y0} {
    global bank_rows

    # column x positions: resistors at the left, then hold, bank via, switch
    set railx [expr {$x0 + 1.2}]
    set columnx [expr {$x0 + 2.6}]
    for {set c 0} {$c < 3} {incr c} {
        # wide enough for the unit pairs, which reach left over the resistors
        set width 7.2
        set switch 0
        foreach row $bank_rows {
            foreach cell $row {
                lassign $cell column bit cap sw nf hold length nx units
                if {$column != $c} continue
                set width [expr {max($width, [resistor_width $nx])}]
                set switch [expr {max($switch, $nf == 1 ? 0.44 : $nf * 0.48)}]
            }
        }
        set holdx($c) [expr {$columnx + 0.4 + $width + 1.4}]
        set viax($c) [expr {$holdx($c) + 0.72}]
        set capright($c) [expr {$viax($c) - 0.245}]
        set columnleft($c) $columnx
        set columnx [expr {$viax($c) + 0.8 + $switch + 1.2}]
    }
    set inverterx [expr {$columnx + 1.4}]
    set vddax [expr {$inverterx + 3 * 2.2 + 0.6}]
    set right [expr {$vddax + 1.2}]

    set y [expr {$y0 + 0.2}]
    set result [dict create]
    foreach row $bank_rows {
        # code lines: vhold at the bottom, then capN and capNn for each bit
        set bits {}
        foreach cell $row {
            if {[lindex $cell 1] ni $bits} { lappend bits [lindex $cell 1] }
        }
        set liney(vhold) [expr {$y + 0.4}]
        set j 0
        foreach bit $bits {
            set liney(cap$bit) [expr {$y + 1.0 + 1.2 * $j}]
            set liney(cap${bit}n) [expr {$y + 1.6 + 1.2 * $j}]
            incr j
        }
        set bottom [ongrid [expr {$y + 1.6 + 1.2 * ($j - 1) + 0.5}]]

        # device centre line and band height
        set half 0.9
        set top 4.6
        foreach cell $row {
            lassign $cell column bit cap sw nf hold length nx units
            set half [expr {max($half, double($sw) / $nf / 2.0 + 0.39, double($hold) / 2.0 + 0.39)}]
        }
        set ydev [ongrid [expr {$bottom + $half + 0.05}]]
        foreach cell $row {
            lassign $cell column bit cap sw nf hold length nx units
            set l [expr {($length + 4.29) / $nx - 0.13}]
            set top [expr {max($top, $l + 0.7, $ydev - $bottom + $half + 0.35, $ydev - 0.6 + [bit_height $cap $units] - $bottom + 0.55)}]
        }
        set tapy [ongrid [expr {$bottom + $top}]]

        foreach cell $row {
            lassign $cell column bit cap sw nf hold length nx units

            # hold resistor, vhold head down to its line. Magic extracts about
            # nx (l + 0.13) - 4.29 um for a 0.35 um snake, so the segment
            # length is set from that to match the schematic's length.
            set segment [expr {round((($length + 4.29) / $nx - 0.13) * 100) / 100.0}]
            lassign [snake sky130_fd_pr__res_high_po_0p35 [expr {$columnleft($column) + 0.4 + [resistor_width $nx] / 2.0}] \
                [ongrid [expr {$bottom + $segment / 2.0}]] $segment $nx] vholdleg holdleg low
            set hy [ongrid [expr {$low + 0.3}]]
            set hx [ongrid $vholdleg]
            mcon $hx $hy
            vwire metal1 $hx $hy $liney(vhold) 0.29
            via1 $hx $liney(vhold)
            set hx [ongrid $holdleg]
            mcon $hx $hy
            via1 $hx $hy

            # hold and switch, joined on the bank node
            set hd [narrow_mos sky130_fd_pr__nfet_01v8 $holdx($column) $ydev $hold 1 0 0]
            vwire metal2 $hx $hy $ydev 0.26
            hwire metal2 $ydev $hx [dict get $hd x1] 0.26
            vwire metal1 [dict get $hd gx] [dict get $hd gbottom] $liney(cap${bit}n) 0.29
            via1 [dict get $hd gx] $liney(cap${bit}n)

            set offset [expr {$nf == 1 ? 0.22 : $nf * 0.24}]
            set finger [expr {double($sw) / $nf}]
            set ys [expr {$nf == 1 ? 0 : min(0.75, $finger / 2.0 - 0.155)}]
            set sd [narrow_mos sky130_fd_pr__nfet_01v8 [expr {$viax($column) + 0.8 + $offset}] $ydev $finger $nf $ys 0]
            vwire metal1 [dict get $sd gx] [dict get $sd gbottom] $liney(cap$bit) 0.29
            via1 [dict get $sd gx] $liney(cap$bit)
            set sourcex [dict get $sd x2]
            tie $sourcex [dict get $sd ys] [expr {$tapy + 0.25}] 0.26
            hwire metal2 $ydev [dict get $hd x2] [dict get $sd x1] 0.26
            via2 $viax($column) $ydev
            set node bank$bit[expr {$bit >= 4 ? [string index abc $column] : ""}]
            net_label $node metal2 [expr {$viax($column) - 0.45}] $ydev

            # the bit's MIM, its right edge beside the bank via
            set capy [expr {$ydev - 0.6}]
            set capx [expr {$capright($column) - $cap}]
            if {$units == 1} {
                mim $capx $capy $cap
            } else {
                unit_pair $capx $capy $cap [expr {$units / 2}]
            }
            lappend lowest($column) $capy

            # cap0's series pair: Cbank0b sits left of Cbank0a, flipped so
            # that its own bottom plate strip (vss on metal4) faces away, and
            # its top plate reaches bank0 through a via3 on Cbank0a's plate
            if {$bit == 0} {
                set v3x [expr {$capx - 0.3}]
                set pairx [expr {$v3x - 1.54 - 2.0}]
                mim $pairx $capy 2 h
                set vy [expr {$capy + 1.0}]
                hwire metal4 $vy [expr {$pairx + 1.0}] $v3x 0.33
                via3 $v3x $vy
                set px [expr {$pairx + 1.0}]
                via2 $px [expr {$capy + 2.25}]
                tie $px [expr {$capy + 2.25}] [expr {$tapy + 0.25}] 0.26
            }
        }

        # code inverters, one per bit of the row, each with its PMOS below
        # in the row's own strip of nwell
        set k 0
        foreach bit $bits {
            set xk [expr {$inverterx + 0.9 + 2.2 * $k}]
            set yp [expr {$bottom + 1.6}]
            set yn [expr {$bottom + 3.55}]
            set ymid [expr {$bottom + 2.45}]
            set pd [narrow_mos sky130_fd_pr__pfet_01v8 $xk $yp 0.84 1 0 0]
            set nd [narrow_mos sky130_fd_pr__nfet_01v8 $xk $yn 0.42 1 0 0]
            set gx [dict get $nd gx]
            vwire metal1 $gx [dict get $pd gtop] [dict get $nd gbottom] 0.29
            stack $gx $ymid 1 3
            vwire metal3 $gx $ymid $liney(cap$bit)
            via2 $gx $liney(cap$bit)
            set out [dict get $nd x2]
            vwire metal2 $out $yp $yn 0.26
            via2 $out $ymid
            vwire metal3 $out $ymid $liney(cap${bit}n)
            via2 $out $liney(cap${bit}n)
            set sx [dict get $nd x1]
            tie $sx $yn [expr {$tapy + 0.25}] 0.26
            tie $sx $yp [expr {$bottom + 0.25}] 0.26
            hwire metal2 $liney(cap${bit}n) [expr {$columnleft(0) + 0.4}] $out
            hwire metal2 $liney(cap$bit) [expr {$columnleft(0) + 0.4}] $right
            dict lappend result cap$bit [access metal2 [expr {$right - 0.3}] $liney(cap$bit)]
            incr k
        }
        rect nwell [expr {$inverterx}] [expr {$bottom - 0.2}] [expr {$vddax + 0.5}] [expr {$bottom + 2.6}]
        tap n [expr {$inverterx + 0.2}] $bottom [expr {$vddax + 0.3}] [expr {$bottom + 0.5}]
        stack $vddax [expr {$bottom + 0.25}] 1 3

        # vhold line from the rail, and the row's substrate ties
        hwire metal2 $liney(vhold) $railx [expr {$inverterx - 1.0}]
        via2 $railx $liney(vhold)
        tap p [expr {$x0 + 0.2}] $tapy [expr {$vddax + 0.3}] [expr {$tapy + 0.5}]
        set y [expr {$tapy + 0.5}]
        array unset liney
    }
    set ytop [expr {$y + 0.4}]

    # rails: vss tie at the left edge, vhold on metal3 beside it, vdda on metal3 at the right
    set ybottom [expr {$y0 + 0.2}]
    tap p [expr {$x0 + 0.2}] $ybottom [expr {$x0 + 0.7}] $y
    via1 [expr {$x0 + 0.45}] [expr {$y - 0.25}]
    vwire metal3 $railx [expr {$y0 + 0.6}] [expr {$ytop - 0.3}]
    vwire metal3 $vddax [expr {$y0 + 0.6}] [expr {$ytop - 0.3}]

    # phase trunks on metal4 from each column's lowest cap to the top edge
    for {set c 0} {$c < 3} {incr c} {
        set trunkx [expr {$capright($c) - 1.0}]
        set from [expr {[tcl::mathfunc::min {*}$lowest($c)] + 0.5}]
        vwire metal4 $trunkx $from [expr {$ytop - 0.3}] 0.8
        dict lappend result phase[expr {$c + 1}] [access metal4 $trunkx [expr {$ytop - 0.3}]]
    }

    dict set result vss [list [access metal2 [expr {$x0 + 0.45}] [expr {$y - 0.25}]]]
    dict set result vhold [list [access metal3 $railx [expr {$ytop - 0.3}]] [access metal3 $railx [expr {$y0 + 0.6}]]]
    dict set result vdda [list [access metal3 $vddax [expr {$ytop - 0.3}]]]
    dict set result bbox [lmap v [list $x0 $y0 $right $ytop] {ongrid $v}]
    return $result
}

# bias: I0 mirror, window centre, range slices, starve diodes and plate hold
proc bias_x {v} { expr {$::bias_origin_x + $v} }
proc bias_y {v} { expr {$::bias_origin_y + $v} }

# a resistor head from its poly contact up to metal3
proc terminal {x y} {
    mcon $x $y
    stack $x $y 1 3
}

proc draw_bias {x0 y0} {
    set ::bias_origin_x $x0
    set ::bias_origin_y $y0
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set thin sky130_fd_pr__res_high_po_0p35
    set wide sky130_fd_pr__res_high_po_1p41
    set ports [dict create]

    # wells and ties
    rect nwell [bias_x -0.3] [bias_y 20.1] [bias_x 39.4] [bias_y 40.45]
    rect nwell [bias_x 42.9] [bias_y 35.1] [bias_x 70.2] [bias_y 47.6]
    tap p [bias_x 0] [bias_y -0.75] [bias_x 70.5] [bias_y -0.25]
    tap p [bias_x 0] [bias_y 19.0] [bias_x 39.5] [bias_y 19.5]
    tap n [bias_x 0.2] [bias_y 20.4] [bias_x 39.0] [bias_y 20.9]
    tap n [bias_x 0.2] [bias_y 39.6] [bias_x 39.0] [bias_y 40.1]
    tap p [bias_x 0] [bias_y 41.2] [bias_x 39.5] [bias_y 41.7]
    tap n [bias_x 43.5] [bias_y 35.4] [bias_x 69.5] [bias_y 35.9]
    tap p [bias_x 41.5] [bias_y 48.3] [bias_x 70.5] [bias_y 48.8]
    tap p [bias_x 42.55] [bias_y -0.25] [bias_x 43.05] [bias_y 33.0]
    tap p [bias_x 69.75] [bias_y -0.25] [bias_x 70.25] [bias_y 33.0]
    set vss0 [bias_y -0.5]
    set vss1 [bias_y 19.25]
    set vdd1 [bias_y 20.65]
    set vdd2 [bias_y 39.85]
    set vss2 [bias_y 41.45]
    set vdd3 [bias_y 35.65]
    set vss3 [bias_y 48.55]

    # I0 diode and its copy
    set ibias [mos $n [bias_x 9.0] [bias_y 5.5] 8 8 2 -2 2]
    set ref [mos $n [bias_x 28.5] [bias_y 5.5] 8 8 2 -2 2]
    foreach m [list $ibias $ref] {
        foreach sx [list [lindex [dict get $m stripes] 0] [lindex [dict get $m stripes] end]] {
            tie $sx [dict get $m ys] $vss0
        }
    }
    set gx [expr {[lindex [dict get $ibias stripes] 0] + 4.145}]
    via1 $gx [dict get $ibias gtop]
    vwire metal2 $gx [dict get $ibias yd] [dict get $ibias gtop]
    hwire metal1 [dict get $ibias gtop] [expr {$gx + 8.29}] [dict get $ref gx] 0.23
    hwire metal2 [dict get $ibias yd] [bias_x -0.6] [dict get $ibias x1] 0.32
    dict set ports ibias [list [access metal2 [bias_x -0.4] [dict get $ibias yd]]]

    # range inverters. Their stripes are too close for two via pads in a
    # row, so each drain runs out right on metal1 to a via 0.7 from the centre.
    set yn [bias_y 14.5]
    set yp [bias_y 24.5]
    foreach bit {0 1} x {1.5 4.0} portlayer {metal2 metal3} porty {18.0 17.0} {
        set cx [bias_x $x]
        set inv_n [gated $n $cx $yn 0.42 0.15 1]
        set inv_p [gated $p $cx $yp 0.84 0.15 1]
        set sx [expr {$cx - 0.22}]
        set dx [expr {$cx + 0.7}]
        foreach y [list $yn $yp] {
            via1 $sx $y
            hwire metal1 $y [expr {$cx + 0.22}] $dx 0.23
            via1 $dx $y
        }
        tie $sx $yn $vss1
        tie $sx $yp $vdd1
        vwire metal2 $dx $yn $yp
        set gx [dict get $inv_n gx]
        via1 $gx [dict get $inv_n gtop]
        via1 $gx [dict get $inv_p gbottom]
        vwire metal2 $gx [dict get $inv_n gtop] [dict get $inv_p gbottom]
        if {$portlayer eq "metal3"} { via2 $gx [bias_y $porty] }
        hwire $portlayer [bias_y $porty] [bias_x -0.6] $gx
        dict set ports range$bit [list [access $portlayer [bias_x -0.4] [bias_y $porty]]]
        set inverted($bit) $dx
    }

    # upper row of the nwell: range switches, pvctrl diode and the tail gate
    set slice0 [mos $p [bias_x 7.2] $yp 5 0.15 4 -1.25 1.25]
    set pvctrl [mos $p [bias_x 36.5] $yp 1.875 0.3 2 -0.47 0.47]
    set slice1 [mos $p [bias_x 11.8] $yp 5 0.15 8 -1.25 1.25]
    set pmirror [mos $p [bias_x 25.0] $yp 4 2 8 -1 1]
    foreach m [list $slice0 $slice1 $pmirror $pvctrl] {
        set sx [lindex [dict get $m stripes] end]
        tie $sx [dict get $m ys] $vdd1
    }
    foreach m [list $slice0 $slice1] bit {0 1} y {22.5 23.2} {
        set gx [dict get $m gx]
        via2 $inverted($bit) [bias_y $y]
        hwire metal3 [bias_y $y] $inverted($bit) $gx 0.33
        stack $gx [bias_y $y] 1 3
    }
    set xmirror [expr {[dict get $pmirror x1] + 1.145}]
    via1 $xmirror [dict get $pmirror gtop]
    riser [bias_x 24.0] [dict get $ref yd] [dict get $pmirror yd]

    # slice tails and their V-to-I pairs, one column a slice
    set ytail [bias_y 31.0]
    set ypair [bias_y 36.5]
    set grail [expr {$ytail - 2.125 - 0.32}]
    vwire metal2 $xmirror [dict get $pmirror yd] $grail
    # a slice: tail and pair x, fingers, track x for tail a, ctrl drain,
    # tail b and centre drain, then the degeneration resistor's x, nx, leg
    set columns {
        0    3.5  7.5  2 2.9  4.1  6.9  8.1  5.5  6 9.2
        1    13.5 20.0 4 14.9 12.3 18.6 21.2 14.0 4 8.24
        base 26.5 33.0 4 27.9 25.3 31.6 34.2 28.5 4 10.64
    }
    set ytop [bias_y 42.8]
    foreach {k xa xb nf tracka trackvss trackb tracknv xr nx lr} $columns {
        set ta [mos $p [bias_x $xa] $ytail 4.25 1 $nf -1.06 1.06]
        set tb [mos $p [bias_x $xb] $ytail 4.25 1 $nf -1.06 1.06]
        set ctrl [mos $lvt [bias_x $xa] $ypair 3 0.5 $nf -0.75 0.75]
        set centre [mos $lvt [bias_x $xb] $ypair 3 0.5 $nf -0.75 0.75]
        hwire metal2 [dict get $ta ys] [dict get $ta x1] [dict get $tb x2] 0.32
        set source($k) [list [dict get $ta x1] [dict get $tb x2] [dict get $ta ys]]
        foreach m [list $ta $tb] {
            set fx [expr {[dict get $m x1] + 0.645}]
            via1 $fx [dict get $m gbottom]
            lappend railx $fx
        }
        set fx [expr {[dict get $ctrl x1] + 0.395}]
        via1 $fx [dict get $ctrl gtop]
        lappend vctrlx $fx
        set fx [expr {[dict get $centre x1] + 0.395}]
        via1 $fx [dict get $centre gbottom]
        lappend vrefx $fx

        # tail nodes up to the degeneration resistor, ctrl drain to vss,
        # centre drain to nvctrl
        lassign [snake $thin [bias_x $xr] $ytop $lr $nx 1] ra rb
        foreach track [list $tracka $trackb] m [list $ta $tb] pair [list $ctrl $centre] r [list $ra $rb] y {43.6 44.6} {
            set tx [bias_x $track]
            riser $tx [dict get $m yd] [bias_y $y]
            via2 $tx [dict get $pair ys]
            hwire metal3 [bias_y $y] $tx $r 0.33
            terminal $r [bias_y $y]
        }
        riser [bias_x $trackvss] [dict get $ctrl yd] $vss2
        via1 [bias_x $trackvss] $vss2
        riser [bias_x $tracknv] [dict get $centre yd] [bias_y 39.1]
    }
    hwire metal2 $grail [lindex $railx 0] [lindex $railx end]
    set yvctrl [expr {$ypair + 1.5 + 0.32}]
    set yvref [expr {$ypair - 1.5 - 0.32}]
    hwire metal2 $yvctrl [bias_x -0.6] [lindex $vctrlx end]
    hwire metal2 $yvref [lindex $vrefx 0] [lindex $vrefx end]
    hwire metal2 [bias_y 39.1] [bias_x 8.1] [bias_x 35.0]
    dict set ports vctrl [list [access metal2 [bias_x -0.4] $yvctrl]]

    # slice sources: switch drains up to the tails, base tails to vdda
    riser [bias_x 7.8] [dict get $slice0 yd] [lindex $source(0) 2]
    riser [bias_x 12.5] [dict get $slice1 yd] [lindex $source(1) 2]
    riser [bias_x 35.3] $vdd1 [lindex $source(base) 2]
    via1 [bias_x 35.3] $vdd1

    # window centre divider
    set yr [bias_y 43.1]
    lassign [snake $thin [bias_x 10.2] $ytop 9.8 4 1] bottomvss bottomref
    lassign [snake $thin [bias_x 21.25] $ytop 9.18 12 1] topvdd topref
    foreach x [list $bottomvss $bottomref $topvdd $topref] { terminal $x $yr }
    foreach x [list $bottomref $topref] { wide_stack $x $yr 3 4 }
    riser $bottomvss $vss2 $yr
    via1 $bottomvss $vss2
    riser $topvdd $vdd2 $yr
    via1 $topvdd $vdd2
    riser [bias_x 10.0] $yvref $yr
    via3 [bias_x 10.0] $yr

    # lower row: vctrl and fixed copies
    set nvctrl [mos $n [bias_x 25.0] $yn 1.5 0.9 2 0.375 -0.375]
    set pcopy [mos $n [bias_x 30.5] $yn 6.75 1 4 1.69 -1.69]
    set pvcopy [mos $n [bias_x 36.0] $yn 1.5 0.9 2 0.375 -0.375]

    # sources up to the tie outside the wide gate contacts
    foreach m [list $nvctrl $pcopy $pvcopy] {
        set sx [lindex [dict get $m stripes] end]
        hwire metal1 [dict get $m ys] $sx [expr {$sx + 0.61}] 0.23
        vwire metal1 [expr {$sx + 0.61}] [dict get $m ys] $vss1 0.23
    }
    set gx [expr {[dict get $nvctrl x1] + 0.595}]
    via1 $gx [dict get $nvctrl gbottom]
    vwire metal2 $gx [dict get $nvctrl gbottom] [dict get $nvctrl yd]
    set fx [expr {[dict get $pvcopy x1] + 0.595}]
    via1 $fx [dict get $pvcopy gbottom]
    hwire metal2 [dict get $nvctrl gbottom] $gx $fx
    hwire metal2 [dict get $nvctrl yd] [bias_x 23.2] [dict get $nvctrl x1] 0.32
    riser [bias_x 23.2] [dict get $nvctrl yd] [bias_y 39.1]

    # pvctrl down to its copy and out on metal4
    set xpv [bias_x 38.3]
    hwire metal2 [dict get $pvcopy yd] [dict get $pvcopy x2] $xpv 0.32
    hwire metal2 [dict get $pvctrl yd] [dict get $pvctrl x2] $xpv 0.32
    set gx [expr {[dict get $pvctrl x1] + 0.295}]
    via1 $gx [dict get $pvctrl gtop]
    vwire metal2 $gx [dict get $pvctrl yd] [dict get $pvctrl gtop]
    riser $xpv [dict get $pvcopy yd] [bias_y 32.5]
    via2 $xpv [dict get $pvctrl yd]
    via3 $xpv [bias_y 32.5]
    hwire metal4 [bias_y 32.5] $xpv [bias_x 70.5]
    dict set ports pvctrl [list [access metal4 [bias_x 70.3] [bias_y 32.5]]]

    # nvctrl out on metal4
    wide_stack [bias_x 35.0] [bias_y 39.1] 2 4
    hwire metal4 [bias_y 39.1] [bias_x 35.0] [bias_x 70.5]
    dict set ports nvctrl [list [access metal4 [bias_x 70.3] [bias_y 39.1]]]

    # fixed sink and source diodes
    set nfixed [mos $n [bias_x 56.6] [bias_y 17.3] 33.25 6 4 -8.31 8.31]
    set pfixed [mos $p [bias_x 56.6] [bias_y 41.8] 10.15 1 20 -2.54 2.54]
    foreach sx [dict get $nfixed stripes] i {0 1 2 3 4} {
        if {$i % 2 == 0} {
            tie $sx [dict get $nfixed ys] $vss0
        }
    }
    foreach sx [list [lindex [dict get $pfixed stripes] 0] [lindex [dict get $pfixed stripes] end]] {
        tie $sx [dict get $pfixed ys] $vdd3
    }
    foreach m [list $nfixed $pfixed] pitch {6.29 1.29} {
        set gx [expr {[dict get $m x1] + $pitch / 2.0}]
        via1 $gx [dict get $m gtop]
        vwire metal2 $gx [dict get $m yd] [dict get $m gtop]
        hwire metal2 [dict get $m yd] [dict get $m x2] [bias_x 70.5] 0.32
    }
    dict set ports nfixed [list [access metal2 [bias_x 70.3] [dict get $nfixed yd]]]
    dict set ports pfixed [list [access metal2 [bias_x 70.3] [dict get $pfixed yd]]]

    # copies: nfixed gate across to the sink's gate join, pfixed up the channel
    set gx [expr {[dict get $pcopy x2] - 0.645}]
    via1 $gx [dict get $pcopy gtop]
    hwire metal2 [dict get $pcopy gtop] $gx [dict get $nfixed gx]
    via1 [dict get $nfixed gx] [dict get $pcopy gtop]
    set xd [expr {[dict get $pcopy x2] - 0.6}]
    via2 $xd [dict get $pcopy yd]
    hwire metal3 [dict get $pcopy yd] $xd [bias_x 40.0] 0.33
    riser [bias_x 40.0] [dict get $pcopy yd] [dict get $pfixed yd]
    hwire metal2 [dict get $pfixed yd] [bias_x 40.0] [dict get $pfixed x1] 0.32

    # fixed current resistors and the follower's supply
    set yband [bias_y 49.6]
    set yn3 [bias_y 50.1]
    set ys3 [bias_y 51.3]
    lassign [snake $wide [bias_x 44.5] $yband 8.22 2 1] fixed1n fixed1s
    lassign [snake $wide [bias_x 51.0] $yband 6.71 4 1] fixed0n fixed0s
    lassign [snake $wide [bias_x 57.3] $yband 6.82 2 1] basen basevdd
    lassign [snake $thin [bias_x 60.6] $yband 9.4 2 1] followvdd followhold
    foreach x [list $fixed1n $fixed0n $basen] {
        mcon $x $yn3
        via1 $x $yn3
    }
    hwire metal2 $yn3 [bias_x 41.0] $basen
    riser [bias_x 41.0] [dict get $pcopy gtop] $yn3
    foreach x [list $fixed1s $fixed0s $basevdd $followvdd $followhold] { terminal $x $ys3 }
    foreach x [list $basevdd $followvdd] { riser $x [dict get $pfixed ys] $ys3 }

    # slice sources across on metal4
    set xs [bias_x 2.5]
    wide_stack $xs [lindex $source(0) 2] 2 4
    vwire metal4 $xs [lindex $source(0) 2] [bias_y 31.2]
    hwire metal4 [bias_y 31.2] $xs $fixed0s
    via3 $fixed0s [bias_y 31.2]
    vwire metal3 $fixed0s [bias_y 31.2] $ys3
    set xs [bias_x 21.0]
    wide_stack $xs [lindex $source(1) 2] 2 4
    hwire metal4 [lindex $source(1) 2] $xs $fixed1s
    via3 $fixed1s [lindex $source(1) 2]
    vwire metal3 $fixed1s [lindex $source(1) 2] $ys3

    # follower in its own nwell, tied to vhold
    rect nwell [bias_x 63.4] [bias_y 50.3] [bias_x 68.7] [bias_y 56.9]
    tap n [bias_x 67.8] [bias_y 51.0] [bias_x 68.3] [bias_y 56.0]
    set follow [mos $lvt [bias_x 65.5] [bias_y 53.5] 5 0.5 2 1.25 -1.25]
    set hold [dict get $follow ys]
    tie [bias_x 65.5] [dict get $follow yd] $vss3
    hwire metal2 $hold $followhold [bias_x 69.8] 0.32
    via1 [bias_x 68.05] $hold
    riser $followhold $ys3 $hold
    vwire metal1 [dict get $follow gx] [dict get $follow gbottom] $vss3 0.29
    hwire metal4 $yr [bias_x 10.0] [expr {max($bottomref, $topref)}]

    # decoupling MIM over the sink diode
    device sky130_fd_pr__cap_mim_m3_1 [bias_x 56.3] [bias_y 16.8] w 22 l 22
    vwire metal3 [bias_x 55.5] $vss0 [bias_y 6.0] 0.6
    stack [bias_x 55.5] $vss0 1 3
    rect metal4 [bias_x 58.0] [bias_y 27.3] [bias_x 66.0] [bias_y 28.85]
    hwire metal4 [bias_y 28.7] [bias_x 66.0] [bias_x 69.8]
    via3 [bias_x 69.8] [bias_y 28.7]
    vwire metal3 [bias_x 69.8] [bias_y 28.7] [bias_y 56.0]
    via2 [bias_x 69.8] $hold
    dict set ports vhold [list [access metal3 [bias_x 69.8] [bias_y 56.0]]]

    # the sources' nwell joins the left one through the upper vdda tie
    via1 [bias_x 38.6] $vdd2
    hwire metal2 $vdd2 [bias_x 38.6] [bias_x 42.9]
    vwire metal2 [bias_x 42.9] [dict get $pfixed ys] $vdd2
    hwire metal2 [dict get $pfixed ys] [bias_x 42.9] [dict get $pfixed x1] 0.32

    # Every tie strip that carries a source or a resistor end is joined to its
    # supply on metal1, because a strip that meets the rest of its net only
    # through the well or the substrate counts as open in LVS.

    # vss strips on the left, with a short return at the right for the copies
    vwire metal1 [bias_x -0.45] $vss0 $vss2 0.4
    foreach y [list $vss0 $vss1 $vss2] { hwire metal1 $y [bias_x -0.45] [bias_x 0.3] 0.29 }
    vwire metal1 [bias_x 39.15] $vss0 $vss1 0.5

    # upper vdda strip to the lower one
    vwire metal1 [bias_x 38.9] $vdd1 $vdd2 0.6

    # follower's vss strip down the right tie
    vwire metal1 [bias_x 70.0] [bias_y 32.9] $vss3 0.29
    vwire metal1 [bias_x 70.0] $vss0 [bias_y 0.0] 0.29

    # supply access
    via1 [bias_x 0.6] $vdd2
    hwire metal2 $vdd2 [bias_x -0.6] [bias_x 0.6]
    via1 [bias_x 69.3] $vdd3
    hwire metal2 $vdd3 [bias_x 69.3] [bias_x 70.5]
    via1 [bias_x 69.9] $vss0
    dict set ports vdda [list [access metal2 [bias_x -0.4] $vdd2] [access metal2 [bias_x 70.3] $vdd3]]
    dict set ports vss [list [access metal2 [bias_x 69.9] $vss0]]

    dict set ports bbox [list [bias_x -0.76] [bias_y -0.875] [bias_x 70.66] [bias_y 60.7]]
    return $ports
}

# top cell: the bias at the left, the stages to its right and the bank under
# both, with the stages' phase2 riser right over its bank trunk

load ring
proc point {part net {index 0}} { lrange [lindex [dict get $part $net] $index] 1 2 }
proc onto_metal3 {part net {index 0}} {
    lassign [lindex [dict get $part $net] $index] layer x y
    if {$layer ne "metal3"} {
        set out [expr {$x + 0.8}]
        hwire $layer $y $x $out
        switch $layer { metal2 { via2 $out $y } metal4 { via3 $out $y } }
        set x $out
    }
    return [list $x $y]
}

set bank [draw_bank 0 0]
set bank_top [lindex [dict get $bank bbox] 3]

# the stages' phase2 riser sits 19.7 right of their origin
set stage_x [expr {[lindex [point $bank phase2] 0] - 19.7}]
set stage_y [expr {$bank_top + 2.5}]
set stages [draw_stages $stage_x $stage_y]

# the bias part's right edge is 70.66 from its origin and its bottom 0.875 below
set gap_x [expr {$stage_x - 6.0}]
set bias [draw_bias [expr {$gap_x - 70.66}] [expr {$stage_y + 0.875}]]

# phases: down from the stages, across above the bank, onto its trunks
set jog_y [expr {$bank_top + 1.2}]
foreach net {phase1 phase2 phase3} {
    lassign [point $stages $net] xs ys
    lassign [point $bank $net] xb yb
    vwire metal4 $xs $jog_y $ys 0.4
    hwire metal4 $jog_y $xs $xb 0.4
    vwire metal4 $xb $yb $jog_y 0.4
}

# starve gates: metal3 out of the bias, metal2 down the gap, metal3 into the stages
set column [expr {$stage_x - 1.2}]
foreach net {nvctrl nfixed pfixed} {
    lassign [onto_metal3 $bias $net] xb yb
    lassign [point $stages $net] xs ys
    hwire metal3 $yb $xb $column
    via2 $column $yb
    vwire metal2 $column $yb $ys
    via2 $column $ys
    hwire metal3 $ys $column $xs
    set column [expr {$column - 1.0}]
}
lassign [onto_metal3 $bias pvctrl] xb yb
lassign [point $stages pvctrl] xs ys
hwire metal3 $yb $xb [expr {$xs - 0.6}]
rect metal3 [expr {$xs - 0.6}] [expr {min($yb, $ys) - 0.15}] [expr {$xs + 0.3}] [expr {max($yb, $ys) + 0.15}]

# plate hold: across the gap on metal4 and down to the bank's rail
lassign [onto_metal3 $bias vhold] xb yb
lassign [point $bank vhold] xh yh
set hold_x [expr {$gap_x + 1.4}]
via3 $xb $yb
hwire metal4 $yb $xb $hold_x
vwire metal4 $hold_x $yb [expr {$bank_top + 0.9}]
hwire metal4 [expr {$bank_top + 0.9}] $hold_x $xh
vwire metal4 $xh $yh [expr {$bank_top + 0.9}]
via3 $xh $yh

# supplies
lassign [onto_metal3 $bias vdda 1] xb yb
lassign [point $stages vdda] xs ys
hwire metal3 $yb $xb [expr {$stage_x - 0.5}] 1.0
vwire metal3 [expr {$stage_x - 0.5}] [expr {$ys + 0.25}] $yb 1.0
via2 [expr {$stage_x - 0.5}] [expr {$ys + 0.25}]
hwire metal2 $ys [expr {$stage_x - 0.5}] $xs 0.6
lassign [point $bank vdda] xb yb
lassign [point $stages vdda 1] xs ys
vwire metal3 $xb $yb $ys 1.0
hwire metal3 $ys [expr {$xs - 2.5}] $xb 1.0
foreach dx {1.0 1.6 2.2} { via2 [expr {$xs - $dx}] $ys }

lassign [point $bias vss] xb yb
lassign [point $stages vss] xs ys
hwire metal2 $yb $xb $gap_x 0.5
hwire metal2 $yb $gap_x [expr {$xs + 0.5}] 1.0
lassign [point $bank vss] xv yv
set vss_x [expr {$gap_x + 1.8}]
vwire metal2 $xv $yv [expr {$bank_top + 1.6}] 0.5
hwire metal2 [expr {$bank_top + 1.6}] $xv $vss_x 0.5
vwire metal2 $vss_x [expr {$bank_top + 1.6}] $yb 0.5

# ports, in the subcircuit's order
lassign [point $stages vdda 1] x y
pin vdda metal2 [expr {$x - 0.6}] $y
lassign [point $stages vss 1] x y
pin vss metal2 [expr {$x - 0.6}] $y
foreach net {vctrl ibias range1 range0} {
    lassign [lindex [dict get $bias $net] 0] layer x y
    pin $net $layer [expr {$x + 0.15}] $y
}
foreach net {cap7 cap6 cap5 cap4 cap3 cap2 cap1 cap0} {
    lassign [lindex [dict get $bank $net] 0] layer x y
    pin $net $layer [expr {$x - 0.15}] $y
}
lassign [point $stages vco] x y
pin vco metal2 [expr {$x - 0.2}] $y

# inner nets that the benches probe keep their names in our own extraction
foreach net {phase1 phase2 phase3} {
    lassign [point $stages $net] x y
    net_label $net metal4 $x [expr {$y + 0.2}]
}
foreach net {nfixed pfixed nvctrl pvctrl vhold} {
    lassign [lindex [dict get $bias $net] 0] layer x y
    net_label $net $layer $x $y
}

select top cell
cellname filepath ring $build_dir
writeall force ring
gds write $build_dir/ring.gds

# a flat copy named ring for the extraction, which runs in a fresh session
cellname rename ring ring_drawn
flatten ring
file mkdir $build_dir/flat
cellname filepath ring $build_dir/flat
writeall force ring
quit -noprompt
