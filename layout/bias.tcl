# hodsar bias: switched tail mirror with kicked gate; writes bias.gds
source [file join [file dirname [info script]] draw.tcl]

# Floorplan, bottom to top: gnd rail; source switches (lower row M22 M23 M24 on
# gnd, upper row M12 M13 M14, joined strip to strip); mirror block (two rows of
# 2-finger 0.2u/1u units, common centroid, dummies at the ends, Metal2 tracks
# between the rows); gnd rail; logic NMOS, Metal3 tracks, logic PMOS, vdd rail.
# C1 sits at the upper left, its top plate (gate) on TopMetal1 to the gate
# vertical beside it. Metal3 verticals join the blocks and turn to Metal4
# before the logic's tracks.

# mirror units: R reference (M6), A standard (M8), B fast (M9); D dummy
array set MNET {R {ibias s1} A {tail s8} B {tail s9}}
array set MDEV {R m6 A m8 B m9}
# lower row from the left; the upper row runs reversed, so each device's
# centroid is the block's centre
set MROW1 {D B B B A B B B R B B B B A B B B D}

# y of every level
array set Y {
    rail0 0 c1 1.0 sgnd 1.6 st 2.2 ss 2.8 c2 3.4
    rail1 4.45 cm1 5.7 cm2 12.43 rail2 13.7
    ln 14.7 lt0 16.1 pb 23.7 vdd 25.3
}
# mirror tracks: lower row's from the row up, upper row's from the row down
set MT1 {tail s9 s8 s1 ibias}
set MT2 {tail s9 s8 s1 ibias}
# switch gates: lower and upper device of each pair, and the net of their gates
set SWG {m24 m14 hien m23 m13 en}
# logic tracks from the bottom
set LT {gate kick en hien enb cut c25 ibias tail hi hib nor}

proc ltrack {net} {
    global LT Y
    return [expr {$Y(lt0) + 0.55 * [lsearch -exact $LT $net]}]
}
proc mtrack {row net} {
    global MT1 MT2 Y
    if {$row == 1} {
        return [expr {$Y(cm1) + 0.68 + 0.6 * [lsearch -exact $MT1 $net]}]
    }
    return [expr {$Y(cm2) - 0.65 - 0.6 * [lsearch -exact $MT2 $net]}]
}

# horizontal Metal2 or Metal3 track over its x list
proc htrack {layer y xs} {
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    rect $layer [expr {$lo - 0.15}] [expr {$y - 0.15}] [expr {$hi + 0.15}] [expr {$y + 0.15}]
}

# Metal1 strip from a contact to a Metal2 track, via1 on the track
proc stripto {x yc yt} {
    rect metal1 [expr {$x - 0.13}] [expr {min($yc, $yt)}] [expr {$x + 0.13}] [expr {max($yc, $yt)}]
    via_pads 1 $x $yt
}

