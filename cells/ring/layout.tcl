drc off
snap internal
set PR $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# Magic writes rppd without its EXTBlock layer (111/0), so a readonly GDS cell adds it over each resistor
proc gdsext {file name x1 y1 x2 y2} {
    set dates [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set hdr [binary format Scc 6 0 2][binary format S 600]
    set s $hdr
    append s [binary format Scc 28 1 2]$dates
    append s [binary format Scc 8 2 6]EXTB
    append s [binary format Scc 20 3 5][binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]
    append s [binary format Scc 28 5 2]$dates
    set n $name
    if {[string length $n] % 2} {append n "\0"}
    append s [binary format Scc [expr {4 + [string length $n]}] 6 6]$n
    append s [binary format Scc 4 8 0]
    append s [binary format SccS 6 13 2 111]
    append s [binary format SccS 6 14 2 0]
    set pts [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
    append s [binary format Scc 44 16 3][binary format I10 $pts]
    append s [binary format Scc 4 17 0]
    append s [binary format Scc 4 7 0]
    append s [binary format Scc 4 4 0]
    set f [open $file wb]
    puts -nonewline $f $s
    close $f
}

# kit cells
gds readonly true
gds read $PR
# extent of the generated rppd w 4 l 6, in nm
gdsext ring_extblock.gds extblock_rppd -200 -180 4200 7040
gds read ring_extblock.gds
load ring
# Magic drops the first generated device of a session, so a throwaway one of an unused size goes first
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos throwaway w 0.55 l 0.33 nf 1
foreach i [cellname list childinst ring] { select cell $i; delete }
select clear

# drawing with the mirror
set AXIS 0.0
set MIRROR 0
array set NETMAP {}
proc r_mx {x} {
    global MIRROR AXIS
    if {$MIRROR} { return [expr {2.0 * $AXIS - $x}] }
    return $x
}
proc r_net {n} {
    global NETMAP MIRROR
    if {$MIRROR && [info exists NETMAP($n)]} { return $NETMAP($n) }
    return $n
}
proc r_um {v} { return [format %.3fum $v] }
proc r_rect {layer x1 y1 x2 y2} {
    set a [r_mx $x1]; set b [r_mx $x2]
    if {$a > $b} { set t $a; set a $b; set b $t }
    box [r_um $a] [r_um $y1] [r_um $b] [r_um $y2]
    paint $layer
}
# kit device by its lower left corner, mirrored on the second half
set NDEV 0
proc r_dev {gen x y width args} {
    global NDEV
    incr NDEV
    set x0 [r_mx $x]
    if {[r_mx 1.0] < [r_mx 0.0]} { set x0 [expr {$x0 - $width}] }
    box [r_um $x0] [r_um $y] [r_um $x0] [r_um $y]
    magic::gencell sg13g2::$gen d$NDEV {*}$args
}
proc r_kitcell {name x y} {
    getcell $name child 0 0 parent [r_um [r_mx $x]] [r_um $y]
}
# via of one cut with pads on both metals
proc r_via {cut lo hi x y} {
    r_rect $lo [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    r_rect $hi [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    r_rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# channels of Metal3 tracks, 0.4 wide at a 0.8 pitch
# a slot a|b holds one net of each half, and _ is an empty slot
array set CHAN {}
array set SPAN {}
proc r_chan {name y0 nets} {
    global CHAN
    set CHAN($name) [list $y0 $nets]
    return [expr {$y0 + 0.8 * [llength $nets] + 0.4}]
}
proc r_tracky {chan n} {
    global CHAN
    lassign $CHAN($chan) y0 nets
    set i -1
    foreach slot $nets k [lsearch -all $nets *] {
        if {[lsearch -exact [split $slot |] $n] >= 0} { set i $k }
    }
    if {$i < 0} { error "net $n has no track in channel $chan" }
    return [expr {$y0 + 0.4 + 0.8 * $i}]
}
proc r_reach {chan n x} {
    global SPAN
    set key $chan,$n
    if {![info exists SPAN($key)]} { set SPAN($key) [list $x $x] }
    lassign $SPAN($key) a b
    set SPAN($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
# Metal2 strap from a pin to its net's track
proc r_hook {n x y chan {layer m2}} {
    set n [r_net $n]
    set ty [r_tracky $chan $n]
    if {$layer eq "m1"} { r_via via1 metal1 metal2 $x $y }
    set y1 [expr {min($y, $ty)}]; set y2 [expr {max($y, $ty)}]
    r_rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    r_via via2 metal2 metal3 $x $ty
    r_reach $chan $n [r_mx $x]
}
# Metal4 or Metal5 line joining a net's tracks
proc r_bridge {n x chans {layer metal4}} {
    set n [r_net $n]
    set ys {}
    foreach c $chans {
        set ty [r_tracky $c $n]
        lappend ys $ty
        r_rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        r_rect metal3 [expr {$x - 0.15}] [expr {$ty - 0.2}] [expr {$x + 0.15}] [expr {$ty + 0.2}]
        if {$layer eq "metal5"} {
            r_via via4 metal4 metal5 $x $ty
            r_rect metal4 [expr {$x - 0.15}] [expr {$ty - 0.25}] [expr {$x + 0.15}] [expr {$ty + 0.25}]
        }
        r_reach $c $n [r_mx $x]
    }
    r_rect $layer [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}
proc r_tracks {} {
    global SPAN
    set save $::MIRROR
    set ::MIRROR 0
    foreach key [array names SPAN] {
        lassign [split $key ,] c n
        lassign $SPAN($key) a b
        set ty [r_tracky $c $n]
        r_rect metal3 [expr {$a - 0.2}] [expr {$ty - 0.2}] [expr {$b + 0.2}] [expr {$ty + 0.2}]
    }
    set ::MIRROR $save
}
proc r_port {n chan} {
    global SPAN
    lassign $SPAN($chan,$n) a b
    set ty [r_tracky $chan $n]
    set save $::MIRROR
    set ::MIRROR 0
    set x [expr {($a + $b) / 2.0}]
    box [r_um [expr {$x - 0.1}]] [r_um [expr {$ty - 0.1}]] [r_um [expr {$x + 0.1}]] [r_um [expr {$ty + 0.1}]]
    label $n c metal3
    set ::MIRROR $save
}

# substrate and well taps
proc r_ptap {x1 y1 x2 y2} {
    r_rect psd $x1 $y1 $x2 $y2
    r_rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    r_rect metal1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
proc r_ntap {x1 y1 x2 y2} {
    r_rect nsd $x1 $y1 $x2 $y2
    r_rect nsc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    r_rect metal1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# floorplan in um, x from the outer edge to the axis
set UNITS {9.45 5.67 5.43 5.20 4.96 4.72 4.49 4.28}
set SWITCH {0 5.3 4.9 4.5 4.1 3.7 3.4 3.1}
# copies of each capacitor
set MULT {1 1 1 1 1 1 1 1}
set GAP 2.0
set capx {}
set x 2.0
foreach s $UNITS m $MULT { lappend capx $x; set x [expr {$x + $m * ($s + 1.3) - 0.1 + $GAP}] }
set BANKEND $x
set AXIS [expr {$BANKEND + 20.0}]

# band decoder, not mirrored
# {nmos|pmos w drain gate source}
set DECODER {
    {pmos 6 d1a band2 vcore} {pmos 6 d1b band1 d1a} {pmos 6 en1 band0 d1b}
    {nmos 1 en1 band0 vss} {nmos 1 en1 band1 vss} {nmos 1 en1 band2 vss}
    {pmos 4 d2a band2 vcore} {pmos 4 en2 band1 d2a}
    {nmos 1 en2 band1 vss} {nmos 1 en2 band2 vss}
    {pmos 4 d3a band2 vcore} {pmos 4 en3 band1 d3a} {pmos 4 en3 band0 d3a}
    {nmos 1 en3 band2 vss} {nmos 2 en3 band1 d3b} {nmos 2 d3b band0 vss}
    {pmos 2 en4 band2 vcore} {nmos 1 en4 band2 vss}
    {pmos 2 en5 band2 vcore} {pmos 4 d5a band1 vcore} {pmos 4 en5 band0 d5a}
    {nmos 2 en5 band2 d5b} {nmos 2 d5b band1 vss} {nmos 2 d5b band0 vss}
    {pmos 2 en6 band2 vcore} {pmos 2 en6 band1 vcore}
    {nmos 2 en6 band2 d6a} {nmos 2 d6a band1 vss}
    {pmos 2 en7 band2 vcore} {pmos 2 en7 band1 vcore} {pmos 2 en7 band0 vcore}
    {nmos 3 en7 band2 d7a} {nmos 3 d7a band1 d7b} {nmos 3 d7b band0 vss}
}
set EN {en1 en2 en3 en4 en5 en6 en7}
set BANDS {band0 band1 band2}
set y 0.0
set y [r_chan dn_n $y $BANDS]
set rowN [expr {$y + 0.4}]
set y [expr {$rowN + 3.0 + 0.74 + 0.6}]
set y [r_chan up_n $y [concat vss d3b d5b d6a d7a d7b $EN]]
set y [r_chan dn_p [expr {$y + 0.4}] $BANDS]
set rowP [expr {$y + 0.4}]
set y [expr {$rowP + 6.0 + 0.74 + 0.6}]
set y [r_chan up_p $y [concat vcore d1a d1b d2a d3a d5a $EN]]
set xn 2.0
set xp 2.0
foreach d $DECODER {
    lassign $d type w dn g sn
    if {$type eq "nmos"} {
        r_dev sg13_lv_nmos $xn $rowN 0.81 w $w l 0.13 nf 1 topc 0
        r_hook $g [expr {$xn + 0.405}] [expr {$rowN + 0.15}] dn_n
        r_hook $dn [expr {$xn + 0.15}] [expr {$rowN + $w + 0.1}] up_n
        r_hook $sn [expr {$xn + 0.66}] [expr {$rowN + $w + 0.1}] up_n
        set xn [expr {$xn + 2.0}]
    } else {
        r_dev sg13_lv_pmos $xp $rowP 1.43 w $w l 0.13 nf 1 topc 0
        r_hook $g [expr {$xp + 0.715}] [expr {$rowP + 0.15}] dn_p
        r_hook $dn [expr {$xp + 0.46}] [expr {$rowP + $w + 0.1}] up_p
        r_hook $sn [expr {$xp + 0.97}] [expr {$rowP + $w + 0.1}] up_p
        set xp [expr {$xp + 2.0}]
    }
}
# taps: substrate at both ends of the NMOS row, the PMOS row's well to vcore
foreach tx [list 0.2 [expr {$xn + 0.2}]] {
    r_ptap $tx [expr {$rowN + 0.37}] [expr {$tx + 1.2}] [expr {$rowN + 1.37}]
    r_hook vss [expr {$tx + 0.6}] [expr {$rowN + 0.87}] up_n m1
}
r_rect nwell -0.4 [expr {$rowP - 0.1}] [expr {$xp + 2.0}] [expr {$rowP + 6.0 + 0.9}]
foreach tx [list 0.2 [expr {$xp + 0.2}]] {
    r_ntap $tx [expr {$rowP + 0.37}] [expr {$tx + 1.2}] [expr {$rowP + 1.37}]
    r_hook vcore [expr {$tx + 0.6}] [expr {$rowP + 0.87}] up_p m1
}
set DECTOP $y

# one half: banks and stage a
# cap rows: row 0 carries in (qn), row 1 ip (qp)
proc r_caprow {r out y} {
    global UNITS SWITCH MULT capx
    set below cb$r
    set y [r_chan $below $y [list vss en1 en2 en3 en4 en5 en6 en7]]
    set sy [expr {$y + 0.4}]
    set ys [expr {$sy + 6.4}]
    set cy [expr {$ys + 1.4}]
    set busy [expr {$cy + 9.45 + 1.2 + 2.0}]
    foreach s $UNITS w $SWITCH x $capx m $MULT k {0 1 2 3 4 5 6 7} {
        set m5 [expr {$s + 1.2}]
        for {set j 1} {$j < $m} {incr j} {
            # further copies
            set xj [expr {$x + $j * ($s + 1.3)}]
            r_dev cap_cmim $xj $cy $m5 w $s l $s
            r_rect metal5 [expr {$xj - 0.2}] $cy [expr {$xj + 0.1}] [expr {$cy + $m5}]
            set cj [expr {$xj + $m5 / 2.0}]
            r_rect metal6 [expr {$cj - 0.82}] [expr {$cy + $m5 - 1.0}] [expr {$cj + 0.82}] [expr {$cy + 9.45 + 1.2 + 2.5}]
        }
        r_dev cap_cmim $x $cy $m5 w $s l $s
        # bottom plate down to the switch's drain
        set dx [expr {$x + 0.65}]
        r_rect metal5 [expr {$dx - 0.25}] [expr {$ys + 0.7}] [expr {$dx + 0.25}] [expr {$cy + 0.1}]
        r_via via2 metal2 metal3 $dx $ys
        r_rect metal3 [expr {$dx - 0.15}] $ys [expr {$dx + 0.15}] [expr {$ys + 0.45}]
        r_via via3 metal3 metal4 $dx [expr {$ys + 0.45}]
        r_rect metal4 [expr {$dx - 0.15}] [expr {$ys + 0.45}] [expr {$dx + 0.15}] [expr {$ys + 0.9}]
        r_via via4 metal4 metal5 $dx [expr {$ys + 0.9}]
        # top plate: TopMetal1 up to the row's bus
        set cx [expr {$x + $m5 / 2.0}]
        r_rect metal6 [expr {$cx - 0.82}] [expr {$cy + $m5 - 1.0}] [expr {$cx + 0.82}] [expr {$busy + 0.5}]
        if {$k == 0} {
            # the fixed capacitor's bottom plate goes to vss
            r_hook vss $dx $ys $below
        } else {
            # switch
            set sx [expr {$x + 0.5}]
            r_dev sg13_lv_nmos $sx $sy 0.81 w $w l 0.13 nf 1 topc 0
            r_rect metal2 [expr {$dx - 0.1}] [expr {$sy + $w}] [expr {$dx + 0.1}] $ys
            r_hook en$k [expr {$sx + 0.405}] [expr {$sy + 0.15}] $below
            set tx [expr {$sx + 1.3}]
            r_ptap $tx [expr {$sy + 0.37}] [expr {$tx + 1.0}] [expr {$sy + 0.37 + $w}]
            r_rect metal1 [expr {$sx + 0.6}] [expr {$sy + 0.57}] [expr {$tx + 0.5}] [expr {$sy + 0.17 + $w}]
            r_hook vss [expr {$tx + 0.5}] [expr {$sy + 0.87}] $below m1
        }
    }
    # bus and its stack down to Metal2 at the inner end
    set last [expr {[lindex $capx end] + [lindex $MULT end] * ([lindex $UNITS end] + 1.3) - 0.1}]
    set bx [expr {$last + 2.0}]
    r_rect metal6 [expr {[lindex $capx 0] + 1.0}] $busy [expr {$bx + 0.82}] [expr {$busy + 1.64}]
    set vy [expr {$busy + 0.82}]
    r_rect via5 [expr {$bx - 0.31}] [expr {$vy - 0.31}] [expr {$bx + 0.31}] [expr {$vy + 0.31}]
    r_rect metal5 [expr {$bx - 0.45}] [expr {$vy - 0.8}] [expr {$bx + 0.45}] [expr {$vy + 0.45}]
    r_via via4 metal4 metal5 $bx [expr {$vy - 0.6}]
    r_rect metal4 [expr {$bx - 0.15}] [expr {$vy - 1.1}] [expr {$bx + 0.15}] [expr {$vy - 0.6}]
    r_via via3 metal3 metal4 $bx [expr {$vy - 1.1}]
    r_rect metal3 [expr {$bx - 0.15}] [expr {$vy - 1.6}] [expr {$bx + 0.15}] [expr {$vy - 1.1}]
    r_via via2 metal2 metal3 $bx [expr {$vy - 1.6}]
    set top [r_chan co$r [expr {$busy + 2.4}] [list $out]]
    r_hook [lindex [split $out |] 0] $bx [expr {$vy - 1.6}] co$r
    return $top
}

set CAP0 [expr {$DECTOP + 1.0}]
proc r_banks {} {
    global CAP0 CAPTOP
    set y [r_caprow 0 in|qn $::CAP0]
    set ::CAPTOP [r_caprow 1 ip|qp [expr {$y + 1.0}]]
}

# tails
# Each fF on a tail adds about 4 mV of band-4 drift at fast, so the tail stripes are contacted in
# their middle only and no vss metal runs beside them.
set TAILX 3.0
proc r_tails {y} {
    global TAILX AXIS
    foreach {tail gate nf x} [list taila itune 64 $TAILX latcha ilatch 28 [expr {$TAILX + 64 * 0.88 + 3.5}]] {
        set width [expr {$nf * 0.88 + 0.3}]
        r_dev sg13_lv_nmos $x $y $width w 2 l 0.5 nf $nf topc 0 diffcov 30 viasrc 0 viadrn 0
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$x + 0.15 + 0.88 * $j}]
            if {$j % 2} {
                r_rect via1 [expr {$sx - 0.1}] [expr {$y + 1.27}] [expr {$sx + 0.1}] [expr {$y + 1.47}]
                r_rect metal2 [expr {$sx - 0.16}] [expr {$y + 1.13}] [expr {$sx + 0.16}] [expr {$y + 1.61}]
                r_rect via2 [expr {$sx - 0.1}] [expr {$y + 1.27}] [expr {$sx + 0.1}] [expr {$y + 1.47}]
            } else {
                r_rect metal1 [expr {$sx - 0.15}] [expr {$y + 0.525}] [expr {$sx + 0.15}] [expr {$y + 1.2}]
                r_rect via1 [expr {$sx - 0.1}] [expr {$y + 0.5875}] [expr {$sx + 0.1}] [expr {$y + 0.7875}]
            }
        }
        r_rect metal3 [expr {$x + 0.88}] [expr {$y + 1.22}] [expr {$x + 0.88 * $nf - 0.58}] [expr {$y + 1.52}]
        set ::TAILBAR($tail) [list [expr {$x + 1.03}] [expr {$x + 0.88 * $nf - 0.73}]]
        for {set k 0} {$k < $nf} {incr k} {
            r_hook $gate [expr {$x + 0.59 + 0.88 * $k}] [expr {$y + 0.15}] td
        }
        set taps [list [expr {$x - 1.6}] [expr {$x + $width + 0.4}]]
        foreach tx $taps {
            r_ptap $tx [expr {$y + 0.37}] [expr {$tx + 1.2}] [expr {$y + 2.37}]
            r_hook vss [expr {$tx + 0.6}] [expr {$y + 1.37}] tu m1
        }
        foreach layer {metal1 metal2} {
            r_rect $layer [expr {[lindex $taps 0] + 0.45}] [expr {$y + 0.525}] \
                [expr {[lindex $taps 1] + 0.75}] [expr {$y + 0.85}]
        }
        # The kit's latch-up rule LU.b wants a substrate tie within 20 um of every part of the
        # N+ active: the end taps cover the 28-finger latch tail (12.5 um at its middle) but
        # leave the middle of the 64-finger input tail 25 um from a tie, so that tail gets a third tap
        # above its middle, 0.5 um over the poly ends and strapped up to the channel's vss track,
        # clear of the tail's Metal3 bar below it.
        if {$width > 40.0} {
            set tx [expr {$x + $width / 2.0 - 0.6}]
            r_ptap $tx [expr {$y + 3.03}] [expr {$tx + 1.2}] [expr {$y + 4.03}]
            r_hook vss [expr {$tx + 0.6}] [expr {$y + 3.53}] tu m1
        }
    }
}

# npn rows, input pairs below and latch above, common centroid 1 2 2 1
set INPUTS {{in qn taila} {ip qp taila} {ip qp taila} {in qn taila}}
set LATCHES {{in ip latcha} {ip in latcha} {ip in latcha} {in ip latcha}}
# bases cross between the halves near the axis
set NPNX [expr {$AXIS - 28.0}]
proc r_npns {y devices below above} {
    global NPNX
    set x $NPNX
    foreach q $devices {
        lassign $q c b e
        r_kitcell npn13G2 $x $y
        r_hook $e $x [expr {$y - 0.6}] $below
        r_rect metal1 [expr {$x + 0.9}] [expr {$y - 1.26}] [expr {$x + 1.55}] [expr {$y - 1.02}]
        r_hook $b [expr {$x + 1.4}] [expr {$y - 1.14}] $below m1
        r_rect metal1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 1.55}] [expr {$y + 1.25}]
        r_hook $c [expr {$x + 1.4}] [expr {$y + 1.13}] $above m1
        set x [expr {$x + 7.2}]
    }
    # substrate taps at both ends of the row
    foreach tx [list [expr {$NPNX - 5.0}] [expr {$x - 2.6}]] {
        r_ptap $tx [expr {$y - 1.0}] [expr {$tx + 1.2}] [expr {$y + 1.0}]
        r_hook vss [expr {$tx + 0.6}] [expr {$y - 0.5}] $below m1
    }
}

# loads, R2 to the output and R1 to vdd
set LOADS {in ip}
proc r_loads {y} {
    global LOADS NPNX
    set x [expr {$NPNX + 1.0}]
    foreach out $LOADS {
        r_dev rppd $x $y 4.0 w 4 l 6 guard 0 bar 0
        if {$::MIRROR} { set ex [expr {[r_mx $x] - 4.0}] } else { set ex [r_mx $x] }
        box [r_um $ex] [r_um $y] [r_um $ex] [r_um $y]
        getcell extblock_rppd child 0 0 parent [r_um $ex] [r_um $y]
        r_hook $out [expr {$x + 2.0}] [expr {$y + 0.19}] na2
        r_hook vdd [expr {$x + 2.0}] [expr {$y + 6.67}] ra
        set x [expr {$x + 7.0}]
    }
}

# vertical plan of the halves
set y [expr {$CAP0}]
proc r_plan {} {
    global CAP0 CAPTOP
    r_banks
    set y [expr {$CAPTOP + 1.0}]
    set y [r_chan td $y {itune ilatch}]
    set ::TAILY [expr {$y + 0.4}]
    set y [expr {$::TAILY + 2.74 + 0.6}]
    set y [r_chan tu $y {taila|tailb _ latcha|latchb _ vss}]
    set y [r_chan nb1 [expr {$y + 0.4}] {vss _ ip _ in _ qp _ qn _ _ taila|tailb}]
    set ::NPNY1 [expr {$y + 3.6}]
    set y [r_chan na1 [expr {$::NPNY1 + 4.2}] {in|qn _ ip|qp}]
    set y [r_chan nb2 [expr {$y + 0.4}] {vss _ ip|qp _ in|qn _ _ latcha|latchb}]
    set ::NPNY2 [expr {$y + 3.6}]
    set y [r_chan na2 [expr {$::NPNY2 + 4.2}] {in|qn _ ip|qp}]
    set ::LOADY [expr {$y + 0.6}]
    set y [expr {$::LOADY + 7.1 + 0.4}]
    r_chan ra $y {vdd}
}
array set NETMAP {in qn ip qp qn ip qp in taila tailb latcha latchb}
foreach side {0 1} {
    set MIRROR $side
    r_plan
    r_tails $TAILY
    r_npns $NPNY1 $INPUTS nb1 na1
    r_npns $NPNY2 $LATCHES nb2 na2
    r_loads $LOADY
}
set MIRROR 0

# bridges between channels
# outputs, beside the banks
set bx [expr {$BANKEND + 4.0}]
foreach side {0 1} {
    set MIRROR $side
    r_bridge in [expr {$bx + 0.0}] {co0 nb1 na1 nb2 na2}
    r_bridge ip [expr {$bx + 5.0}] {co1 nb1 na1 nb2 na2}
    foreach {tail tx up} [list taila [expr {$NPNX - 6.0}] nb1 latcha [expr {$NPNX + 5.0}] nb2] {
        # from the bar along the tail's track
        lassign $TAILBAR($tail) left right
        set vx [expr {min(max($tx, $left), $right)}]
        r_rect metal3 [expr {$vx - 0.15}] [expr {$TAILY + 1.3}] [expr {$vx + 0.15}] [r_tracky tu [r_net $tail]]
        r_reach tu [r_net $tail] [r_mx $vx]
        r_bridge $tail $tx [list tu $up] metal5
    }
}
set MIRROR 0
# en lines, bands, vss and vcore at the left edge
set lx -1.0
foreach e $EN {
    r_bridge $e $lx {up_n up_p cb0 cb1}
    set lx [expr {$lx - 0.8}]
}
foreach b $BANDS {
    r_bridge $b $lx {dn_n dn_p}
    set lx [expr {$lx - 0.8}]
}
r_bridge vss $lx {up_n cb0 cb1 tu nb1 nb2}
r_tracks

# ports on Metal3
r_port itune td
r_port ilatch td
r_port band0 dn_n
r_port band1 dn_n
r_port band2 dn_n
r_port ip co1
r_port in co0
r_port qp co1
r_port qn co0
r_port vdd ra
r_port vcore up_p
r_port vss tu

select top cell
gds write $::env(LAYOUT_OUT)
quit -noprompt
