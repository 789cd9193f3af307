# Band bank: the binary MIM bits with their switches, holds and hold
# resistors in one column per phase, and the cap code inverters

# rows from the bottom, each a list of cells {column bit cap_w sw_w sw_nf hold_w res_l res_nx}
set bank_rows {
    {{0 3 4 2.5 2 0.8 41.62 10}}
    {{0 0 2.17 1 1 0.47 70.47 10} {1 1 2 1 1 0.42 141.5 16} {2 2 2.77 1.5 1 0.42 83.78 10}}
    {{0 4 3.215 1.5 1 0.53 63.7 10} {1 4 3.215 1.5 1 0.53 63.7 10} {2 4 3.215 1.5 1 0.53 63.7 10}}
    {{0 5 4.525 3 2 1 33.19 8} {1 5 4.525 3 2 1 33.19 8} {2 5 4.525 3 2 1 33.19 8}}
    {{0 6 6.36 6 2 1.93 16.99 4} {1 6 6.36 6 2 1.93 16.99 4} {2 6 6.36 6 2 1.93 16.99 4}}
    {{0 7 9 12 4 3.85 8.229 2} {1 7 9 12 4 3.85 8.229 2} {2 7 9 12 4 3.85 8.229 2}}
}

# rectangles of one layer in a saved cell, in um; unlike cell_rects this
# reads the file's magscale, because Magic writes cells that sit on the
# 10 nm grid without one, in units of 10 nm
proc cell_boxes {file layer} {
    set scale 100.0
    set rects {}
    set current ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {100.0 * $b / $a}] }
        if {[regexp {^<< (\S+) >>} $line -> name]} { set current $name; continue }
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list [expr {$a / $scale}] [expr {$b / $scale}] [expr {$c / $scale}] [expr {$d / $scale}]]
        }
    }
    close $handle
    return $rects
}

# via1 with its metal pads as narrow as the cut, so that both stripes of a
# one-finger device can take a via at the same height
proc narrow_via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a transistor strapped like mos, with narrow vias: sources (even stripes)
# at y + ys and drains at y + yd, bars across the stripes when nf > 1
proc strap_mos {type x y w nf ys yd} {
    global build_dir
    set name [device $type $x $y w $w l 0.15 nf $nf guard 0 topc 1 botc 1]
    set stripes {}
    set tops {}
    set bottoms {}
    foreach r [cell_boxes $build_dir/$name.mag viali] {
        lassign $r x1 y1 x2 y2
        set xc [expr {$x + ($x1 + $x2) / 2.0}]
        set yc [expr {$y + ($y1 + $y2) / 2.0}]
        if {abs($yc - $y) < $w / 2.0} {
            lappend stripes $xc
        } elseif {$yc > $y} {
            lappend tops $xc
            set ytop $yc
        } else {
            lappend bottoms $xc
            set ybottom $yc
        }
    }
    set stripes [lsort -real $stripes]
    set left [lindex $stripes 0]
    set right [lindex $stripes end]
    set gx [expr {$left - 0.5}]

    # gate bars and their join
    hwire metal1 $ytop $gx [tcl::mathfunc::max {*}$tops] 0.23
    hwire metal1 $ybottom $gx [tcl::mathfunc::max {*}$bottoms] 0.23
    vwire metal1 $gx $ybottom $ytop 0.29

    # sources and drains
    set i 0
    foreach sx $stripes {
        narrow_via1 $sx [expr {$y + ($i % 2 ? $yd : $ys)}]
        incr i
    }
    if {$nf > 1} {
        hwire metal2 [expr {$y + $ys}] $left $right 0.32
        hwire metal2 [expr {$y + $yd}] $left $right 0.32
    }
    return [dict create x1 $left x2 $right gx $gx gtop $ytop gbottom $ybottom \
        ys [expr {$y + $ys}] yd [expr {$y + $yd}] stripes $stripes]
}

# a hold resistor with both heads at the bottom (nx even); the segment
# length is set so that Magic extracts the schematic's length, since it
# extracts about nx (l + 0.13) - 4.29 um for a 0.35 um snake
proc hold_resistor {x y length nx} {
    global build_dir
    set l [expr {round((($length + 4.29) / $nx - 0.13) * 100) / 100.0}]
    set cy [ongrid [expr {$y + $l / 2.0}]]
    set name [device sky130_fd_pr__res_high_po_0p35 $x $cy l $l nx $nx snake 1 guard 0]
    set heads {}
    foreach r [cell_boxes $build_dir/$name.mag xpolycontact] {
        lassign $r x1 y1 x2 y2
        lappend heads [list [ongrid [expr {$x + ($x1 + $x2) / 2.0}]] [ongrid [expr {$cy + $y1 + 0.3}]]]
    }
    set heads [lsort -real -index 0 $heads]
    return [list [lindex $heads 0] [lindex $heads end]]
}