# Metal3 vertical, 0.3 wide
proc vert {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Metal3 vertical turned to Metal4 at y0, up to a logic track at y1
proc rise {x y0 y1} {
    via_pads 3 $x $y0
    rect metal4 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
    via_pads 3 $x $y1
}

# --- source switches -------------------------------------------------------------------
# Each mirror device's source switch pair, 0.3u/0.13u fingers as its units: lower
# device on gnd (even strips) and t (odd), upper on s (even) and t (odd); the
# odd strips run straight up from one row to the other, across the t track.
proc switches {} {
    global Y SW
    set x 2.0
    foreach {lo up nf} {m24 m14 52 m23 m13 8 m22 m12 4} {
        set xc [expr {$x + $nf * 0.255}]
        dev $lo sg13_lv_nmos $xc $Y(c1) 0 w 0.3 l 0.13 nf $nf conn_gates 1 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0
        dev $up sg13_lv_nmos $xc $Y(c2) 0 w 0.3 l 0.13 nf $nf conn_gates 1 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0
        set xs [strips $lo $nf]
        if {abs([lindex $xs 0] - $x) > 0.01 || abs([lindex $xs 1] - $x - 0.51) > 0.01} {
            error "switch $lo: strips at [lrange $xs 0 1], not $x with pitch 0.51"
        }
        set SW($lo) $xs
        set k 0
        foreach xs1 $xs {
            if {$k % 2} {
                rect metal1 [expr {$xs1 - 0.13}] $Y(c1) [expr {$xs1 + 0.13}] $Y(c2)
                via_pads 1 $xs1 $Y(st)
            } else {
                stripto $xs1 $Y(c1) $Y(sgnd)
                stripto $xs1 $Y(c2) $Y(ss)
                lappend SW(gnd) $xs1
            }
            incr k
        }
        htrack metal2 $Y(ss) $xs
        htrack metal2 $Y(st) [lrange $xs 1 end-1]
        set x [expr {[lindex $xs end] + 0.9}]
    }
    # en bars of M23, M22 (lower) and M13, M12 (upper) joined
    foreach {a b} {m23 m22 m13 m12} {
        set y [ty $a G]
        rect metal1 [tx $a D0] [expr {$y - 0.08}] [lindex [strips $b 4] end] [expr {$y + 0.08}]
    }
}

# --- mirror ----------------------------------------------------------------------------
# one row of units: row 1 gates down, strips up; row 2 gates up, strips down
proc mirror_row {row pat} {
    global Y MNET MTX GX
    set yc [expr {$row == 1 ? $Y(cm1) : $Y(cm2)}]
    set n 0
    set xg {}
    for {set c 0} {$c < [llength $pat]} {incr c} {
        set k [lindex $pat $c]
        set x [expr {2.0 + 3.6 * $c}]
        set nm u${row}_$c
        if {$k eq "D"} {
            # dummy: gate toward the tracks, every terminal on gnd by one Metal1 sheet
            set gb [expr {$row == 1 ? {topc 1 botc 0} : {topc 0 botc 1}}]
            dev $nm sg13_lv_nmos $x $yc 0 w 0.2 l 1 nf 2 conn_gates 1 {*}$gb viasrc 0 viadrn 0 viagate 0
            set yg [ty $nm G]
            if {$row == 1} {
                rect metal1 [expr {$x - 1.59}] $Y(rail1) [expr {$x + 1.59}] [expr {$yg + 0.08}]
            } else {
                rect metal1 [expr {$x - 1.59}] [expr {$yg - 0.08}] [expr {$x + 1.59}] $Y(rail2)
            }
            continue
        }
        # the kit's gate bar comes 0.16 um from the strips: each finger's own contact instead,
        # tabs out to a gate line
        set gb [expr {$row == 1 ? {topc 0 botc 1} : {topc 1 botc 0}}]
        dev $nm sg13_lv_nmos $x $yc 0 w 0.2 l 1 nf 2 {*}$gb viasrc 0 viadrn 0 viagate 0
        set s [expr {$row == 1 ? -1 : 1}]
        foreach t {G0 G1} {
            set x1 [tx $nm $t]
            set y1 [ty $nm $t]
            set Y(g$row) [expr {$y1 + $s * 0.45}]
            rect metal1 [expr {$x1 - 0.2}] [expr {min($y1, $Y(g$row))}] [expr {$x1 + 0.2}] [expr {max($y1, $Y(g$row))}]
            lappend xg $x1
        }
        set GX($row,$c) [tx $nm G1]
        lassign $MNET($k) dnet snet
        foreach t {D0 S1 D2} {
            set net [expr {$t eq "S1" ? $snet : $dnet}]
            set yt [mtrack $row $net]
            stripto [tx $nm $t] $yc $yt
            lappend MTX($row,$net) [tx $nm $t]
        }
    }
    # gate line under (row 1) or over (row 2) the units
    set y $Y(g$row)
    rect metal1 [expr {[tcl::mathfunc::min {*}$xg] - 0.2}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xg] + 0.2}] [expr {$y + 0.1}]
}

