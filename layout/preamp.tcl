# hodsar preamplifier; writes preamp.gds
source [file join [file dirname [info script]] draw.tcl]

# preamp: self-cascoded NMOS pair, PMOS current-source loads, rppd loads and fast legs, MIM caps.
# Floorplan, bottom to top: gnd rail; M1/M2 row; gate tracks; M7/M8 row; rppd row (R1/R2, R3/R4);
# transmission gate and hi inverter; M9/M10 row; vdd rail. MIM caps sit over the R1/R2 block.
# Trunks: outn on the left edge, outp on the right edge (Metal3).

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

proc draw_preamp {} {
    # a preamp.mag left in the folder would be loaded under the new drawing
    file delete -force preamp.mag
    load preamp
    drc off
    set W 70.32
    set X0 [expr {$W / 2.0}]
    set xol 0.6; set xor [expr {$W - 0.6}]
    set xtn 0.9; set xtp [expr {$W - 0.9}]

    # --- gnd rail -------------------------------------------------------------------------
    preamp_ptap 0 0 $W 1.0

    # --- input pair M1/M2 (row 1) and self-cascodes M7/M8 (row 2) ------------------------------
    # 40u = 16 fingers of 2.5u, in four pieces of 4 a device; columns D A B B A A B B A D
    # (A = M1/M7 on inp, B = M2/M8 on inn): common centroid, dummies at both ends.
    set pitch 4.42
    set XN [expr {($W - 10 * $pitch) / 2.0}]
    set pat {D A B B A A B B A D}
    set y1 1.6; set y2 5.9
    # track centres
    set t_tail 2.10; set t_an1 2.80; set t_ap1 3.50
    set t_inp 4.875; set t_inn 5.475
    set t_an2 6.58; set t_ap2 7.16; set t_outn2 7.74; set t_outp2 8.32
    set na 0; set nb 0
    for {set c 0} {$c < 10} {incr c} {
        set cx [expr {$XN + $c * $pitch}]
        set k [lindex $pat $c]
        set x1 [expr {$cx + 0.94}]
        set x2 [expr {$cx + 0.3}]
        if {$k == "D"} {
            # shorted dummies, tied to gnd by a Metal1 sheet from the rail to the rppd ptap strip
            preamp_mos dn1_$c sg13_lv_nmos 2.5 0.18 4 $x1 $y1 top
            preamp_mos dn2_$c sg13_lv_nmos 2.5 0.5 4 $x2 $y2 bot
            rect m1 $x2 0 [expr {$x2 + 3.82}] 10.0
            continue
        }
        if {$k == "A"} {
            set i $na; incr na
            set n1 xm1_$i; set n2 xm7_$i
            set d1 $t_an1; set d2 $t_outn2; set s2 $t_an2; set tg $t_inp
        } else {
            set i $nb; incr nb
            set n1 xm2_$i; set n2 xm8_$i
            set d1 $t_ap1; set d2 $t_outp2; set s2 $t_ap2; set tg $t_inn
        }
        preamp_mos $n1 sg13_lv_nmos 2.5 0.18 4 $x1 $y1 top
        preamp_mos $n2 sg13_lv_nmos 2.5 0.5 4 $x2 $y2 bot
        for {set s 0} {$s < 5} {incr s} {
            # row 1: outer strips tail, inner strips an/ap
            set xs [expr {$x1 + 0.15 + 0.56 * $s}]
            if {$s % 2 == 0} {via_pads 1 $xs $t_tail} else {via_pads 1 $xs $d1}
            # row 2: outer strips outn/outp, inner strips an/ap
            set xs [expr {$x2 + 0.15 + 0.88 * $s}]
            if {$s % 2 == 0} {via_pads 1 $xs $d2} else {via_pads 1 $xs $s2}
        }
        # gate strap joining both rows' gate bars, on its gate track
        set xc [expr {$cx + 2.21}]
        rect m1 [expr {$xc - 0.25}] 4.42 [expr {$xc + 0.25}] 6.13
        via_pads 1 $xc $tg
    }
    set xe [expr {$XN + 9 * $pitch}]
    set xs1 [expr {$XN + $pitch}]
    set xan [expr {$XN - 0.75}]
    set xap [expr {$XN + 10 * $pitch + 0.75}]
    # row tracks (Metal2)
    rect m2 3.0 [expr {$t_tail - 0.2}] $xe [expr {$t_tail + 0.2}]
    rect m2 [expr {$xan - 0.25}] [expr {$t_an1 - 0.2}] $xe [expr {$t_an1 + 0.2}]
    rect m2 $xs1 [expr {$t_ap1 - 0.2}] [expr {$xap + 0.25}] [expr {$t_ap1 + 0.2}]
    rect m2 3.0 [expr {$t_inp - 0.175}] [expr {$W - 3.0}] [expr {$t_inp + 0.175}]
    rect m2 3.0 [expr {$t_inn - 0.175}] [expr {$W - 3.0}] [expr {$t_inn + 0.175}]
    rect m2 [expr {$xan - 0.25}] [expr {$t_an2 - 0.18}] $xe [expr {$t_an2 + 0.18}]
    rect m2 $xs1 [expr {$t_ap2 - 0.18}] [expr {$xap + 0.25}] [expr {$t_ap2 + 0.18}]
    rect m2 $xol [expr {$t_outn2 - 0.18}] $xe [expr {$t_outn2 + 0.18}]
    rect m2 $xs1 [expr {$t_outp2 - 0.18}] $xor [expr {$t_outp2 + 0.18}]
    # an and ap: Metal3 trunks at the two ends of the rows, mirror images
    rect m3 [expr {$xan - 0.25}] [expr {$t_an1 - 0.2}] [expr {$xan + 0.25}] [expr {$t_an2 + 0.18}]
    via_pads 2 $xan $t_an1
    via_pads 2 $xan $t_an2
    rect m3 [expr {$xap - 0.25}] [expr {$t_ap1 - 0.2}] [expr {$xap + 0.25}] [expr {$t_ap2 + 0.18}]
    via_pads 2 $xap $t_ap1
    via_pads 2 $xap $t_ap2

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
    preamp_ptap 8.0 9.6 62.3 10.4
    set yR 11.2
    set LR12 60.90; set LR34 70.50
    set xR1 8.78
    preamp_rdummy xrd_0 $LR12 $xR1 $yR 10.0
    set yt12 [preamp_rpair r12 5 $LR12 [expr {$xR1 + 1.88}] $yR]
    preamp_rdummy xrd_1 $LR12 [expr {$xR1 + 21 * 1.88}] $yR 10.0
    set xR3 [expr {$xR1 + 22 * 1.88 + 1.0}]
    preamp_rdummy xrd_2 $LR34 $xR3 $yR 10.0
    set yt34 [preamp_rpair r34 1 $LR34 [expr {$xR3 + 1.88}] $yR]
    preamp_rdummy xrd_3 $LR34 [expr {$xR3 + 5 * 1.88}] $yR 10.0
    # R1 (A) outn .. mid, R2 (B) mid .. outp; heads: j0 outn, j1 mid, j18 outp, j19 mid
    set xj0 [expr {$xR1 + 1.88 + 0.5}]
    set xj1 [expr {$xj0 + 1.88}]
    set xj18 [expr {$xj0 + 18 * 1.88}]
    set xj19 [expr {$xj0 + 19 * 1.88}]
    set yrun 74.0
    foreach {xj xt} [list $xj0 $xol $xj18 $xor] {
        via_pads 1 $xj $yt12
        rect m2 [expr {$xj - 0.15}] $yt12 [expr {$xj + 0.15}] $yrun
        via_pads 2 $xj $yrun
        rect m3 [expr {min($xj, $xt)}] [expr {$yrun - 0.2}] [expr {max($xj, $xt)}] [expr {$yrun + 0.2}]
    }
    # mid: Metal2 from both mid heads up to the loads' gate track
    set ymid 90.05
    foreach xj [list $xj1 $xj19] {
        via_pads 1 $xj $yt12
        rect m2 [expr {$xj - 0.15}] $yt12 [expr {$xj + 0.15}] $ymid
    }
    # R3 (A) outn .. sn, R4 (B) sp .. outp; heads: j0 outn, j1 sp, j2 outp, j3 sn
    set xk0 [expr {$xR3 + 1.88 + 0.5}]
    set xk1 [expr {$xk0 + 1.88}]; set xk2 [expr {$xk0 + 2 * 1.88}]; set xk3 [expr {$xk0 + 3 * 1.88}]
    via_stack 1 4 $xk0 $yt34
    rect m4 $xol [expr {$yt34 - 0.2}] $xk0 [expr {$yt34 + 0.2}]
    via_stack 1 4 $xk2 $yt34
    rect m4 $xk2 [expr {$yt34 - 0.2}] $xor [expr {$yt34 + 0.2}]
    via_stack 3 4 $xtn $yt34
    via_stack 3 4 $xtp $yt34
    set ysp 87.65; set ysn 88.25
    via_stack 1 3 $xk1 $yt34
    rect m3 [expr {$xk1 - 0.15}] $yt34 [expr {$xk1 + 0.15}] $ysp
    via_pads 2 $xk1 $ysp
    via_stack 1 3 $xk3 $yt34
    rect m3 [expr {$xk3 - 0.15}] $yt34 [expr {$xk3 + 0.15}] $ysn
    via_pads 2 $xk3 $ysn

    # --- transmission gate M3/M4 and hi inverter M5/M6 ------------------------------------
    set yg 84.8
    preamp_mos xm6 sg13_lv_nmos 0.3 0.13 1 52.0 $yg bot
    preamp_mos xm3 sg13_lv_nmos 2 0.13 1 53.6 $yg bot
    preamp_mos xm5 sg13_lv_pmos 0.5 0.13 1 57.2 $yg bot
    preamp_mos xm4 sg13_lv_pmos 2 0.13 2 59.6 $yg bot
    rect nwell 56.6 84.3 62.4 89.3
    # hi: the three gates on a Metal1 line below them
    rect m1 52.1 84.35 58.2 84.55
    foreach xg {52.15 53.75 57.66} {
        rect m1 $xg 84.35 [expr {$xg + 0.51}] 85.03
    }
    preamp_label hi m1 52.4 84.45
    # hib: M6 and M5 drains, M4 gate (Metal2)
    rect m1 52.53 85.24 52.79 85.70
    rect m1 57.53 85.24 57.79 85.70
    via_pads 1 52.66 85.55
    via_pads 1 57.66 85.55
    rect m2 52.51 85.40 60.72 85.70
    rect m1 60.06 84.70 61.08 85.03
    via_pads 1 60.57 84.87
    rect m2 60.42 84.72 60.72 85.70
    # vdd to M5's source, from the right load dummy
    rect m1 58.04 85.24 58.30 86.30
    via_pads 1 58.17 86.15
    rect m2 58.02 86.0 67.15 86.3
    via_pads 1 67.0 86.15
    # gnd to M6's source: ptap beside it, joined to the R3/R4 dummy's strap
    preamp_ptap 50.6 84.9 51.6 85.9
    rect m1 51.6 85.24 52.28 85.40
    rect m1 [expr {$xR3 + 0.3}] $yt34 [expr {$xR3 + 0.7}] 84.9
    # sp: M3 drain, M4 outer strips; sn: M3 source, M4 middle strip (Metal2 lines)
    rect m2 54.1 [expr {$ysp - 0.15}] 61.25 [expr {$ysp + 0.15}]
    rect m2 53.6 [expr {$ysn - 0.15}] 60.75 [expr {$ysn + 0.15}]
    foreach {xs yl} {54.26 87.65 60.06 87.65 61.08 87.65 53.75 88.25 60.57 88.25} {
        rect m1 [expr {$xs - 0.13}] 86.9 [expr {$xs + 0.13}] [expr {$yl + 0.15}]
        via_pads 1 $xs $yl
    }

    # --- PMOS loads M9/M10 --------------------------------------------------------------
    # 120u = 40 fingers of 3u, four pieces of 10 a device, A B B A A B B A, dummies at the ends
    set yp 90.0
    set xp0 2.0
    preamp_mos xpd_0 sg13_lv_pmos 3 0.3 2 $xp0 $yp bot
    rect m1 [expr {$xp0 + 0.31}] 90.07 [expr {$xp0 + 1.97}] 94.3
    set ppat {A B B A A B B A}
    set t_outn 91.5; set t_outp 92.4
    set na 0; set nb 0
    for {set c 0} {$c < 8} {incr c} {
        set x [expr {$xp0 + 2.28 + 7.72 * $c}]
        if {[lindex $ppat $c] == "A"} {
            set nm xm9_$na; incr na; set td $t_outn
        } else {
            set nm xm10_$nb; incr nb; set td $t_outp
        }
        preamp_mos $nm sg13_lv_pmos 3 0.3 10 $x $yp bot
        for {set s 0} {$s < 11} {incr s} {
            set xs [expr {$x + 0.46 + 0.68 * $s}]
            if {$s % 2 == 0} {
                rect m1 [expr {$xs - 0.13}] 93.2 [expr {$xs + 0.13}] 94.3
            } else {
                via_pads 1 $xs $td
            }
        }
        # gate bar widened for Via1 onto the mid track
        rect m1 [expr {$x + 0.46}] 89.87 [expr {$x + 7.26}] 90.23
        foreach dx {1.5 3.86 6.2} { via_pads 1 [expr {$x + $dx}] $ymid }
    }
    set xpe [expr {$xp0 + 2.28 + 7.72 * 8}]
    preamp_mos xpd_1 sg13_lv_pmos 3 0.3 2 $xpe $yp bot
    rect m1 [expr {$xpe + 0.31}] 85.9 [expr {$xpe + 1.97}] 94.3
    rect m2 [expr {$xp0 + 2.28}] [expr {$ymid - 0.2}] [expr {$xpe - 0.1}] [expr {$ymid + 0.2}]
    rect m2 $xol [expr {$t_outn - 0.2}] [expr {$xpe - 0.5}] [expr {$t_outn + 0.2}]
    rect m2 [expr {$xp0 + 4.0}] [expr {$t_outp - 0.2}] $xor [expr {$t_outp + 0.2}]
    # vdd rail: ntap strip 1 um wide, n-well over the row
    rect nwell 1.6 89.2 [expr {$W - 1.6}] 96.0
    rect nsd 2.0 94.3 [expr {$W - 2.0}] 95.3
    rect nsc 2.25 94.55 [expr {$W - 2.25}] 95.05
    rect m1 2.0 94.3 [expr {$W - 2.0}] 95.3

    # --- outn and outp trunks (Metal3) ----------------------------------------------------
    rect m3 [expr {$xtn - 0.3}] [expr {$t_outn2 - 0.18}] [expr {$xtn + 0.3}] [expr {$t_outn + 0.2}]
    rect m3 [expr {$xtp - 0.3}] [expr {$t_outp2 - 0.18}] [expr {$xtp + 0.3}] [expr {$t_outp + 0.2}]
    via_pads 2 $xtn $t_outn2
    via_pads 2 $xtp $t_outp2
    via_pads 2 $xtn $t_outn
    via_pads 2 $xtp $t_outp

    # --- MIM caps over the R1/R2 block, mirror images: C3 C1 | C2 C4 ----------------------
    set yc 18.0
    foreach {side c1 c3 xt xtrunk tdrop} [list -1 xc1 xc3 $xtn $xol $t_inn 1 xc2 xc4 $xtp $xor $t_inp] {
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
    preamp_label tail m2 3.3 $t_tail
    preamp_label inp m2 3.3 $t_inp
    preamp_label inn m2 [expr {$W - 3.3}] $t_inn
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