# li to metal1 on a resistor head; the head is already li
proc head_contact {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc access {layer x y} { list $layer [ongrid $x] [ongrid $y] }
proc resistor_width {nx} { expr {0.83 * ($nx - 1) + 0.35} }
proc device_half {w nf} { expr {double($w) / $nf / 2.0 + 0.39} }

proc draw_bank {x0 y0} {
    global bank_rows

    # column x positions: resistors at the left, then hold, bank via, switch
    set railx [expr {$x0 + 1.2}]
    set columnx [expr {$x0 + 2.6}]
    for {set c 0} {$c < 3} {incr c} {
        # wide enough for the 9 um caps, which reach left over the resistors
        set width 7.2
        set switch 0
        foreach row $bank_rows {
            foreach cell $row {
                lassign $cell column bit cap sw nf hold length nx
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
            lassign $cell column bit cap sw nf hold length nx
            set half [expr {max($half, [device_half $sw $nf], [device_half $hold 1])}]
        }
        set ydev [ongrid [expr {$bottom + $half + 0.05}]]
        foreach cell $row {
            lassign $cell column bit cap sw nf hold length nx
            set l [expr {($length + 4.29) / $nx - 0.13}]
            set top [expr {max($top, $l + 0.7, $ydev - $bottom + $half + 0.35, $ydev - 0.6 + $cap - $bottom + 0.55)}]
        }
        set tapy [ongrid [expr {$bottom + $top}]]

        foreach cell $row {
            lassign $cell column bit cap sw nf hold length nx

            # hold resistor, vhold head down to its line
            lassign [hold_resistor [expr {$columnleft($column) + 0.4 + [resistor_width $nx] / 2.0}] $bottom $length $nx] \
                vholdhead holdhead
            lassign $vholdhead hx hy
            head_contact $hx $hy
            vwire metal1 $hx $hy $liney(vhold) 0.29
            via1 $hx $liney(vhold)
            lassign $holdhead hx hy
            head_contact $hx $hy
            via1 $hx $hy

            # hold and switch, joined on the bank node
            set hd [strap_mos sky130_fd_pr__nfet_01v8 $holdx($column) $ydev $hold 1 0 0]
            vwire metal2 $hx $hy $ydev 0.26
            hwire metal2 $ydev $hx [dict get $hd x1] 0.26
            vwire metal1 [dict get $hd gx] [dict get $hd gbottom] $liney(cap${bit}n) 0.29
            via1 [dict get $hd gx] $liney(cap${bit}n)

            set offset [expr {$nf == 1 ? 0.22 : $nf * 0.24}]
            set finger [expr {double($sw) / $nf}]
            set ys [expr {$nf == 1 ? 0 : min(0.75, $finger / 2.0 - 0.155)}]
            set sd [strap_mos sky130_fd_pr__nfet_01v8 [expr {$viax($column) + 0.8 + $offset}] $ydev $finger $nf $ys 0]
            vwire metal1 [dict get $sd gx] [dict get $sd gbottom] $liney(cap$bit) 0.29
            via1 [dict get $sd gx] $liney(cap$bit)
            set sourcex [dict get $sd x2]
            vwire metal2 $sourcex [dict get $sd ys] [expr {$tapy + 0.25}] 0.26
            via1 $sourcex [expr {$tapy + 0.25}]
            hwire metal2 $ydev [dict get $hd x2] [dict get $sd x1] 0.26
            via2 $viax($column) $ydev

            # the bit's MIM, its right edge beside the bank via
            set capy [expr {$ydev - 0.6}]
            set capx [expr {$capright($column) - $cap}]
            place_mim $capx $capy $cap
            lappend lowest($column) $capy

            # cap0's series pair: Cbank0b sits left of Cbank0a, flipped so
            # that its own bottom plate strip (vss on metal4) faces away, and
            # its top plate reaches bank0 through a via3 on Cbank0a's plate
            if {$bit == 0} {
                set v3x [expr {$capx - 0.3}]
                set pairx [expr {$v3x - 1.54 - 2.0}]
                place_mim $pairx $capy 2 h
                set vy [expr {$capy + 1.0}]
                hwire metal4 $vy [expr {$pairx + 1.0}] $v3x 0.33
                via3 $v3x $vy
                set px [expr {$pairx + 1.0}]
                via2 $px [expr {$capy + 2.25}]
                vwire metal2 $px [expr {$capy + 2.25}] [expr {$tapy + 0.25}] 0.26
                via1 $px [expr {$tapy + 0.25}]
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
            set pd [strap_mos sky130_fd_pr__pfet_01v8 $xk $yp 0.84 1 0 0]
            set nd [strap_mos sky130_fd_pr__nfet_01v8 $xk $yn 0.42 1 0 0]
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
            vwire metal2 $sx $yn [expr {$tapy + 0.25}] 0.26
            via1 $sx [expr {$tapy + 0.25}]
            vwire metal2 $sx $yp [expr {$bottom + 0.25}] 0.26
            via1 $sx [expr {$bottom + 0.25}]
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

# a MIM from the kit's generator with its capm's lower left corner at (x, y)
proc place_mim {x y size {orientation 0}} {
    global build_dir
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    cellname filepath $name $build_dir
    writeall force $name
    set corners [cell_boxes $build_dir/$name.mag mimcap]
    set cx1 [tcl::mathfunc::min {*}[lmap r $corners {lindex $r 0}]]
    set cy1 [tcl::mathfunc::min {*}[lmap r $corners {lindex $r 1}]]
    set ox [expr {$orientation eq "h" ? $x + [tcl::mathfunc::max {*}[lmap r $corners {lindex $r 2}]] : $x - $cx1}]
    set oy [expr {$y - $cy1}]
    box values [internal $ox] [internal $oy] [internal $ox] [internal $oy]
    getcell $name $orientation child 0 0 parent [um $ox] [um $oy]
}