# --- logic -----------------------------------------------------------------------------
# NMOS: gate contact up, source strap to the gnd rail; PMOS: gate contact down,
# source strap to the vdd rail. Every other terminal onto its Metal3 track.
proc lconn {name t net} {
    global LTX
    if {$t eq "G"} {
        gdrop $name G [ltrack $net]
    } else {
        drop $name $t [ltrack $net] 1 1
    }
    lappend LTX($net) [tx $name $t]
}

proc logic {} {
    global Y LTX LX
    # name w l d g s
    set x 39.6
    foreach {nm w l d g s} {
        m2  0.15 0.13 enb  en   gnd
        m4  0.5  0.13 kick enb  gnd
        m5  0.3  0.13 ibias en  cut
        m15 0.3  0.13 cut  en   gate
        m7  0.3  0.13 gate enb  gnd
        m17 0.15 0.13 hib  hi   gnd
        m20 0.15 0.13 hien hib  gnd
        m21 0.15 0.13 hien enb  gnd
        m25 0.15 4    tail enb  c25
        m26 0.15 1    c25  c25  gnd
    } {
        set x [expr {$x + $l / 2.0}]
        dev $nm sg13_lv_nmos $x [expr {$Y(ln) + max($w, 0.3) / 2.0 - 0.15}] 0 w $w l $l topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0
        lconn $nm D $d
        lconn $nm G $g
        if {$s eq "gnd"} { strap $nm S $Y(rail2) } else { lconn $nm S $s }
        set x [expr {$x + $l / 2.0 + 1.35}]
    }
    set LX(n) $x
    set x [expr {$x + 0.4}]
    foreach {nm w l d g s} {
        m1  0.3 0.5 enb  en   vdd
        m3  1.0 0.5 kick enb  vdd
        m16 0.3 0.5 hib  hi   vdd
        m18 0.6 0.5 nor  hib  vdd
        m19 0.6 0.5 hien enb  nor
    } {
        set x [expr {$x + $l / 2.0}]
        dev $nm sg13_lv_pmos $x [expr {$Y(pb) + $w / 2.0}] 0 w $w l $l topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0
        lconn $nm D $d
        lconn $nm G $g
        if {$s eq "vdd"} { strap $nm S $Y(vdd) } else { lconn $nm S $s }
        set x [expr {$x + $l / 2.0 + 1.45}]
    }
    set LX(p) $x
}

