snap internal
cellname create phbuf
load phbuf -quiet

# helpers
proc um {v} {
    return [format %.3fum [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# cuts are painted last, because metal painted over a cut replaces it
set cuts {}
proc cut {type x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    lappend ::cuts [list $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# pad of 0.26 by 0.56 (area rule) in the given direction
proc pad {layer x y dir} {
    if {$dir eq "v"} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
    } elseif {$dir eq "h"} {
        rect $layer [expr {$x - 0.28}] [expr {$y - 0.18}] [expr {$x + 0.28}] [expr {$y + 0.18}]
    }
}

proc via {n x y lower upper} {
    pad m$n $x $y $lower
    pad m[expr {$n + 1}] $x $y $upper
    cut via$n $x $y
}

# every pin is a point on metal3 that a metal4 column takes to its track
set pins {}
proc pin {net x y} {
    lappend ::pins [list $net $x $y]
}

proc bbox {name} {
    select cell $name
    set b [box values]
    select clear
    return [lmap v $b {string map {um ""} $v}]
}

proc shift {name dx dy} {
    select cell $name
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
}

# rows: nmos, resistors and capacitors hang below the channel, pmos stand above it
set ntop -2.8
set pbottom 0.0
set tracks 0

# mos with its gates and drains strapped on the side facing the channel, its sources on the far side
proc mos {name type w l nf row x side d g s} {
    set f [expr {$row eq "n" ? 1 : -1}]
    set wf [expr {$w / double($nf)}]
    box values [um $x] 0um [um $x] 0um
    if {$row eq "n"} {
        magic::gencell sg13g2::sg13_lv_$type $name w $wf l $l nf $nf topc 1 botc 0 viagate 0
    } else {
        magic::gencell sg13g2::sg13_lv_$type $name w $wf l $l nf $nf topc 0 botc 1 viagate 0
    }
    lassign [bbox $name] x1 y1 x2 y2
    set dx [expr {$side < 0 ? 0.9 : 0}]
    if {$row eq "n"} {
        shift $name $dx [expr {$::ntop - $y2}]
    } else {
        shift $name $dx [expr {$::pbottom - $y1}]
    }
    lassign [bbox $name] x1 y1 x2 y2
    if {$row eq "n"} {
        set near [expr {$y2 - 0.37}]
        set far [expr {$near - $wf}]
    } else {
        set ::ptop [expr {max($::ptop, $y2)}]
        set near [expr {$y1 + 0.37}]
        set far [expr {$near + $wf}]
    }
    set mid [expr {($near + $far) / 2.0}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set p [expr {$l + 0.38}]
    set yd [expr {$near + $f * 1.0}]
    set ys [expr {$far - $f * 0.75}]
    set yg [expr {$near + $f * 0.22}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$cx + $side * (-$nf * $p / 2.0 + $k * $p)}]
    }
    set xg [expr {$cx + $side * ($nf * $p / 2.0 + 0.5)}]

    # gates
    set gx [list $xg]
    for {set k 0} {$k < $nf} {incr k} {
        lappend gx [expr {$cx + $side * (-$nf * $p / 2.0 + ($k + 0.5) * $p)}]
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$gx] - 0.13}] [expr {$near + $f * 0.14}] \
        [expr {[tcl::mathfunc::max {*}$gx] + 0.13}] [expr {$near + $f * 0.30}]
    pad m1 $xg $yg v
    via 1 $xg $yg - v
    via 2 $xg $yg - v
    cut via3 $xg $yg
    pin $g $xg $yg

    # drains toward the channel, sources away from it
    set dx {}
    set sx {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [lindex $xs $k]
        rect m1 [expr {$xk - 0.13}] [expr {$near - $f * 0.07}] [expr {$xk + 0.13}] \
            [expr {$f > 0 ? min($far, $near - 0.43) : max($far, $near + 0.43)}]
        if {$k % 2 == 0} {
            rect m2 [expr {$xk - 0.1}] $mid [expr {$xk + 0.1}] [expr {$yd + $f * 0.28}]
            via 2 $xk $yd v -
            lappend dx $xk
        } else {
            rect m2 [expr {$xk - 0.1}] [expr {$ys - $f * 0.28}] [expr {$xk + 0.1}] $mid
            via 2 $xk $ys v -
            lappend sx $xk
        }
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$dx] - 0.28}] [expr {$yd - 0.18}] \
        [expr {[tcl::mathfunc::max {*}$dx] + 0.28}] [expr {$yd + 0.18}]
    rect m3 [expr {[tcl::mathfunc::min {*}$sx] - 0.28}] [expr {$ys - 0.18}] \
        [expr {[tcl::mathfunc::max {*}$sx] + 0.28}] [expr {$ys + 0.18}]
    cut via3 [lindex $xs 0] $yd
    cut via3 [lindex $xs 1] $ys
    pin $d [lindex $xs 0] $yd
    pin $s [lindex $xs 1] $ys
    return [expr {max($x2, $xg + 0.13) + 0.9}]
}

