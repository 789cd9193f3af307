# Ring oscillator and band bank, drawn from the kit's device generators

# drawing helpers, every coordinate in um on the 5 nm grid

proc ongrid {v} { expr {round($v * 200) / 200.0} }
proc um {v} { format %.3fum [ongrid $v] }

proc internal {v} { expr {round($v * 200)} }
proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# wires: a straight run of width w between two points on one axis
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# vias centred on (x, y), with the directional metal overlaps drawn on both axes
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# a via stack from metal a up to metal b
proc stack {x y a b} {
    for {set level $a} {$level < $b} {incr level} { via$level $x $y }
}

# substrate and well ties: a strip of tap with contacts up to metal1
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set horizontal [expr {($x2 - $x1) >= ($y2 - $y1)}]
    rect $diff $x1 $y1 $x2 $y2
    if {$horizontal} {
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

# a port label on metal, in the top cell
proc pin {net layer x y} {
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# a plain label, so that an inner net keeps its name
proc net_label {net layer x y} {
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net c $layer
}

# rectangles of one layer in a saved cell, in um
proc cell_rects {file layer} {
    # units are 10 nm unless the file gives a magscale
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

# a kit device from its generator, saved to the build folder and placed
# with its own origin at (x, y); returns the generated cell's name
# box values follow the units setting, which starts in lambda (10 nm)
units internal

set build_dir [file normalize [expr {[info exists ::env(LAYOUT_BUILD)] ? $::env(LAYOUT_BUILD) : "build/layout"}]]
file mkdir $build_dir
proc device {type x y args} {
    global build_dir
    set name [magic::gencell_makecell sky130::$type {*}$args]
    cellname filepath $name $build_dir
    writeall force $name
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    getcell $name child 0 0 parent [um $x] [um $y]
    return $name
}

# a transistor with its fingers strapped: gate on metal1 above and below,
# source and drain on metal2 bars across the fingers at ys and yd (offsets
# from the centre); returns a dict of the straps
proc mos {type x y w l nf {ys ""} {yd ""}} {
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
    if {$ys eq ""} { set ys [expr {$w >= 1.5 ? $w / 4.0 : 0}] }
    if {$yd eq ""} { set yd [expr {$w >= 1.5 ? -$w / 4.0 : 0}] }
    set left [expr {$x + [lindex $stripes 0]}]
    set right [expr {$x + [lindex $stripes end]}]
    set result [dict create cell $name x1 $left x2 $right]

    # gate straps and their join left of the fingers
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

    # source and drain bars
    set i 0
    foreach sx $stripes {
        set bar [expr {$i % 2 ? $yd : $ys}]
        via1 [expr {$x + $sx}] [expr {$y + $bar}]
        incr i
    }
    if {[llength $stripes] > 2 || $ys != $yd} {
        hwire metal2 [expr {$y + $ys}] $left [expr {$nf > 1 ? $right : $left}] 0.32
        if {$nf > 1} { hwire metal2 [expr {$y + $yd}] [expr {$left + 0.01}] $right 0.32 }
    }
    dict set result ys [expr {$y + $ys}]
    dict set result yd [expr {$y + $yd}]
    dict set result stripes [lmap sx $stripes {expr {$x + $sx}}]
    return $result
}

# parts, each drawn from its own origin (x0, y0) straight into the top
# cell; each returns a dict with bbox {x1 y1 x2 y2} and, for every net it
# shares, a list of access points {layer x y}
set here [file dirname [file normalize [info script]]]
source $here/ring_stages.tcl
source $here/ring_bank.tcl
source $here/ring_bias.tcl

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
