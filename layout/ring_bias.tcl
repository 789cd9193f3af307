# Bias part: I0 mirror, window centre, range slices, starve diodes and plate hold

# offsets from the part's origin
proc bias_x {v} { expr {$::bias_origin_x + $v} }
proc bias_y {v} { expr {$::bias_origin_y + $v} }

# a single-finger transistor (l 0.15) whose stripes are too close for two via1
# pads in a row: the source takes its via on the stripe, the drain runs out
# right on metal1 to a via 0.7 from the centre
proc single_finger {type x y w} {
    device $type $x $y w $w l 0.15 nf 1 guard 0 topc 1 botc 1
    set contact [expr {$type eq "sky130_fd_pr__nfet_01v8" ? 0.275 : 0.32}]
    set ytop [expr {$y + $w / 2.0 + $contact}]
    set ybottom [expr {$y - $w / 2.0 - $contact}]
    set gx [expr {$x - 0.72}]
    hwire metal1 $ytop $gx $x 0.23
    hwire metal1 $ybottom $gx $x 0.23
    vwire metal1 $gx $ybottom $ytop 0.29
    via1 [expr {$x - 0.22}] $y
    hwire metal1 $y [expr {$x + 0.22}] [expr {$x + 0.7}] 0.23
    via1 [expr {$x + 0.7}] $y
    return [dict create gx $gx gtop $ytop gbottom $ybottom sx [expr {$x - 0.22}] dx [expr {$x + 0.7}]]
}

# a riser on metal3 between two metal2 points at one x
proc riser {x y1 y2} {
    vwire metal3 $x $y1 $y2 0.33
    via2 $x $y1
    via2 $x $y2
}

# a resistor terminal from its poly contact up to metal3
proc terminal {x y} {
    mcon $x $y
    stack $x $y 1 3
}

# cell_rects takes every .mag as 5 nm units, but Magic writes a cell that
# lies wholly on the 10 nm grid without magscale, in 10 nm units (several
# resistors do); this reader follows the file's own scale
proc scaled_rects {file layer} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp -line {^magscale 1 2$} $text] ? 200.0 : 100.0}]
    set rects {}
    set current ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} { set current $name; continue }
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [lmap v [list $a $b $c $d] {expr {$v / $scale}}]
        }
    }
    return $rects
}

# a snaked res_high_po (even nx) centred on x with its poly contacts
# starting at ybottom; returns the x of its first and last leg
proc snake {type x ybottom l nx} {
    global build_dir
    set cell [device $type $x $ybottom l $l nx $nx snake 1 guard 0]
    set contacts [scaled_rects $build_dir/$cell.mag xpolycontact]
    set low [tcl::mathfunc::min {*}[lmap r $contacts {lindex $r 1}]]

    # the instance that device has just placed is still selected
    move n [internal [expr {-$low}]]
    set legs [lsort -real [lmap r $contacts {expr {$x + ([lindex $r 0] + [lindex $r 2]) / 2.0}}]]
    return [list [lindex $legs 0] [lindex $legs end]]
}

