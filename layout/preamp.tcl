# hodsar preamplifier; writes preamp.gds
source [file join [file dirname [info script]] draw.tcl]

# preamp: self-cascoded NMOS pair, PMOS current-source loads, rppd loads and fast legs, MIM caps.
# Floorplan, bottom to top: gnd rail; M1/M2 row; gate tracks; M7/M8 row; rppd row (R3, R1/R2, R4);
# transmission gate and hi inverter; M9/M10 row; vdd rail. MIM caps sit over the R1/R2 block.
# Trunks: outn on the left edge, outp on the right edge (Metal3). The cell is the mirror image of
# itself about x = W/2 with the two sides' nets exchanged (inp inn, an ap, outn outp, sn sp), but
# for the switch and hi inverter at the axis: the pairs' tracks cross at the axis, so each net has
# the same neighbours as its mirror net (the design review's RV33 and RV34).

proc preamp_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# a kit MOS with its lower left corner at (x, y)
proc preamp_mos {name dev w l nf x y gate} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$gate == "top"} {set tb {topc 1 botc 0}} else {set tb {topc 0 botc 1}}
    magic::gencell sg13g2::$dev $name w $w l $l nf $nf conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$tb
}

# one straight rppd segment, poly from (x, y); bar 0 (CntB.h1), no guard ring
proc preamp_rseg {name len x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name w 1 l $len bar 0 guard 0 vias 0
}

# head of a segment: widened Metal1 (the kit's head is 0.16 um tall, too thin for Via1)
proc preamp_head {x y} {
    rect m1 [expr {$x + 0.02}] [expr {$y - 0.18}] [expr {$x + 0.98}] [expr {$y + 0.18}]
}