# rppd standing below the channel, its lower end taken out to one side
proc res {name w l x side a b} {
    box values [um $x] 0um [um $x] 0um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    lassign [bbox $name] x1 y1 x2 y2
    shift $name 0 [expr {$::ntop - $y2}]
    lassign [bbox $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set yt [expr {$cy + $l / 2.0 + 0.24}]
    set yb [expr {$cy - $l / 2.0 - 0.24}]
    if {$side > 0} {
        shift $name 0.4 0
        set x1 [expr {$x1 + 0.4}]
        set x2 [expr {$x2 + 0.4}]
        set cx [expr {$cx + 0.4}]
        set xr [expr {$x2 + 0.6}]
    } else {
        shift $name 1.2 0
        set x1 [expr {$x1 + 1.2}]
        set x2 [expr {$x2 + 1.2}]
        set cx [expr {$cx + 1.2}]
        set xr [expr {$x1 - 0.6}]
    }
    via 2 $cx $yt v v
    cut via3 $cx $yt
    pin $a $cx $yt
    rect m2 [expr {min($cx, $xr) - 0.13}] [expr {$yb - 0.15}] [expr {max($cx, $xr) + 0.13}] [expr {$yb + 0.15}]
    via 2 $xr $yb v v
    cut via3 $xr $yb
    pin $b $xr $yb
    return [expr {max($x2, $xr) + 1.0}]
}

# long rppd folded in two, both ends at the channel and the bend joined on metal2 at the far end
proc fold {name w l x a b} {
    set ends {}
    foreach part {a b} {
        box values [um $x] 0um [um $x] 0um
        magic::gencell sg13g2::rppd $name$part w $w l [expr {$l / 2.0}] bar 0 guard 0
        lassign [bbox $name$part] x1 y1 x2 y2
        shift $name$part 0.4 [expr {$::ntop - $y2}]
        lassign [bbox $name$part] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        lappend ends [list $cx [expr {$cy + $l / 4.0 + 0.24}] [expr {$cy - $l / 4.0 - 0.24}]]
        set x [expr {$x2 + 0.6}]
    }
    lassign [lindex $ends 0] ca ta ba
    lassign [lindex $ends 1] cb tb bb
    rect m2 [expr {$ca - 0.18}] [expr {$ba - 0.15}] [expr {$cb + 0.18}] [expr {$ba + 0.15}]
    foreach net [list $a $b] end $ends {
        lassign $end cx yt
        via 2 $cx $yt v v
        cut via3 $cx $yt
        pin $net $cx $yt
    }
    return [expr {$x + 0.6}]
}

# metal5 island under a TopVia1, with a via4 to metal4 below it
proc topvia {x y} {
    rect m5 [expr {$x - 0.31}] [expr {$y - 1.0}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    cut via5 $x $y 0.62
    pad m4 $x [expr {$y - 0.6}] v
    cut via4 $x [expr {$y - 0.6}]
    return [expr {$y - 0.6}]
}

# mim of len by 1.14 um lying along x; top plate out at the far end, bottom plate at the near end
proc mim {len px1 row reach top bottom} {
    set h 2.34
    set y2 [expr {$::ntop - $row * 3.6}]
    set y1 [expr {$y2 - $h}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set w [expr {$len + 1.2}]
    set px2 [expr {$px1 + $w}]
    set tx [expr {$px2 + $reach}]
    set bx [expr {$px1 + 0.3}]
    rect m5 $px1 $y1 $px2 $y2
    rect m6 [expr {$px1 + 0.35}] [expr {$yc - 0.82}] [expr {$tx + 0.73}] [expr {$yc + 0.82}]
    lappend ::mims [list [expr {$px1 + 0.6}] [expr {$yc - 0.57}] [expr {$px2 - 0.6}] [expr {$yc + 0.57}]]
    set yt [topvia $tx $yc]
    pin $top $tx $yt
    pad m4 $bx $yc v
    cut via4 $bx $yc
    pin $bottom $bx $yc
    return [expr {$tx + 0.31 + 1.2}]
}
set mims {}

# twin coupling mims, the p path's two rows below the n path's, then the two self-bias rppds
proc coupling {x length pres ptop pbottom pfeed nres ntop nbottom nfeed} {
    mim 26 $x 2 2.3 $ptop $pbottom
    set x [mim 26 [expr {$x + 0.6}] 0 0.7 $ntop $nbottom]
    set x [fold $pres 0.5 $length [expr {$x + 1.0}] $ptop $pfeed]
    return [fold $nres 0.5 $length $x $ntop $nfeed]
}

# tap strip along a row, contacts on metal1
proc tap {kind x1 x2 yc} {
    rect ${kind}diff $x1 [expr {$yc - 0.5}] $x2 [expr {$yc + 0.5}]
    rect m1 $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
    lappend ::taps [list ${kind}c [expr {$x1 + 0.2}] [expr {$yc - 0.15}] [expr {$x2 - 0.2}] [expr {$yc + 0.15}]]
}
set taps {}

# trim bank: one row of unit mims for each trim node, every unit over its own switch
set unit 1.3
set du [expr {$unit - 1.145}]
set pitch [expr {2.94 + $du}]
# rows that switch together are neighbours: t1 and t3 rise while t2 and t4 fall
set rowdrop {0 4.6 11.0 15.6}
proc bank {x0 rows} {
    set x [expr {$x0 + 5.0}]
    set lines [dict create]
    set r 0
    foreach row $rows {
        lassign $row tnet groups
        set yr [expr {$::ntop - [lindex $::rowdrop $r]}]
        set yc [expr {$yr - 1.47}]
        set j 0
        foreach group $groups {
            lassign $group tag bit units
            set first $j
            for {set u 0} {$u < $units} {incr u} {
                set ux [expr {$x + $j * $::pitch}]
                rect m5 [expr {$ux + 0.3}] [expr {$yr - 2.64}] [expr {$ux + 2.645 + $::du}] [expr {$yr - 0.3}]
                if {$u > 0} {
                    rect m5 [expr {$ux - 0.295}] [expr {$yr - 2.64}] [expr {$ux + 0.3}] [expr {$yr - 0.3}]
                }
                if {$bit ne ""} {
                    lappend ::mims [list [expr {$ux + 0.9}] [expr {$yr - 2.04}] [expr {$ux + 0.9 + $::unit}] [expr {$yr - 0.9}]]
                    set name sw$tag$u
                    box values [um $ux] 0um [um $ux] 0um
                    magic::gencell sg13g2::sg13_lv_nmos $name w 0.3 l 0.13 nf 1 botc 0 viagate 0 viasrc 0 viadrn 0
                    lassign [bbox $name] x1 y1 x2 y2
                    shift $name [expr {$ux + 2.145 + $::du - ($x1 + $x2) / 2.0}] [expr {$yr - 0.93 - $y2}]
                    set dtop [expr {$yr - 1.30}]
                    set dmid [expr {$dtop - 0.15}]

                    # source to the rail, drain up to the bottom plate
                    rect m1 [expr {$ux + 1.76 + $::du}] [expr {$yr - 2.9}] [expr {$ux + 2.02 + $::du}] $dmid
                    rect m1 [expr {$ux + 2.27 + $::du}] [expr {$yr - 2.2}] [expr {$ux + 2.53 + $::du}] $dmid
                    set xd [expr {$ux + 2.4 + $::du}]
                    pad m1 $xd [expr {$yr - 2.2}] v
                    via 1 $xd [expr {$yr - 2.2}] - v
                    via 2 $xd [expr {$yr - 2.2}] - v
                    via 3 $xd [expr {$yr - 2.2}] - v
                    cut via4 $xd [expr {$yr - 2.2}]
                }
                incr j
            }
            if {$bit ne ""} {
                # gates of the group to the bit line
                set bx [expr {$x + $first * $::pitch + ($bit eq "trim0" ? 1.1 : 0.5)}]
                set gy [expr {$yr - 1.30 + 0.22}]
                rect m1 [expr {$bx - 0.13}] [expr {$yr - 1.16}] [expr {$x + ($j - 1) * $::pitch + 2.36 + $::du}] [expr {$yr - 1.0}]
                pad m1 $bx $gy v
                via 1 $bx $gy - v
                cut via2 $bx $gy
                dict set lines $bit [list $bx [expr {$gy - 0.28}]]
            }
        }

        # rail with the substrate tie
        tap ptap [expr {$x - 1.2}] [expr {$x + $j * $::pitch}] [expr {$yr - 3.05}]

        # top plates along the row, out to a TopVia1 at the end
        set tx [expr {$x0 + 0.5 + $r * 1.0}]
        rect m6 [expr {$tx - 0.73}] [expr {$yc - 0.82}] [expr {$x + 15 * $::pitch + 2.345 + $::du}] [expr {$yc + 0.82}]
        set yv [topvia $tx $yc]
        pin $tnet $tx $yv
        incr r
    }

    # rails up to the row's tap strip
    rect m1 [expr {$x - 1.2}] [expr {$::ntop - [lindex $::rowdrop end] - 3.35}] [expr {$x - 0.6}] -1.3

    # bit lines up to the channel
    dict for {bit line} $lines {
        lassign $line bx ylow
        rect m3 [expr {$bx - 0.13}] $ylow [expr {$bx + 0.13}] [expr {$::ntop + 0.2}]
        cut via3 $bx [expr {$::ntop - 0.1}]
        pin $bit $bx [expr {$::ntop - 0.1}]
    }
    return [expr {$x + 16 * $::pitch + 1.0}]
}

# floorplan: one row of n devices under the channel, one of p devices over it, in signal order
set pbottom 12.0
set ptop 0.0
set x 0.0

set xwell 2.0
set x 4.0

# tail and bias
set x [mos m1 nmos 1 0.26 1 n $x 1 bias bias vss]
set x [mos m2 nmos 10 0.26 2 n $x 1 tail bias vss]
set x [fold r1 0.5 32.7 $x vdd bias]

# the two paths side by side, each device beside its twin and drawn alike
set x [mos m4 nmos 8 0.13 2 n $x 1 xp inp tail]
set x [mos m3 nmos 8 0.13 2 n $x 1 xn inn tail]
set x [res r3 1 3.2 $x 1 vdd xp]
set x [res r2 1 3.2 $x 1 vdd xn]
set x [coupling $x 38 r5 p1 xp p2 r4 n1 xn n2]
set x [mos m10 nmos 2.25 0.13 1 n $x 1 p2 p1 vss]
set x [mos m9 pmos 4.5 0.13 1 p $x 1 p2 p1 vdd]
set x [mos m8 nmos 2.25 0.13 1 n $x 1 n2 n1 vss]
set x [mos m7 pmos 4.5 0.13 1 p $x 1 n2 n1 vdd]
set x [mos m14 nmos 3.9 0.13 1 n $x 1 p3 p2 vss]
set x [mos m13 pmos 8.4 0.13 1 p $x 1 p3 p2 vdd]
set x [mos m12 nmos 3.9 0.13 1 n $x 1 n3 n2 vss]
set x [mos m11 pmos 8.4 0.13 1 p $x 1 n3 n2 vdd]
set x [mos m22 nmos 0.3 0.13 1 n $x 1 p3 n3 vss]
set x [mos m21 pmos 0.6 0.13 1 p $x 1 p3 n3 vdd]
set x [mos m24 nmos 0.3 0.13 1 n $x 1 n3 p3 vss]
set x [mos m23 pmos 0.6 0.13 1 p $x 1 n3 p3 vdd]

# buffer stage, AC-coupled like the first
set x [coupling $x 19 r9 p3c p3 b2 r8 n3c n3 b1]
set x [mos m39 nmos 4.05 0.13 1 n $x 1 b2 p3c vss]
set x [mos m38 pmos 8.25 0.13 1 p $x 1 b2 p3c vdd]
set x [mos m26 nmos 4.05 0.13 1 n $x 1 b1 n3c vss]
set x [mos m25 pmos 8.25 0.13 1 p $x 1 b1 n3c vdd]
set x [mos m41 nmos 4.9 0.13 1 n $x 1 b3 b1 vss]
set x [mos m40 pmos 10 0.13 1 p $x 1 b3 b1 vdd]

# trim stages
set x [mos m31 nmos 6.65 0.13 1 n $x 1 d1 b3 vss]
set x [mos m30 pmos 15.2 0.13 1 p $x 1 d1 b3 vdd]
set x [res r10 2 1.35 $x 1 d1 t1]
set x [mos m33 nmos 6.65 0.13 1 n $x 1 d2 t1 vss]
set x [mos m32 pmos 15.2 0.13 1 p $x 1 d2 t1 vdd]
set x [res r11 2 1.35 $x 1 d2 t2]
set x [mos m35 nmos 6.65 0.13 1 n $x 1 d3 t2 vss]
set x [mos m34 pmos 15.2 0.13 1 p $x 1 d3 t2 vdd]
set x [res r12 2 1.35 $x 1 d3 t3]
set x [mos m37 nmos 6.65 0.13 1 n $x 1 d4 t3 vss]
set x [mos m36 pmos 15.2 0.13 1 p $x 1 d4 t3 vdd]
set x [res r13 2 0.6 $x 1 d4 t4]
set x [mos m20 nmos 5.8 0.13 2 n $x 1 pd t4 vss]
set x [mos m19 pmos 14 0.13 2 p $x 1 pd t4 vdd]

# output driver
set x [mos m28 nmos 17 0.13 8 n $x 1 out pd vss]
set x [mos m27 pmos 44 0.13 8 p $x 1 out pd vdd]
set xmain $x

set x [bank $x {
    {t1 {{11 trim1 1} {12 trim2 1} {13 trim3 2} {14 trim4 4} {15 trim5_n 8}}}
    {t3 {{31 trim1 1} {32 trim2 1} {33 trim3 2} {34 trim4 4} {35 trim5_n 8}}}
    {t2 {{20 trim0 1} {22 trim2 1} {23 trim3 2} {24 trim4 4} {25 trim5_n 8}}}
    {t4 {{dummy "" 1} {42 trim2 1} {43 trim3 2} {44 trim4 4} {45 trim5_n 8}}}
}]

# sign inverter, its pmos in a well of its own on vcore
set x [mos m5 nmos 0.3 0.13 1 n $x 1 trim5_n trim5 vss]
set xw1 [expr {$x - 0.4}]
set x [mos m6 pmos 0.6 0.13 1 p $x 1 trim5_n trim5 vcore]
set xw2 [expr {$x - 0.4}]
set xend [expr {$x + 0.6}]

# wells and ties: vss strip under the channel, vdd and vcore strips over it, and a second vdd
# strip over the tall pmos for the latch-up rule
set ystrip -1.6
set ynstrip [expr {$pbottom - 1.2}]
tap ptap -0.6 $xend $ystrip
tap ntap [expr {$xwell + 0.5}] [expr {$xmain - 0.5}] $ynstrip
tap ntap [expr {$xw1 - 0.2}] [expr {$xw2 + 0.2}] $ynstrip
set ytopstrip [expr {$ptop + 1.0}]
tap ntap [expr {$xwell + 0.5}] [expr {$xmain - 0.5}] $ytopstrip
rect nwell [expr {$xwell - 0.5}] [expr {$ynstrip - 0.9}] $xmain [expr {$ytopstrip + 0.9}]
rect nwell [expr {$xw1 - 0.6}] [expr {$ynstrip - 0.9}] [expr {$xw2 + 0.6}] [expr {$pbottom + 2.5}]
foreach {net xt yt} [list vss 0.4 $ystrip vdd [expr {$xwell + 0.9}] $ynstrip vdd [expr {$xwell + 0.9}] $ytopstrip vcore [expr {$xw2 - 0.1}] $ynstrip] {
    via 1 $xt $yt - v
    via 2 $xt $yt - v
    cut via3 $xt $yt
    pin $net $xt $yt
}

# channel: vss lowest, vdd highest, the rest on the first free track from the left
set spans [dict create]
foreach p $pins {
    lassign $p net px py
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
    } else {
        dict set spans $net [list $px $px]
    }
}
set order [lsort -real -index 1 [lmap {net span} $spans {
    if {$net in {vss vdd}} continue
    list $net [lindex $span 0] [lindex $span 1]
}]]
set used {}
set trackof [dict create vss 0.5]
proc fits {i spans} {
    foreach busy [lindex $::used $i] {
        foreach span $spans {
            if {[lindex $span 0] < [lindex $busy 1] + 1.0 && [lindex $busy 0] < [lindex $span 1] + 1.0} {
                return 0
            }
        }
    }
    return 1
}

# takes track i from x = from to x = to
proc block {i from to} {
    while {$i >= [llength $::used]} {lappend ::used {}}
    lset ::used $i [concat [lindex $::used $i] [list [list $from $to]]]
}

proc place {nets {from 0}} {
    set spans [lmap net $nets {dict get $::spans $net}]
    set i $from
    while {$i < [llength $::used] && ![fits $i $spans]} {incr i}
    foreach span $spans {
        block $i {*}$span
    }
    foreach net $nets {
        dict set ::trackof $net [expr {1.4 + 0.6 * $i}]
    }
}

# twins on neighbouring tracks. The inverters' inputs hang on their coupling mims alone, so
# they lie on top, apart from each other by one empty track, each beside its own source.
# trim nodes: the two that rise side by side, then one empty track, then the two that fall
place t1 0
place t3 1
place t2 3
place t4 4
block 2 [lindex [dict get $spans t1] 0] [lindex [dict get $spans t4] 1]
# the inverters between the coupling mims and the trim stages swing least at slow, so no two
# of their nodes of opposite sign run on neighbouring tracks: an empty track or 1.8 um apart
set front [list [lindex [dict get $spans p2] 0] [lindex [dict get $spans d1] 1]]
place {n3 p2 n3c} 0
block 1 {*}$front
place {p3 d1 p3c} 2
place {n2 b2} 3
block 4 {*}$front
place b1 5
foreach item $order {
    if {[lindex $item 0] ni {xn xp n1 p1} && ![dict exists $trackof [lindex $item 0]]} {
        place [list [lindex $item 0]]
    }
}
foreach net {xp p1 {} n1 xn} {
    if {$net eq ""} {
        lappend used {}
    } else {
        place [list $net] [llength $used]
    }
}
set ends $used
set ytop [expr {1.4 + 0.6 * [llength $ends] + 0.2}]
dict set trackof vdd $ytop
if {$ytop + 1.2 > $pbottom - 1.7} {
    error "channel of [llength $ends] tracks needs pbottom [expr {$ytop + 2.9}]"
}

dict for {net span} $spans {
    lassign $span a b
    set y [dict get $trackof $net]
    set h [expr {$net in {vss vdd} ? 0.3 : 0.18}]
    rect m3 [expr {$a - 0.3}] [expr {$y - $h}] [expr {$b + 0.3}] [expr {$y + $h}]
}
foreach p $pins {
    lassign $p net px py
    set y [dict get $trackof $net]
    rect m4 [expr {$px - 0.13}] [expr {min($py, $y) - 0.28}] [expr {$px + 0.13}] [expr {max($py, $y) + 0.28}]
    cut via3 $px $y
}

# no two columns may touch
set sorted [lsort -real -index 1 $pins]
for {set i 0} {$i < [llength $sorted]} {incr i} {
    lassign [lindex $sorted $i] n1 x1 y1
    set t1 [dict get $trackof $n1]
    for {set k [expr {$i + 1}]} {$k < [llength $sorted]} {incr k} {
        lassign [lindex $sorted $k] n2 x2 y2
        if {$x2 - $x1 >= 0.47} break
        set t2 [dict get $trackof $n2]
        if {$n1 ne $n2 && max(min($y1, $t1), min($y2, $t2)) < min(max($y1, $t1), max($y2, $t2)) + 0.8} {
            puts "column clash: $n1 at $x1 and $n2 at $x2"
        }
    }
}

# cuts, mim plates and tap contacts last
foreach c $cuts {
    rect {*}$c
}
foreach m $mims {
    rect mimcc {*}$m
}
foreach t $taps {
    rect {*}$t
}

# ports on their tracks
set index 1
foreach net {inp inn trim0 trim1 trim2 trim3 trim4 trim5 out vdd vcore vss} {
    lassign [dict get $spans $net] a b
    set y [dict get $trackof $net]
    box values [um [expr {$a - 0.3}]] [um [expr {$y - 0.18}]] [um [expr {$a + 0.3}]] [um [expr {$y + 0.18}]]
    label $net c metal3
    port make $index
    incr index
}

select top cell
puts "phbuf [box values] tracks [llength $ends]"
gds write $::env(LAYOUT_OUT)

# Magic writes no EXTBlock (111/0) over rppd, and reads none back as a resistor: add one
# over the poly and body of every rppd, grown by 0.18 um as its own output rule means to
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python - $::env(LAYOUT_OUT) << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region()
        for layer in (layout.layer(5, 0), layout.layer(128, 0)):
            region.insert(cell.shapes(layer))
        cell.shapes(block).insert(region.bbox().enlarged(int(round(0.18 / layout.dbu))))
layout.write(sys.argv[1])
}
quit -noprompt