# a metal3 patch at a via stack that only passes through metal3, for its
# minimum area
proc patch {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc draw_bias {x0 y0} {
    # rect and friends give box values in internal units, but Magic starts
    # in lambda (10 nm) until a generator switches it, which draws every
    # shape at twice its size
    units internal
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
            vwire metal2 $sx $vss0 [dict get $m ys]
            via1 $sx $vss0
        }
    }
    set gx [expr {[lindex [dict get $ibias stripes] 0] + 4.145}]
    via1 $gx [dict get $ibias gtop]
    vwire metal2 $gx [dict get $ibias yd] [dict get $ibias gtop]
    hwire metal1 [dict get $ibias gtop] [expr {$gx + 8.29}] [dict get $ref gx] 0.23
    hwire metal2 [dict get $ibias yd] [bias_x -0.6] [dict get $ibias x1] 0.32
    dict set ports ibias [list [list metal2 [bias_x -0.4] [dict get $ibias yd]]]

    # range inverters
    set yn [bias_y 14.5]
    set yp [bias_y 24.5]
    foreach bit {0 1} x {1.5 4.0} portlayer {metal2 metal3} porty {18.0 17.0} {
        set inv_n [single_finger $n [bias_x $x] $yn 0.42]
        set inv_p [single_finger $p [bias_x $x] $yp 0.84]
        set sx [dict get $inv_n sx]
        vwire metal2 $sx $yn $vss1
        via1 $sx $vss1
        vwire metal2 $sx $yp $vdd1
        via1 $sx $vdd1
        vwire metal2 [dict get $inv_n dx] $yn $yp
        set gx [dict get $inv_n gx]
        via1 $gx [dict get $inv_n gtop]
        via1 $gx [dict get $inv_p gbottom]
        vwire metal2 $gx [dict get $inv_n gtop] [dict get $inv_p gbottom]
        if {$portlayer eq "metal3"} { via2 $gx [bias_y $porty] }
        hwire $portlayer [bias_y $porty] [bias_x -0.6] $gx
        dict set ports range$bit [list [list $portlayer [bias_x -0.4] [bias_y $porty]]]
        set inverted($bit) [dict get $inv_n dx]
    }

    # upper row of the nwell: range switches, pvctrl diode and the tail gate
    set slice0 [mos $p [bias_x 7.2] $yp 5 0.15 4 -1.25 1.25]
    set pvctrl [mos $p [bias_x 36.5] $yp 1.875 0.3 2 -0.47 0.47]
    set slice1 [mos $p [bias_x 11.8] $yp 5 0.15 8 -1.25 1.25]
    set pmirror [mos $p [bias_x 25.0] $yp 4 2 8 -1 1]
    foreach m [list $slice0 $slice1 $pmirror $pvctrl] {
        set sx [lindex [dict get $m stripes] end]
        vwire metal2 $sx $vdd1 [dict get $m ys]
        via1 $sx $vdd1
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
        lassign [snake $thin [bias_x $xr] $ytop $lr $nx] ra rb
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
    dict set ports vctrl [list [list metal2 [bias_x -0.4] $yvctrl]]

    # slice sources: switch drains up to the tails, base tails to vdda
    riser [bias_x 7.8] [dict get $slice0 yd] [lindex $source(0) 2]
    riser [bias_x 12.5] [dict get $slice1 yd] [lindex $source(1) 2]
    riser [bias_x 35.3] $vdd1 [lindex $source(base) 2]
    via1 [bias_x 35.3] $vdd1

    # window centre divider
    set yr [bias_y 43.1]
    lassign [snake $thin [bias_x 10.2] $ytop 9.8 4] bottomvss bottomref
    lassign [snake $thin [bias_x 21.25] $ytop 9.18 12] topvdd topref
    foreach x [list $bottomvss $bottomref $topvdd $topref] { terminal $x $yr }
    foreach x [list $bottomref $topref] {
        stack $x $yr 3 4
        patch $x $yr
    }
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
    dict set ports pvctrl [list [list metal4 [bias_x 70.3] [bias_y 32.5]]]

    # nvctrl out on metal4
    stack [bias_x 35.0] [bias_y 39.1] 2 4
    patch [bias_x 35.0] [bias_y 39.1]
    hwire metal4 [bias_y 39.1] [bias_x 35.0] [bias_x 70.5]
    dict set ports nvctrl [list [list metal4 [bias_x 70.3] [bias_y 39.1]]]

    # fixed sink and source diodes
    set nfixed [mos $n [bias_x 56.6] [bias_y 17.3] 33.25 6 4 -8.31 8.31]
    set pfixed [mos $p [bias_x 56.6] [bias_y 41.8] 10.15 1 20 -2.54 2.54]
    foreach sx [dict get $nfixed stripes] i {0 1 2 3 4} {
        if {$i % 2 == 0} {
            vwire metal2 $sx $vss0 [dict get $nfixed ys]
            via1 $sx $vss0
        }
    }
    foreach sx [list [lindex [dict get $pfixed stripes] 0] [lindex [dict get $pfixed stripes] end]] {
        vwire metal2 $sx $vdd3 [dict get $pfixed ys]
        via1 $sx $vdd3
    }
    foreach m [list $nfixed $pfixed] pitch {6.29 1.29} {
        set gx [expr {[dict get $m x1] + $pitch / 2.0}]
        via1 $gx [dict get $m gtop]
        vwire metal2 $gx [dict get $m yd] [dict get $m gtop]
        hwire metal2 [dict get $m yd] [dict get $m x2] [bias_x 70.5] 0.32
    }
    dict set ports nfixed [list [list metal2 [bias_x 70.3] [ongrid [dict get $nfixed yd]]]]
    dict set ports pfixed [list [list metal2 [bias_x 70.3] [ongrid [dict get $pfixed yd]]]]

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
    lassign [snake $wide [bias_x 44.5] $yband 8.22 2] fixed1n fixed1s
    lassign [snake $wide [bias_x 51.0] $yband 6.71 4] fixed0n fixed0s
    lassign [snake $wide [bias_x 57.3] $yband 6.82 2] basen basevdd
    lassign [snake $thin [bias_x 60.6] $yband 9.4 2] followvdd followhold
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
    stack $xs [lindex $source(0) 2] 2 4
    patch $xs [lindex $source(0) 2]
    vwire metal4 $xs [lindex $source(0) 2] [bias_y 31.2]
    hwire metal4 [bias_y 31.2] $xs $fixed0s
    via3 $fixed0s [bias_y 31.2]
    vwire metal3 $fixed0s [bias_y 31.2] $ys3
    set xs [bias_x 21.0]
    stack $xs [lindex $source(1) 2] 2 4
    patch $xs [lindex $source(1) 2]
    hwire metal4 [lindex $source(1) 2] $xs $fixed1s
    via3 $fixed1s [lindex $source(1) 2]
    vwire metal3 $fixed1s [lindex $source(1) 2] $ys3

    # follower in its own nwell, tied to vhold
    rect nwell [bias_x 63.4] [bias_y 50.3] [bias_x 68.7] [bias_y 56.9]
    tap n [bias_x 67.8] [bias_y 51.0] [bias_x 68.3] [bias_y 56.0]
    set follow [mos $lvt [bias_x 65.5] [bias_y 53.5] 5 0.5 2 1.25 -1.25]
    set hold [dict get $follow ys]
    vwire metal2 [bias_x 65.5] $vss3 [dict get $follow yd]
    via1 [bias_x 65.5] $vss3
    hwire metal2 $hold $followhold [bias_x 69.8] 0.32
    via1 [bias_x 68.05] $hold
    riser $followhold $ys3 $hold
    set gx [dict get $follow gx]
    stack $gx [bias_y 51.5] 1 4
    patch $gx [bias_y 51.5]
    vwire metal4 $gx $yr [bias_y 51.5]
    hwire metal4 $yr [bias_x 10.0] $gx

    # decoupling MIM over the sink diode
    device sky130_fd_pr__cap_mim_m3_1 [bias_x 56.3] [bias_y 16.8] w 22 l 22
    vwire metal3 [bias_x 55.5] $vss0 [bias_y 6.0] 0.6
    stack [bias_x 55.5] $vss0 1 3
    rect metal4 [bias_x 58.0] [bias_y 27.3] [bias_x 66.0] [bias_y 28.85]
    hwire metal4 [bias_y 28.7] [bias_x 66.0] [bias_x 69.8]
    via3 [bias_x 69.8] [bias_y 28.7]
    vwire metal3 [bias_x 69.8] [bias_y 28.7] [bias_y 56.0]
    via2 [bias_x 69.8] $hold
    dict set ports vhold [list [list metal3 [bias_x 69.8] [bias_y 56.0]]]

    # the sources' nwell joins the left one through the upper vdda tie
    via1 [bias_x 38.6] $vdd2
    hwire metal2 $vdd2 [bias_x 38.6] [bias_x 42.9]
    vwire metal2 [bias_x 42.9] [dict get $pfixed ys] $vdd2
    hwire metal2 [dict get $pfixed ys] [bias_x 42.9] [dict get $pfixed x1] 0.32

    # Every tie strip that carries a source or a resistor end is joined to its
    # supply on metal1. A strip that met the rest of its net only through the
    # well or the substrate counts as open in LVS.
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
    dict set ports vdda [list [list metal2 [bias_x -0.4] $vdd2] [list metal2 [bias_x 70.3] $vdd3]]
    dict set ports vss [list [list metal2 [bias_x 69.9] $vss0]]

    dict set ports bbox [list [bias_x -0.76] [bias_y -0.875] [bias_x 70.66] [bias_y 60.7]]
    return $ports
}