# Two resistors interleaved A B B A ... (k groups of four segments, each resistor 2k segments).
# A is linked by Metal2 jumpers at the bottom and Metal1 at the top, B the other way round,
# so no wire crosses another on its own layer; all four ends are top heads:
# A at positions 0 and 4k-1, B at 1 and 4k-2. Returns the top head y.
proc preamp_rpair {tag k len x0 y0} {
    set p 1.88
    set yb [expr {$y0 + 0.15}]
    set yt [expr {$y0 + $len + 0.71}]
    for {set j 0} {$j < 4 * $k} {incr j} {
        set x [expr {$x0 + $j * $p}]
        preamp_rseg ${tag}_$j $len $x $y0
        preamp_head $x $yb
        preamp_head $x $yt
    }
    for {set m 0} {$m < $k} {incr m} {
        set ja [expr {4 * $m}]
        # A: bottom jumper ja -> ja+3 (Metal2)
        set xa [expr {$x0 + $ja * $p + 0.5}]
        set xb [expr {$xa + 3 * $p}]
        via_pads 1 $xa $yb
        via_pads 1 $xb $yb
        rect m2 [expr {$xa - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
        # A: top link ja+3 -> ja+4 (Metal1)
        if {$m < $k - 1} {
            rect m1 [expr {$x0 + ($ja + 3) * $p + 0.02}] [expr {$yt - 0.18}] \
                [expr {$x0 + ($ja + 4) * $p + 0.98}] [expr {$yt + 0.18}]
        }
        # B: bottom link ja+1 -> ja+2 (Metal1)
        rect m1 [expr {$x0 + ($ja + 1) * $p + 0.02}] [expr {$yb - 0.18}] \
            [expr {$x0 + ($ja + 2) * $p + 0.98}] [expr {$yb + 0.18}]
        # B: top jumper ja+2 -> ja+5 (Metal2)
        if {$m < $k - 1} {
            set xa [expr {$x0 + ($ja + 2) * $p + 0.5}]
            set xb [expr {$xa + 3 * $p}]
            via_pads 1 $xa $yt
            via_pads 1 $xb $yt
            rect m2 [expr {$xa - 0.15}] [expr {$yt - 0.15}] [expr {$xb + 0.15}] [expr {$yt + 0.15}]
        }
    }
    return $yt
}

# dummy segment, both heads on gnd through a Metal1 strap down to the ptap strip at ygnd
proc preamp_rdummy {name len x y0 ygnd} {
    preamp_rseg $name $len $x $y0
    rect m1 [expr {$x + 0.3}] $ygnd [expr {$x + 0.7}] [expr {$y0 + $len + 0.71}]
    preamp_head $x [expr {$y0 + 0.15}]
    preamp_head $x [expr {$y0 + $len + 0.71}]
}

proc preamp_ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    rect m1 $x1 $y1 $x2 $y2
}

# a MIM cap centred on (xc, yc): bottom plate Metal5 (side s + 1.2), top plate TopMetal1
proc preamp_cap {name s xc yc} {
    box ${xc}um ${yc}um ${xc}um ${yc}um
    magic::gencell sg13g2::cap_cmim $name w $s l $s
    select cell $name
    set bb [box values]
    set dx [expr {$xc - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set dy [expr {$yc - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    move e ${dx}um
    move n ${dy}um
    select clear
}

# TopMetal1 to Metal5: a 1 um TopVia1 under a 2 um TopMetal1 pad
proc preamp_tv1 {x y} {
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# height of track key k on side s (-1 left, 1 right): a pair's nets exchange heights at the axis
proc preamp_ty {k s} {
    global Y PM
    if {$s > 0 && [info exists PM($k)]} { return $Y($PM($k)) }
    return $Y($k)
}

# left end of key k's track on the left half: its first via
proc preamp_outer {k} {
    global TX
    return [expr {[tcl::mathfunc::min {*}$TX($k,-1)] - 0.15}]
}

# A pair's two Metal2 tracks, each half's the mirror image of the other's with the nets exchanged,
# crossing at the axis: net P (key kp) runs on the left at its height ya, jogs on Metal2 at X0 + d
# and runs on the right at yb, the left height of Q (key kq); Q goes over on Metal3 from X0 - c at
# yb to X0 + c at ya. xlp and xlq are the left ends of P's and Q's left tracks; each net's right
# track ends at the mirror image of the other's left end. w: track width.
proc preamp_cross {kp kq w xlp xlq} {
    global Y X0 W
    set d 0.25; set c 0.85; set h [expr {$w / 2.0}]
    set ya $Y($kp); set yb $Y($kq)
    rect m2 $xlp [expr {$ya - $h}] [expr {$X0 + $d + $h}] [expr {$ya + $h}]
    rect m2 [expr {$X0 + $d - $h}] [expr {min($ya, $yb) - $h}] [expr {$X0 + $d + $h}] [expr {max($ya, $yb) + $h}]
    rect m2 [expr {$X0 + $d - $h}] [expr {$yb - $h}] [expr {$W - $xlq}] [expr {$yb + $h}]
    rect m2 $xlq [expr {$yb - $h}] [expr {$X0 - $c}] [expr {$yb + $h}]
    rect m2 [expr {$X0 + $c}] [expr {$ya - $h}] [expr {$W - $xlp}] [expr {$ya + $h}]
    via_pads 2 [expr {$X0 - $c}] $yb
    via_pads 2 [expr {$X0 + $c}] $ya
    wire m3 [expr {$X0 - $c}] $yb [expr {$X0 - $d}] $yb 0.3
    wire m3 [expr {$X0 - $d}] $yb [expr {$X0 - $d}] $ya 0.3
    wire m3 [expr {$X0 - $d}] $ya [expr {$X0 + $c}] $ya 0.3
}

# a rectangle of the switch and hi inverter, drawn at x + DX
proc preamp_drect {layer x1 y1 x2 y2} {
    upvar DX dx
    rect $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
}

proc draw_preamp {} {
    # a preamp.mag left in the folder would be loaded under the new drawing
    file delete -force preamp.mag
    load preamp
    drc off
    global W X0 Y PM TX
    set W 70.32
    set X0 [expr {$W / 2.0}]
    set xol 0.6; set xor [expr {$W - 0.6}]
    set xtn 0.9; set xtp [expr {$W - 0.9}]

    # --- gnd rail -------------------------------------------------------------------------
    preamp_ptap 0 0 $W 1.0

    # --- input pair M1/M2 (row 1) and self-cascodes M7/M8 (row 2) ------------------------------
    # 40u = 16 fingers of 2.5u, in four pieces of 4 a device; columns D A B B A | B A A B D
    # (A = M1/M7 on inp, B = M2/M8 on inn): common centroid, and the right half the mirror image
    # of the left with A and B exchanged, so that every net of one side has its mirror net on the
    # other. The two halves stand 0.8 um apart at the axis, room for the tracks' crossings.
    # Tracks (Metal2) run over each half at the same heights, a net's track on the left at the
    # height of its mirror net's on the right: the pairs (an ap, inp inn, outn outp) cross at
    # the axis (proc preamp_cross), so each net has the same neighbours over the same length as
    # its mirror net. A gnd track runs between inp and inn.
    set pitch 4.42
    set gap 0.8
    set pat {D A B B A B A A B D}
    set y1 1.6; set y2 5.9
    # left heights; on the right each pair's nets exchange them (PM)
    array set Y {tail 2.10 an1 2.80 ap1 3.50 inp 4.60 gsh 5.07 inn 5.54
                 an2 6.58 ap2 7.16 outn2 7.74 outp2 8.32}
    array set PM {an1 ap1 ap1 an1 an2 ap2 ap2 an2 outn2 outp2 outp2 outn2 inp inn inn inp}
    array unset TX
    set NA -1; set NB -1
    for {set c 0} {$c < 10} {incr c} {
        if {$c < 5} {
            set cx [expr {$X0 - (5 - $c) * $pitch - $gap / 2.0}]; set s -1
        } else {
            set cx [expr {$X0 + ($c - 5) * $pitch + $gap / 2.0}]; set s 1
        }
        set k [lindex $pat $c]
        set x1 [expr {$cx + 0.94}]
        set x2 [expr {$cx + 0.3}]
        if {$k == "D"} {
            # shorted dummies, tied to gnd by a Metal1 sheet from the rail to the rppd ptap strip
            preamp_mos dn1_$c sg13_lv_nmos 2.5 0.18 4 $x1 $y1 top
            preamp_mos dn2_$c sg13_lv_nmos 2.5 0.5 4 $x2 $y2 bot
            rect m1 $x2 0 [expr {$x2 + 3.82}] 10.0
            # the gnd track between inp and inn, tied to the sheet
            via via1 [expr {$cx + 2.21}] $Y(gsh)
            continue
        }
        if {$k == "A"} {
            set i [incr NA]; set n1 xm1_$i; set n2 xm7_$i
            set d1 an1; set d2 outn2; set s2 an2; set tg inp
        } else {
            set i [incr NB]; set n1 xm2_$i; set n2 xm8_$i
            set d1 ap1; set d2 outp2; set s2 ap2; set tg inn
        }
        preamp_mos $n1 sg13_lv_nmos 2.5 0.18 4 $x1 $y1 top
        preamp_mos $n2 sg13_lv_nmos 2.5 0.5 4 $x2 $y2 bot
        for {set t 0} {$t < 5} {incr t} {
            # row 1: outer strips tail, inner strips an/ap
            set xs [expr {$x1 + 0.15 + 0.56 * $t}]
            if {$t % 2 == 0} {
                via_pads 1 $xs $Y(tail)
            } else {
                via_pads 1 $xs [preamp_ty $d1 $s]; lappend TX($d1,$s) $xs
            }
            # row 2: outer strips outn/outp, inner strips an/ap
            set xs [expr {$x2 + 0.15 + 0.88 * $t}]
            if {$t % 2 == 0} {set kk $d2} else {set kk $s2}
            via_pads 1 $xs [preamp_ty $kk $s]; lappend TX($kk,$s) $xs
        }
        # gate strap joining both rows' gate bars, on its gate track
        set xc [expr {$cx + 2.21}]
        # (0.2 um wide, where it passes under the other input's track)
        rect m1 [expr {$xc - 0.1}] 4.42 [expr {$xc + 0.1}] 6.13
        via_pads 1 $xc [preamp_ty $tg $s]; lappend TX($tg,$s) $xc
    }
    # an and ap: Metal3 trunks at the two ends of the rows, mirror images (an left, ap right)
    set xan [expr {$X0 - 5 * $pitch - $gap / 2.0 - 0.75}]
    set xap [expr {$W - $xan}]
    # C3's top plate comes down onto inn at x3 (C4's onto inp at its mirror image)
    lappend TX(inn,-1) [expr {$X0 - 15.16}]
    # row tracks (Metal2): the outer end of each half's track, the crossings at the axis
    rect m2 3.0 [expr {$Y(tail) - 0.2}] [expr {$W - 3.0}] [expr {$Y(tail) + 0.2}]
    preamp_cross an1 ap1 0.4 [expr {$xan - 0.25}] [preamp_outer ap1]
    preamp_cross ap2 an2 0.36 [preamp_outer ap2] [expr {$xan - 0.25}]
    preamp_cross outn2 outp2 0.36 $xol [preamp_outer outp2]
    # inp and inn: inp over the axis on Metal3, inn under it on Metal1, the gnd track between
    # them on Metal2 straight through
    set yl $Y(inp); set yh $Y(inn); set yg $Y(gsh)
    set xi [preamp_outer inn]
    rect m2 3.0 [expr {$yl - 0.1}] [expr {$X0 - 0.6}] [expr {$yl + 0.1}]
    rect m2 [expr {$X0 + 0.6}] [expr {$yh - 0.1}] [expr {$W - $xi}] [expr {$yh + 0.1}]
    rect m2 $xi [expr {$yh - 0.1}] $X0 [expr {$yh + 0.1}]
    rect m2 $X0 [expr {$yl - 0.1}] [expr {$W - 3.0}] [expr {$yl + 0.1}]
    via_pads 2 [expr {$X0 - 0.6}] $yl
    via_pads 2 [expr {$X0 + 0.6}] $yh
    wire m3 [expr {$X0 - 0.6}] $yl [expr {$X0 - 0.6}] $yg
    wire m3 [expr {$X0 - 0.6}] $yg [expr {$X0 + 0.6}] $yg
    wire m3 [expr {$X0 + 0.6}] $yg [expr {$X0 + 0.6}] $yh
    via_pads 1 $X0 $yh
    via_pads 1 $X0 $yl
    wire m1 $X0 $yl $X0 $yh
    wire m2 3.0 $yg [expr {$W - 3.0}] $yg
    foreach y [list $Y(an1) $Y(an2)] {
        rect m3 [expr {$xan - 0.25}] [expr {$Y(an1) - 0.2}] [expr {$xan + 0.25}] [expr {$Y(an2) + 0.18}]
        via_pads 2 $xan $y
        rect m3 [expr {$xap - 0.25}] [expr {$Y(an1) - 0.2}] [expr {$xap + 0.25}] [expr {$Y(an2) + 0.18}]
        via_pads 2 $xap $y
    }
    set t_an1 $Y(an1); set t_ap1 $Y(an1)

    # --- R5 (an to ap) under the gnd rail: 34 segments of 88.31 (l 300 b 9), dummies at the ends
    set LR5 88.31
    set yR5 [expr {-0.6 - $LR5 - 0.86}]
    set yt5 [expr {$yR5 + $LR5 + 0.71}]
    set yb5 [expr {$yR5 + 0.15}]
    set x5 [expr {($W - 36 * 1.88 + 0.88) / 2.0}]
    foreach {nm xd} [list xrd_4 $x5 xrd_5 [expr {$x5 + 35 * 1.88}]] {
        preamp_rseg $nm $LR5 $xd $yR5
        preamp_head $xd $yb5
        preamp_head $xd $yt5
        rect m1 [expr {$xd + 0.3}] $yb5 [expr {$xd + 0.7}] 0.5
    }
    for {set i 0} {$i < 34} {incr i} {
        set x [expr {$x5 + ($i + 1) * 1.88}]
        preamp_rseg xr5_$i $LR5 $x $yR5
        preamp_head $x $yb5
        preamp_head $x $yt5
        if {$i < 33} {
            if {$i % 2 == 0} {set yl $yb5} else {set yl $yt5}
            rect m1 [expr {$x + 0.02}] [expr {$yl - 0.18}] [expr {$x + 1.88 + 0.98}] [expr {$yl + 0.18}]
        }
    }
    set xa5 [expr {$x5 + 1.88 + 0.5}]
    set xb5 [expr {$x5 + 34 * 1.88 + 0.5}]
    set yr5 -1.2
    via_stack 1 3 $xa5 $yt5
    rect m3 [expr {$xa5 - 0.15}] [expr {$yr5 - 0.2}] [expr {$xan + 0.25}] [expr {$yr5 + 0.2}]
    rect m3 [expr {$xa5 - 0.15}] $yr5 [expr {$xa5 + 0.15}] $yt5
    rect m3 [expr {$xan - 0.25}] $yr5 [expr {$xan + 0.25}] $t_an1
    via_stack 1 3 $xb5 $yt5
    rect m3 [expr {$xap - 0.25}] [expr {$yr5 - 0.2}] [expr {$xb5 + 0.15}] [expr {$yr5 + 0.2}]
    rect m3 [expr {$xb5 - 0.15}] $yr5 [expr {$xb5 + 0.15}] $yt5
    rect m3 [expr {$xap - 0.25}] $yr5 [expr {$xap + 0.25}] $t_ap1

    # --- rppd row -----------------------------------------------------------------------
    # Straight 1 um segments. A segment's length makes the series string equal the schematic's
    # bent resistor (leff = (b+1) l + b (2 w / 1.85 + 0.18)) less 0.265 um for each added pair
    # of heads: R1/R2 10 x 60.90 (l 60 b 9), R3/R4 2 x 70.50 (l 70 b 1), R5 in the R5 block.
    # Mirror images about the axis: R1 (outn .. mid) the left half of one 20-segment string and
    # R2 (mid .. outp) its right half, mid tapped at the axis; R3 (outn .. sn) at the left end
    # of the row, R4 (sp .. outp) its mirror image at the right. No current flows in R1 and R2
    # while outn equals outp, and R3, R4 and the switch are in series, so the resistors' match
    # sets no offset: each stands whole on its own side.
    preamp_ptap 6.0 9.6 [expr {$W - 6.0}] 10.4
    set yR 11.2
    set LR12 60.90; set LR34 70.50
    set p 1.88
    # R1/R2: dummies at positions 0 and 21, segment j at position j + 1
    set xR1 [expr {$X0 - (21 * $p + 1.0) / 2.0}]
    preamp_rdummy xrd_0 $LR12 $xR1 $yR 10.0
    preamp_rdummy xrd_1 $LR12 [expr {$xR1 + 21 * $p}] $yR 10.0
    set yb12 [expr {$yR + 0.15}]
    set yt12 [expr {$yR + $LR12 + 0.71}]
    for {set j 0} {$j < 20} {incr j} {
        set x [expr {$xR1 + ($j + 1) * $p}]
        preamp_rseg r12_$j $LR12 $x $yR
        preamp_head $x $yb12
        preamp_head $x $yt12
        # links: bottom after an even segment, top after an odd one; outn and outp at the ends' tops
        if {$j < 19} {
            set yl [expr {$j % 2 == 0 ? $yb12 : $yt12}]
            rect m1 [expr {$x + 0.02}] [expr {$yl - 0.18}] [expr {$x + $p + 0.98}] [expr {$yl + 0.18}]
        }
    }
    set xj0 [expr {$xR1 + $p + 0.5}]
    set yrun 74.0
    foreach {xj xt} [list $xj0 $xol [expr {$W - $xj0}] $xor] {
        via_pads 1 $xj $yt12
        rect m2 [expr {$xj - 0.15}] $yt12 [expr {$xj + 0.15}] $yrun
        via_pads 2 $xj $yrun
        rect m3 [expr {min($xj, $xt)}] [expr {$yrun - 0.2}] [expr {max($xj, $xt)}] [expr {$yrun + 0.2}]
    }
    # mid: the link of segments 9 and 10 at the axis, up on Metal4 to the loads' gate track
    set ymid 90.05
    via_stack 1 4 $X0 $yt12
    rect m4 [expr {$X0 - 0.15}] $yt12 [expr {$X0 + 0.15}] $ymid
    via_stack 2 4 $X0 $ymid
    # R3 at the left end: dummy, R3a (outn), R3b (sn), dummy; R4 its mirror image
    set xR3 [expr {$xR1 - 4 * $p - 1.0}]
    set yt34 [expr {$yR + $LR34 + 0.71}]
    set yb34 [expr {$yR + 0.15}]
    foreach {s nm} {-1 r3 1 r4} {
        set xs {}
        for {set k 0} {$k < 4} {incr k} {
            set x [expr {$xR3 + $k * $p}]
            if {$s > 0} { set x [expr {$W - $x - 1.0}] }
            lappend xs $x
        }
        preamp_rdummy xrd_[expr {$s < 0 ? 2 : 3}] $LR34 [lindex $xs 0] $yR 10.0
        preamp_rdummy xrd_[expr {$s < 0 ? 4 : 5}] $LR34 [lindex $xs 3] $yR 10.0
        foreach k {1 2} {
            preamp_rseg ${nm}_$k $LR34 [lindex $xs $k] $yR
            preamp_head [lindex $xs $k] $yb34
            preamp_head [lindex $xs $k] $yt34
        }
        set xa [tcl::mathfunc::min [lindex $xs 1] [lindex $xs 2]]
        rect m1 [expr {$xa + 0.02}] [expr {$yb34 - 0.18}] [expr {$xa + $p + 0.98}] [expr {$yb34 + 0.18}]
    }
    # R3a's top to the outn trunk and R4a's to outp, on Metal3
    set xk0 [expr {$xR3 + $p + 0.5}]
    via_stack 1 3 $xk0 $yt34
    rect m3 $xol [expr {$yt34 - 0.2}] $xk0 [expr {$yt34 + 0.2}]
    via_stack 1 3 [expr {$W - $xk0}] $yt34
    rect m3 [expr {$W - $xk0}] [expr {$yt34 - 0.2}] $xor [expr {$yt34 + 0.2}]
    # R3b's top (sn) and R4b's (sp) up on Metal3 and across to the switch at the axis
    set xk1 [expr {$xk0 + $p}]
    set ysp 87.65; set ysn 88.25
    set DX -23.01
    # (both across at the height ys, between the switch's sp and sn lines)
    set ys 87.95
    via_stack 1 3 $xk1 $yt34
    rect m3 [expr {$xk1 - 0.15}] $yt34 [expr {$xk1 + 0.15}] [expr {$ys + 0.15}]
    rect m3 [expr {$xk1 - 0.15}] [expr {$ys - 0.15}] [expr {53.3 + $DX}] [expr {$ys + 0.15}]
    via_pads 2 [expr {53.15 + $DX}] $ysn
    via_stack 1 3 [expr {$W - $xk1}] $yt34
    rect m3 [expr {$W - $xk1 - 0.15}] $yt34 [expr {$W - $xk1 + 0.15}] [expr {$ys + 0.15}]
    rect m3 [expr {61.55 + $DX}] [expr {$ys - 0.15}] [expr {$W - $xk1 + 0.15}] [expr {$ys + 0.15}]
    via_pads 2 [expr {61.70 + $DX}] $ysp

    # --- transmission gate M3/M4 and hi inverter M5/M6, at the axis (x shifted by DX) -------------
    set yg 84.8
    preamp_mos xm6 sg13_lv_nmos 0.3 0.13 1 [expr {52.0 + $DX}] $yg bot
    preamp_mos xm3 sg13_lv_nmos 2 0.13 1 [expr {53.6 + $DX}] $yg bot
    preamp_mos xm5 sg13_lv_pmos 0.5 0.13 1 [expr {57.2 + $DX}] $yg bot
    preamp_mos xm4 sg13_lv_pmos 2 0.13 2 [expr {59.6 + $DX}] $yg bot
    preamp_drect nwell 56.6 84.3 62.4 89.3
    # hi: the three gates on a Metal1 line below them
    preamp_drect m1 52.1 84.35 58.2 84.55
    foreach xg {52.15 53.75 57.66} {
        preamp_drect m1 $xg 84.35 [expr {$xg + 0.51}] 85.03
    }
    preamp_label hi m1 [expr {52.4 + $DX}] 84.45
    # hib: M6 and M5 drains, M4 gate (Metal2)
    preamp_drect m1 52.53 85.24 52.79 85.70
    preamp_drect m1 57.53 85.24 57.79 85.70
    via_pads 1 [expr {52.66 + $DX}] 85.55
    via_pads 1 [expr {57.66 + $DX}] 85.55
    preamp_drect m2 52.51 85.40 60.72 85.70
    preamp_drect m1 60.06 84.70 61.08 85.03
    via_pads 1 [expr {60.57 + $DX}] 84.87
    preamp_drect m2 60.42 84.72 60.72 85.70
    # vdd to M5's source (on the axis): Metal1 up between the loads' middle pieces to the rail
    preamp_drect m1 58.04 85.24 58.30 94.3
    # gnd to M6's source: ptap beside it, joined to the left R1/R2 dummy's strap
    preamp_drect psd 50.6 84.9 51.6 85.9
    preamp_drect psc 50.85 85.15 51.35 85.65
    preamp_drect m1 50.6 84.9 51.6 85.9
    preamp_drect m1 51.6 85.24 52.28 85.40
    rect m1 [expr {$xR1 + 0.3}] $yt12 [expr {$xR1 + 0.7}] 85.4
    rect m1 [expr {$xR1 + 0.3}] 85.0 [expr {50.6 + $DX}] 85.4
    # sp: M3 drain, M4 outer strips; sn: M3 source, M4 middle strip (Metal2 lines)
    preamp_drect m2 54.1 [expr {$ysp - 0.15}] 61.85 [expr {$ysp + 0.15}]
    preamp_drect m2 53.0 [expr {$ysn - 0.15}] 60.75 [expr {$ysn + 0.15}]
    foreach {xs yl} {54.26 87.65 60.06 87.65 61.08 87.65 53.75 88.25 60.57 88.25} {
        preamp_drect m1 [expr {$xs - 0.13}] 86.9 [expr {$xs + 0.13}] [expr {$yl + 0.15}]
        via_pads 1 [expr {$xs + $DX}] $yl
    }

    # --- PMOS loads M9/M10 --------------------------------------------------------------
    # 120u = 40 fingers of 3u, four pieces of 10 a device, A B B A | B A A B, dummies at the ends:
    # the right half the mirror image of the left with M9 and M10 exchanged, and the outn and
    # outp tracks crossing at the axis, outn over on Metal3 here (outp in the rows below)
    set yp 90.0
    set xp0 2.0
    preamp_mos xpd_0 sg13_lv_pmos 3 0.3 2 $xp0 $yp bot
    rect m1 [expr {$xp0 + 0.31}] 90.07 [expr {$xp0 + 1.97}] 94.3
    set ppat {A B B A B A A B}
    array set Y {outn 91.5 outp 92.4}
    array set PM {outn outp outp outn}
    set na 0; set nb 0
    for {set c 0} {$c < 8} {incr c} {
        set x [expr {$xp0 + 2.28 + 7.72 * $c}]
        set s [expr {$c < 4 ? -1 : 1}]
        if {[lindex $ppat $c] == "A"} {
            set nm xm9_$na; incr na; set k outn
        } else {
            set nm xm10_$nb; incr nb; set k outp
        }
        preamp_mos $nm sg13_lv_pmos 3 0.3 10 $x $yp bot
        for {set t 0} {$t < 11} {incr t} {
            set xs [expr {$x + 0.46 + 0.68 * $t}]
            if {$t % 2 == 0} {
                rect m1 [expr {$xs - 0.13}] 93.2 [expr {$xs + 0.13}] 94.3
            } else {
                via_pads 1 $xs [preamp_ty $k $s]; lappend TX($k,$s) $xs
            }
        }
        # gate bar widened for Via1 onto the mid track
        rect m1 [expr {$x + 0.46}] 89.87 [expr {$x + 7.26}] 90.23
        foreach dx {1.5 3.86 6.2} { via_pads 1 [expr {$x + $dx}] $ymid }
    }
    set xpe [expr {$xp0 + 2.28 + 7.72 * 8}]
    preamp_mos xpd_1 sg13_lv_pmos 3 0.3 2 $xpe $yp bot
    rect m1 [expr {$xpe + 0.31}] 90.07 [expr {$xpe + 1.97}] 94.3
    rect m2 [expr {$W - $xpe + 0.1}] [expr {$ymid - 0.2}] [expr {$xpe - 0.1}] [expr {$ymid + 0.2}]
    preamp_cross outp outn 0.4 [preamp_outer outp] $xol
    set t_outn $Y(outn)
    # vdd rail: ntap strip 1 um wide, n-well over the row
    rect nwell 1.6 89.2 [expr {$W - 1.6}] 96.0
    rect nsd 2.0 94.3 [expr {$W - 2.0}] 95.3
    rect nsc 2.25 94.55 [expr {$W - 2.25}] 95.05
    rect m1 2.0 94.3 [expr {$W - 2.0}] 95.3

    # --- outn and outp trunks (Metal3) ----------------------------------------------------
    foreach xt [list $xtn $xtp] {
        rect m3 [expr {$xt - 0.3}] [expr {$Y(outn2) - 0.18}] [expr {$xt + 0.3}] [expr {$t_outn + 0.2}]
        via_pads 2 $xt $Y(outn2)
        via_pads 2 $xt $t_outn
    }

    # --- MIM caps over the R1/R2 block, mirror images: C3 C1 | C2 C4 ----------------------
    set yc 18.0
    foreach {side c1 c3 xt xtrunk tdrop} [list -1 xc1 xc3 $xtn $xol $Y(inn) 1 xc2 xc4 $xtp $xor $Y(inn)] {
        set x1 [expr {$X0 + $side * 4.66}]
        set x3 [expr {$X0 + $side * 15.16}]
        preamp_cap $c1 4.45 $x1 $yc
        preamp_cap $c3 3.0 $x3 $yc
        # C3/C4 bottom plate (outn/outp) out to the trunk, and on under C1/C2's top-plate tab
            set xland [expr {$x1 + $side * 6.3}]
        rect m5 [expr {min($xtrunk, $xland - $side * 1.0)}] [expr {$yc - 1.2}] \
            [expr {max($xtrunk, $xland - $side * 1.0)}] [expr {$yc + 1.2}]
        via_stack 3 5 $xt $yc
        # C1/C2 top plate (outn/outp) to that Metal5
        rect m6 [expr {min($xland, $x1)}] [expr {$yc - 1.0}] [expr {max($xland, $x1)}] [expr {$yc + 1.0}]
        preamp_tv1 $xland $yc
        # C1/C2 bottom plate to gnd (the rppd ptap strip)
        rect m5 [expr {$x1 - 1.0}] 11.8 [expr {$x1 + 1.0}] [expr {$yc - 2.0}]
        via_stack 4 5 $x1 12.5
        rect m4 [expr {$x1 - 0.15}] 10.0 [expr {$x1 + 0.15}] 12.5
        via_stack 1 4 $x1 10.0
        # C3/C4 top plate down to its input track (inn/inp)
        rect m6 [expr {$x3 - 1.0}] 11.5 [expr {$x3 + 1.0}] $yc
        preamp_tv1 $x3 12.5
        via_stack 4 5 $x3 12.5
        rect m4 [expr {$x3 - 0.15}] $tdrop [expr {$x3 + 0.15}] 12.5
        via_stack 2 4 $x3 $tdrop
    }

    # --- ports ---------------------------------------------------------------------------
    preamp_label gnd m1 0.5 0.5
    preamp_label vdd m1 3.0 94.8
    preamp_label tail m2 3.3 $Y(tail)
    preamp_label inp m2 3.3 $Y(inp)
    preamp_label inn m2 [expr {$W - 3.3}] $Y(inp)
    preamp_label outn m3 $xtn 50.0
    preamp_label outp m3 $xtp 50.0
}


# the preamp keeps its rppd subcells, on which add_extblock puts EXTBlock
draw_preamp
# no metal fill over any of it: the pair, the loads and their tracks, the rppd strings, the MIM caps
keepout
gds write preamp.gds
add_extblock preamp.gds
quit -noprompt