proc draw_bias {} {
    global Y SW MTX GX LTX LX MROW1 SWG
    array unset MTX
    array unset LTX
    array unset SW
    switches
    mirror_row 1 $MROW1
    mirror_row 2 [lreverse $MROW1]
    logic

    # verticals: x of each
    set x24 $SW(m24)
    set x23 $SW(m23)
    set x22 $SW(m22)
    set VX(s9)   [expr {[lindex $x24 30] + 0.255}]
    set VX(m24)  [expr {[lindex $x24 51] + 0.255}]
    set VX(s8)   [expr {[lindex $x23 0] + 0.255}]
    set VX(m23)  [expr {[lindex $x23 6] + 0.255}]
    set VX(s1)   [expr {[lindex $x22 2] + 0.255}]
    set VX(tail)  [expr {[lindex $x22 end] + 0.8}]
    set VX(ibias) [expr {$VX(tail) + 0.6}]
    set VX(gate) $GX(1,3)

    # switch gates: M24/M14 and M23+M22/M13+M12, up to their nets' tracks in the logic
    foreach {lo up net} $SWG {
        set x $VX($lo)
        via_stack 1 3 $x [expr {[ty $lo G] - 0.07}]
        via_stack 1 3 $x [expr {[ty $up G] + 0.07}]
        vert $x [expr {[ty $lo G] - 0.07}] $Y(rail2)
        rise $x $Y(rail2) [ltrack $net]
        lappend LTX($net) $x
    }
    # mirror sources down to the switches' upper tracks
    foreach net {s9 s8 s1} {
        set x $VX($net)
        via_pads 2 $x $Y(ss)
        vert $x $Y(ss) [mtrack 2 $net]
        via_pads 2 $x [mtrack 1 $net]
        via_pads 2 $x [mtrack 2 $net]
        lappend MTX(1,$net) $x
        lappend MTX(2,$net) $x
    }
    # tail and ibias from both rows' tracks up to the logic
    foreach net {tail ibias} {
        set x $VX($net)
        via_pads 2 $x [mtrack 1 $net]
        via_pads 2 $x [mtrack 2 $net]
        vert $x [mtrack 1 $net] $Y(rail2)
        rise $x $Y(rail2) [ltrack $net]
        lappend MTX(1,$net) $x
        lappend MTX(2,$net) $x
        lappend LTX($net) $x
    }
    foreach key [array names MTX] {
        lassign [split $key ,] row net
        htrack metal2 [mtrack $row $net] $MTX($key)
    }

    # gate: both rows' gate lines, the logic's gate track and C1's top plate
    set x $VX(gate)
    via_stack 1 3 $x $Y(g1)
    via_stack 1 3 $x $Y(g2)
    vert $x $Y(g1) $Y(rail2)
    # C1, 9.8 um square, bottom plate (kick) on Metal5, left of the gate vertical
    set yc 20.0
    set xc 6.0
    box ${xc}um ${yc}um ${xc}um ${yc}um
    magic::gencell sg13g2::cap_cmim c1 w 9.8 l 9.8
    select cell c1
    set bb [box values]
    move e [expr {$xc - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]um
    move n [expr {$yc - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]um
    select clear
    rise $x $Y(rail2) [ltrack gate]
    lappend LTX(gate) $x
    # on up to Metal5 beside C1, TopVia1, TopMetal1 over to its top plate
    rect metal4 [expr {$x - 0.15}] [ltrack gate] [expr {$x + 0.15}] [expr {$yc + 0.15}]
    via_pads 4 $x $yc
    rect m5 [expr {$x - 0.8}] [expr {$yc - 0.8}] [expr {$x + 0.8}] [expr {$yc + 0.8}]
    rect m6 [expr {$x - 1.0}] [expr {$yc - 1.0}] [expr {$x + 1.0}] [expr {$yc + 1.0}]
    rect via5 [expr {$x - 0.5}] [expr {$yc - 0.5}] [expr {$x + 0.5}] [expr {$yc + 0.5}]
    rect m6 $xc [expr {$yc - 1.0}] $x [expr {$yc + 1.0}]
    # kick: its track to the bottom plate's right margin
    set xk [expr {$xc + 5.2}]
    via_stack 3 5 $xk [ltrack kick]
    lappend LTX(kick) $xk

    foreach net [array names LTX] {
        htrack metal3 [ltrack $net] $LTX($net)
    }
    # switches' gnd track to the left strap
    lappend SW(gnd) -0.4
    htrack metal2 $Y(sgnd) $SW(gnd)
    via_pads 1 -0.4 $Y(sgnd)

    # rails and wells
    set xr [expr {2.0 + 3.6 * 17 + 1.8}]
    ptap -0.6 $xr $Y(rail0) 0
    ptap -0.6 $xr $Y(rail1) 0
    ptap -0.6 $xr $Y(rail2) 0
    rect metal1 -0.6 -0.15 -0.2 [expr {$Y(rail2) + 0.15}]
    set xp0 [expr {$LX(n) + 0.2}]
    set xp1 [expr {$LX(p) - 1.0}]
    ntap $xp0 $xp1 $Y(vdd) 0
    rect nwell [expr {$xp0 - 0.5}] [expr {$Y(pb) - 0.7}] [expr {$xp1 + 0.5}] [expr {$Y(vdd) + 0.5}]

    # ports
    foreach net {en hi tail ibias} {
        set y [ltrack $net]
        set x [tcl::mathfunc::min {*}$LTX($net)]
        pin $net metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
    pin gnd metal1 0.5 -0.15 1.5 0.15
    pin vdd metal1 $xp0 [expr {$Y(vdd) - 0.15}] [expr {$xp0 + 1.0}] [expr {$Y(vdd) + 0.15}]
}

write_flat bias
quit -noprompt
