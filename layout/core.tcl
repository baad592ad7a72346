# hodsar drawn core: sampler, preamplifier and latch on IHP SG13G2
# run in build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/core.tcl
# writes CELL.gds for each cell; units are um
# wiring: gates up or down on Metal2, drains on Metal4 drops, Metal3 tracks across

random seed 1
units microns

# --- drawing procs ---------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# wire of width w along a horizontal or vertical centre line
proc wire {layer x1 y1 x2 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
        [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

# one 0.19 um cut; metal around it comes from the wires
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# port label on metal, put on after flattening
proc pin {name layer x1 y1 x2 y2} {
    global PINS
    lappend PINS [list $name $layer $x1 $y1 $x2 $y2]
}

proc label_pins {} {
    global PINS
    foreach p $PINS {
        lassign $p name layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
    set PINS {}
}

# terminal positions of a generated device, from its labels (internal units 0.005 um)
proc labels {def} {
    writeall force $def
    set f [open $def.mag]
    set txt [read $f]
    close $f
    set out {}
    foreach line [split $txt \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lappend out [lindex $line end] [list [expr {[lindex $line 2] / 200.0}] [expr {[lindex $line 3] / 200.0}]]
        }
    }
    return $out
}

# kit generator device, diffusion centre at x y; orient 0 or h (mirrored);
# T(name,D) T(name,S) T(name,G) (nf 1) or T(name,D0) T(name,S1) T(name,D2) T(name,G0) T(name,G1)
proc dev {name type x y orient args} {
    global T
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    set lab [labels $def]
    set d0 [expr {[dict exists $lab D] ? "D" : "D0"}]
    set cy [lindex [dict get $lab $d0] 1]
    set sx [expr {$orient eq "h" ? -1 : 1}]
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent $x [expr {$y - $cy}]
    identify $name
    dict for {k v} $lab {
        set T($name,$k) [list [expr {$x + $sx * [lindex $v 0]}] [expr {$y - $cy + [lindex $v 1]}]]
    }
    if {[dict exists $lab S1]} {
        lassign $T($name,D0) dx dy
        lassign $T($name,S1) s
        set T($name,D2) [list [expr {2 * $s - $dx}] $dy]
    }
}

proc tx {name t} { global T; return [lindex $T($name,$t) 0] }
proc ty {name t} { global T; return [lindex $T($name,$t) 1] }

# gate pad of a device (for the side a stub may grow to)
proc gy {name} {
    global T
    return [lindex [expr {[info exists T($name,G)] ? $T($name,G) : $T($name,G0)}] 1]
}

# drain or source onto a Metal3 track: stub grown away from the gate for the
# minimum areas, via2 and via3 on it, Metal4 drop, via3 on the track;
# own 1: the generator put no via1 there, so one goes 0.2 um out
proc drop {name t yt {v 1} {own 0}} {
    set x [tx $name $t]
    set y [ty $name $t]
    set a [expr {[gy $name] > $y ? -1 : 1}]
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $a * 0.35}]
    wire metal2 $x $y $x [expr {$y + $a * 0.55}]
    if {$own} {
        set y [expr {$y + $a * 0.2}]
        via via1 $x $y
    }
    via via2 $x $y
    via via3 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    wire metal4 $x [expr {$y + ($y > $yt ? 0.05 : -0.05)}] $x [expr {$yt + ($y > $yt ? -0.05 : 0.05)}]
    if {$v} { via via3 $x $yt }
}

# gate pad onto a Metal3 track: Metal1 out of the device, via1, Metal2, via2
proc gdrop {name t yt {v 1}} {
    set x [tx $name $t]
    set y [ty $name $t]
    set d [expr {$yt > $y ? 1 : -1}]
    set yv [expr {$y + $d * 0.45}]
    wire metal1 $x $y $x $yv
    rect metal1 [expr {$x - 0.15}] [expr {$yv - 0.15}] [expr {$x + 0.15}] [expr {$yv + 0.15}]
    via via1 $x $yv
    set lo [expr {min($yv, $yt) - 0.05}]
    set hi [expr {max($yv, $yt) + 0.05}]
    # at least 0.144 um2 of Metal2
    if {$hi - $lo < 0.55} {
        if {$d > 0} { set hi [expr {$lo + 0.55}] } else { set lo [expr {$hi - 0.55}] }
    }
    wire metal2 $x $lo $x $hi
    if {$v} { via via2 $x $yt }
}

# Metal3 track through the x of its terminals
proc track {y args} {
    set lo [tcl::mathfunc::min {*}$args]
    set hi [tcl::mathfunc::max {*}$args]
    wire metal3 [expr {$lo - 0.05}] $y [expr {$hi + 0.05}] $y
}

# source strip down or up to a rail
proc strap {name t yr} {
    set x [tx $name $t]
    rect metal1 [expr {$x - 0.15}] [expr {min([ty $name $t], $yr)}] [expr {$x + 0.15}] [expr {max([ty $name $t], $yr)}]
}

# tap rail, contacts 0.16 high, centre y: p for the substrate (gnd), n for an n-well
proc tap {kind x1 x2 y {hv 1}} {
    set c [expr {$hv ? "hv${kind}sc" : "${kind}sc"}]
    set d [expr {$hv ? "hv${kind}sd" : "${kind}sd"}]
    rect $d [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect $c $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect metal1 [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
}
proc ptap {x1 x2 y {hv 1}} { tap p $x1 $x2 $y $hv }
proc ntap {x1 x2 y {hv 1}} { tap n $x1 $x2 $y $hv }

# --- sampler ---------------------------------------------------------------
# columns: A ctl inverter (m7 over m8), B and C the shifter's halves
# (m3 over m1, m4 over m2), D switch m5, E clear m6; thick oxide except m7.
# NMOS on the gnd rail at y -0.9, PMOS under the rails at y 6.65.

proc draw_sampler {} {
    set yp 5.5
    # tracks between the rows
    set ctl 2.7
    set ctln 3.25
    set gaten 3.8
    set gate 4.35

    # devices: drains of each column's pair on one x
    dev m8 sg13_hv_nmos 0     0.25 0 w 0.5 l 0.45 botc 0 viagate 0 viasrc 0  ;# ctl inverter
    dev m7 sg13_lv_pmos -0.16 $yp  0 w 0.5 l 0.13 topc 0 viagate 0 viasrc 0  ;# ctl inverter, vdd
    dev m3 sg13_hv_pmos 5.2   $yp  0 w 0.3 l 2    topc 0 viagate 0 viasrc 0  ;# shifter load
    dev m1 sg13_hv_nmos 4.425 1.0  0 w 2   l 0.45 botc 0 viagate 0 viasrc 0  ;# shifter pull-down
    dev m4 sg13_hv_pmos 8.2   $yp  0 w 0.3 l 1    topc 0 viagate 0 viasrc 0  ;# shifter load
    dev m2 sg13_hv_nmos 7.925 1.0  0 w 2   l 0.45 botc 0 viagate 0 viasrc 0  ;# shifter pull-down
    dev m5 sg13_hv_nmos 11.2  2.0  0 w 4   l 0.45 botc 0 viagate 0            ;# switch
    dev m6 sg13_hv_nmos 12.7  2.0  0 w 4   l 0.45 botc 0 viagate 0 viasrc 0  ;# clear

    # rails
    ptap -0.6 13.6 -0.9
    ntap 3.7 9.2 6.65
    ntap -0.7 0.4 6.65 0
    rect nwell 3.0 4.7 9.9 7.45
    rect nwell -1.1 4.7 0.8 7.45
    foreach {d t} {m8 S m1 S m2 S m6 S} { strap $d $t -0.9 }
    foreach {d t} {m7 S m3 S m4 S} { strap $d $t 6.65 }

    # ctl: inverter gates and m2
    gdrop m8 G $ctl
    gdrop m7 G $ctl 0
    gdrop m2 G $ctl
    track $ctl [tx m8 G] [tx m2 G]
    # ctl_n: inverter drains and m1
    drop m8 D $ctln
    drop m7 D $ctln 0
    gdrop m1 G $ctln
    track $ctln [tx m8 D] [tx m1 G]
    # gate_n: m2 and m4 drains, m3 gate
    drop m2 D $gaten
    drop m4 D $gaten
    gdrop m3 G $gaten
    track $gaten [tx m3 G] [tx m2 D]
    # gate: m1 and m3 drains, m4 and switch gates
    drop m1 D $gate
    drop m3 D $gate
    gdrop m4 G $gate
    gdrop m5 G $gate
    track $gate [tx m3 D] [tx m5 G]

    # out: switch source to clear drain on Metal1, in and out up to Metal3
    rect metal1 [expr {[tx m5 S] - 0.15}] 0.5 [expr {[tx m6 D] + 0.15}] 3.5
    foreach {d t} {m5 D m5 S} {
        set x [tx $d $t]
        via via2 $x 2.0
        rect metal3 [expr {$x - 0.1}] 1.0 [expr {$x + 0.1}] 3.0
    }
    # clr: clear gate up to Metal3
    set yc 4.9
    gdrop m6 G $yc
    set x [tx m6 G]
    rect metal3 [expr {$x - 0.25}] [expr {$yc - 0.15}] [expr {$x + 0.25}] [expr {$yc + 0.15}]

    # ports
    set x [tx m5 D]
    pin in metal3 [expr {$x - 0.1}] 1.0 [expr {$x + 0.1}] 3.0
    set x [tx m5 S]
    pin out metal3 [expr {$x - 0.1}] 1.0 [expr {$x + 0.1}] 3.0
    set x [tx m6 G]
    pin clr metal3 [expr {$x - 0.25}] [expr {$yc - 0.15}] [expr {$x + 0.25}] [expr {$yc + 0.15}]
    pin ctl metal3 1.0 [expr {$ctl - 0.1}] 2.0 [expr {$ctl + 0.1}]
    pin gnd metal1 1.0 -1.05 2.0 -0.75
    pin vddh metal1 5.0 6.5 6.0 6.8
    pin vdd metal1 -0.6 6.5 0.3 6.8
}

# --- latch -----------------------------------------------------------------
# StrongARM, mirrored about x = 0: left half inp da xa ya qb, right half
# inn db xb yb q; tail device m1 on the axis. NMOS on the gnd rail at y -0.9,
# PMOS under the vdd rail at y 13.5. Between the rows two bands of Metal3
# tracks, a lower one for NMOS terminals and an upper one for PMOS terminals,
# joined by Metal4 links past the ends, so no drop crosses another.
# Each half's tracks stay over that half, at the same heights on both sides:
# its own nets (in d x y o) and the other half's x and o (xo oo), which
# change sides at the axis (proc cross). clk and tail alone span the axis.

# track heights by role
array set TY {
    L:clk 1.9 L:tail 2.75 L:in 3.3 L:d 3.85 L:x 4.4 L:xo 4.95 L:y 5.5 L:o 6.05 L:oo 6.6
    U:o 7.4 U:oo 7.95 U:xo 8.5 U:x 9.05 U:y 9.6 U:clk 10.15 U:d 10.7
}
# role of each net in the half drawn (S -1 left, 1 right, 0 the axis)
array set ROLE {
    -1,inp in -1,da d -1,xa x -1,xb xo -1,ya y -1,qb o -1,q oo
    1,inn in 1,db d 1,xb x 1,xa xo 1,yb y 1,q o 1,qb oo
}

# track of a net (band:net) in the half drawn: key band:role, and its side
proc tkey {key} {
    global S ROLE
    lassign [split $key :] b net
    if {$net eq "tail"} { return [list $b:$net 0] }
    if {$net eq "clk"} { return [list $b:$net $S] }
    return [list $b:$ROLE($S,$net) $S]
}

# terminal onto a track, and the track's reach
proc dn {name t key {own 0}} {
    global TY TX
    lassign [tkey $key] k s
    drop $name $t $TY($k) 1 $own
    lappend TX($k,$s) [tx $name $t]
}
proc gn {name t key} {
    global TY TX
    lassign [tkey $key] k s
    gdrop $name $t $TY($k)
    lappend TX($k,$s) [tx $name $t]
}

# lower track to upper track of one net
proc link {net x} {
    global TY TX
    lassign [tkey L:$net] kl s
    lassign [tkey U:$net] ku
    via via3 $x $TY($kl)
    via via3 $x $TY($ku)
    wire metal4 $x [expr {$TY($kl) - 0.05}] $x [expr {$TY($ku) + 0.05}]
    lappend TX($kl,$s) $x
    lappend TX($ku,$s) $x
}

# the x (or o) nets change sides at the axis: the net of side s4 goes over
# on Metal4 from its own track (role r) to the other side's track (role ro),
# the other net along the mirror path on Metal3; the band's other crossing
# takes the other net on Metal4, so each net has one of each
proc cross {b r ro s4} {
    global TY TX
    set c 0.8
    set d 0.25
    set y1 $TY($b:$r)
    set y2 $TY($b:$ro)
    # Metal4 net
    via via3 [expr {$s4 * $c}] $y1
    via via3 [expr {-$s4 * $c}] $y2
    set e [expr {$c + 0.05}]
    wire metal4 [expr {$s4 * $e}] $y1 [expr {-$s4 * $d}] $y1
    wire metal4 [expr {-$s4 * $d}] $y1 [expr {-$s4 * $d}] $y2
    wire metal4 [expr {-$s4 * $d}] $y2 [expr {-$s4 * $e}] $y2
    lappend TX($b:$r,$s4) [expr {$s4 * $c}]
    lappend TX($b:$ro,[expr {-$s4}]) [expr {-$s4 * $c}]
    # Metal3 net, the mirror path
    wire metal3 [expr {$s4 * $d}] $y1 [expr {$s4 * $d}] $y2
    lappend TX($b:$r,[expr {-$s4}]) [expr {$s4 * $d}]
    lappend TX($b:$ro,$s4) [expr {$s4 * $d}]
}

# one half: s = 1 right, -1 left
proc latch_half {s} {
    global S TY
    set S $s
    if {$s > 0} {
        lassign {m3 m5 m15 m18 m19 m11 m9 m7 m14 m16 m17} n2 n4 n13 n22 n23 p10 p8 p6 p12 p20 p21
        lassign {inn db xb xa yb q qb 0} in d x xo y o oo or
    } else {
        lassign {m2 m4 m13 m22 m23 m10 m8 m6 m12 m20 m21} n2 n4 n13 n22 n23 p10 p8 p6 p12 p20 p21
        lassign {inp da xa xb ya qb q h} in d x xo y o oo or
    }
    # NMOS, bottoms on y 0
    dev $n2  sg13_lv_nmos [expr {$s * 1.65}] 0.75 $or w 1.5 l 0.2  nf 2 botc 0 viagate 0  ;# input pair
    dev $n4  sg13_lv_nmos [expr {$s * 3.65}] 0.5  $or w 1.0 l 0.2  nf 2 botc 0 viagate 0  ;# cross-coupled
    dev $n13 sg13_lv_nmos [expr {$s * 5.3}]  0.15 $or w 0.3 l 0.13 botc 0 viagate 0 viasrc 0 viadrn 0  ;# inverter
    dev $n22 sg13_lv_nmos [expr {$s * 6.65}] 0.15 $or w 0.3 l 0.13 botc 0 viagate 0 viasrc 0 viadrn 0  ;# NOR
    dev $n23 sg13_lv_nmos [expr {$s * 8.0}]  0.15 $or w 0.3 l 0.13 botc 0 viagate 0 viasrc 0 viadrn 0  ;# NOR
    # PMOS, bottoms on y 11.6
    dev $p10 sg13_lv_pmos [expr {$s * 0.9}]  11.85 $or w 0.5 l 0.13 topc 0 viagate 0 viasrc 0  ;# reset of d
    dev $p8  sg13_lv_pmos [expr {$s * 2.25}] 11.85 $or w 0.5 l 0.13 topc 0 viagate 0 viasrc 0  ;# reset of x
    dev $p6  sg13_lv_pmos [expr {$s * 3.6}]  12.1  $or w 1.0 l 0.2  topc 0 viagate 0 viasrc 0  ;# cross-coupled
    dev $p12 sg13_lv_pmos [expr {$s * 5.05}] 11.85 $or w 0.5 l 0.3  topc 0 viagate 0 viasrc 0  ;# inverter
    dev $p20 sg13_lv_pmos [expr {$s * 6.55}] 12.1  $or w 1.0 l 0.3  topc 0 viagate 0 viasrc 0 viadrn 0  ;# NOR, vdd side
    dev $p21 sg13_lv_pmos [expr {$s * 8.05}] 12.1  $or w 1.0 l 0.3  topc 0 viagate 0 viadrn 0  ;# NOR, output side

    # input pair and cross-coupled NMOS
    foreach t {D0 D2} { dn $n2 $t L:$d }
    dn $n2 S1 L:tail
    foreach t {G0 G1} { gn $n2 $t L:$in }
    foreach t {D0 D2} { dn $n4 $t L:$x }
    dn $n4 S1 L:$d
    foreach t {G0 G1} { gn $n4 $t L:$xo }
    # reset and cross-coupled PMOS
    dn $p10 D U:$d
    gn $p10 G U:clk
    # clk down to the tail device, beside the crossings
    wire metal2 [tx $p10 G] $TY(L:clk) [tx $p10 G] $TY(U:clk)
    dn $p8 D U:$x
    gn $p8 G U:clk
    dn $p6 D U:$x
    gn $p6 G U:$xo
    # output inverter
    dn $n13 D L:$y 1
    gn $n13 G L:$x
    dn $p12 D U:$y
    gn $p12 G U:$x
    # NOR of the set-reset latch; series PMOS joined on Metal1
    dn $n22 D L:$o 1
    gn $n22 G L:$y
    dn $n23 D L:$o 1
    gn $n23 G L:$oo
    gn $p20 G U:$y
    gn $p21 G U:$oo
    dn $p21 S U:$o
    set y0 [ty $p20 S]
    rect metal1 [expr {min([tx $p20 S], [tx $p21 D]) - 0.15}] [expr {$y0 - 0.3}] \
        [expr {max([tx $p20 S], [tx $p21 D]) + 0.15}] [expr {$y0 + 0.3}]
    # rails
    foreach m [list $n13 $n22 $n23] { strap $m S -0.9 }
    foreach m [list $p10 $p8 $p6 $p12] { strap $m S 13.5 }
    strap $p20 D 13.5
    # links past the end
    link $d [expr {$s * 9.3}]
    link $x [expr {$s * 9.85}]
    link $y [expr {$s * 10.4}]
    link $o [expr {$s * 10.95}]
}

proc draw_latch {} {
    global TY TX S
    array unset TX
    # tail device on the axis, gate (clk) out to both halves on Metal2
    set S 0
    dev m1 sg13_lv_nmos 0 0.5 0 w 1.0 l 0.13 botc 0 viagate 0 viasrc 0  ;# tail
    dn m1 D L:tail
    gdrop m1 G $TY(L:clk) 0
    strap m1 S -0.9
    # the tail drop's mirror image above the source, so tail sees both
    # halves alike; no via1 onto the source's Metal1
    set x [expr {-[tx m1 D]}]
    set y [ty m1 D]
    wire metal2 $x [expr {$y + 0.05}] $x [expr {$y - 0.55}]
    via via2 $x $y
    via via3 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    wire metal4 $x [expr {$y - 0.05}] $x [expr {$TY(L:tail) + 0.05}]
    via via3 $x $TY(L:tail)
    lappend TX(L:tail,0) $x
    latch_half 1
    latch_half -1
    wire metal2 [tx m10 G] $TY(L:clk) [tx m11 G] $TY(L:clk)
    # x and o change sides; each net once on Metal4, once on Metal3
    cross L x xo -1
    cross U x xo 1
    cross L o oo 1
    cross U o oo -1
    foreach key [array names TX] {
        lassign [split $key ,] k s
        track $TY($k) {*}$TX($key)
    }
    ptap -8.6 8.6 -0.9 0
    ntap -8.6 8.6 13.5 0
    rect nwell -9.0 11.0 9.0 14.0
    # ports
    foreach {net key x} {inp L:in -1.65 inn L:in 1.65 q U:o 5.0 qb U:o -5.0} {
        set y $TY($key)
        pin $net metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
    pin clk metal2 -0.15 [expr {$TY(L:clk) - 0.1}] 0.15 [expr {$TY(L:clk) + 0.1}]
    pin gnd metal1 -1.0 -1.05 1.0 -0.75
    pin vdd metal1 -1.0 13.35 1.0 13.65
}

# --- preamp ----------------------------------------------------------------
# preamp: self-cascoded NMOS pair, PMOS current-source loads, rppd loads and fast legs, MIM caps.
# Floorplan, bottom to top: gnd rail; M1/M2 row; gate tracks; M7/M8 row; rppd row (R1/R2, R3/R4);
# transmission gate and hi inverter; M9/M10 row; vdd rail. MIM caps sit over the R1/R2 block.
# Trunks: outn on the left edge, outp on the right edge (Metal3).

# one via with its two metal pads, centred on (x, y)
proc preamp_via {n x y} {
    set lo [list m1 m2 m3 m4 m5]
    set a [expr {$x - 0.15}]; set b [expr {$y - 0.15}]
    set c [expr {$x + 0.15}]; set d [expr {$y + 0.15}]
    rect [lindex $lo [expr {$n - 1}]] $a $b $c $d
    rect m[expr {$n + 1}] $a $b $c $d
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal n1 up to metal n2; the landings between get 0.4 um pads (min. area 0.144 um2)
proc preamp_stack {n1 n2 x y} {
    for {set n $n1} {$n < $n2} {incr n} { preamp_via $n $x $y }
    for {set n [expr {$n1 + 1}]} {$n < $n2} {incr n} {
        rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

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
        preamp_via 1 $xa $yb
        preamp_via 1 $xb $yb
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
            preamp_via 1 $xa $yt
            preamp_via 1 $xb $yt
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
            if {$s % 2 == 0} {preamp_via 1 $xs $t_tail} else {preamp_via 1 $xs $d1}
            # row 2: outer strips outn/outp, inner strips an/ap
            set xs [expr {$x2 + 0.15 + 0.88 * $s}]
            if {$s % 2 == 0} {preamp_via 1 $xs $d2} else {preamp_via 1 $xs $s2}
        }
        # gate strap joining both rows' gate bars, on its gate track
        set xc [expr {$cx + 2.21}]
        rect m1 [expr {$xc - 0.25}] 4.42 [expr {$xc + 0.25}] 6.13
        preamp_via 1 $xc $tg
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
    preamp_via 2 $xan $t_an1
    preamp_via 2 $xan $t_an2
    rect m3 [expr {$xap - 0.25}] [expr {$t_ap1 - 0.2}] [expr {$xap + 0.25}] [expr {$t_ap2 + 0.18}]
    preamp_via 2 $xap $t_ap1
    preamp_via 2 $xap $t_ap2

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
    preamp_stack 1 3 $xa5 $yt5
    rect m3 [expr {$xa5 - 0.15}] [expr {$yr5 - 0.2}] [expr {$xan + 0.25}] [expr {$yr5 + 0.2}]
    rect m3 [expr {$xa5 - 0.15}] $yr5 [expr {$xa5 + 0.15}] $yt5
    rect m3 [expr {$xan - 0.25}] $yr5 [expr {$xan + 0.25}] $t_an1
    preamp_stack 1 3 $xb5 $yt5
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
        preamp_via 1 $xj $yt12
        rect m2 [expr {$xj - 0.15}] $yt12 [expr {$xj + 0.15}] $yrun
        preamp_via 2 $xj $yrun
        rect m3 [expr {min($xj, $xt)}] [expr {$yrun - 0.2}] [expr {max($xj, $xt)}] [expr {$yrun + 0.2}]
    }
    # mid: Metal2 from both mid heads up to the loads' gate track
    set ymid 90.05
    foreach xj [list $xj1 $xj19] {
        preamp_via 1 $xj $yt12
        rect m2 [expr {$xj - 0.15}] $yt12 [expr {$xj + 0.15}] $ymid
    }
    # R3 (A) outn .. sn, R4 (B) sp .. outp; heads: j0 outn, j1 sp, j2 outp, j3 sn
    set xk0 [expr {$xR3 + 1.88 + 0.5}]
    set xk1 [expr {$xk0 + 1.88}]; set xk2 [expr {$xk0 + 2 * 1.88}]; set xk3 [expr {$xk0 + 3 * 1.88}]
    preamp_stack 1 4 $xk0 $yt34
    rect m4 $xol [expr {$yt34 - 0.2}] $xk0 [expr {$yt34 + 0.2}]
    preamp_stack 1 4 $xk2 $yt34
    rect m4 $xk2 [expr {$yt34 - 0.2}] $xor [expr {$yt34 + 0.2}]
    preamp_stack 3 4 $xtn $yt34
    preamp_stack 3 4 $xtp $yt34
    set ysp 87.65; set ysn 88.25
    preamp_stack 1 3 $xk1 $yt34
    rect m3 [expr {$xk1 - 0.15}] $yt34 [expr {$xk1 + 0.15}] $ysp
    preamp_via 2 $xk1 $ysp
    preamp_stack 1 3 $xk3 $yt34
    rect m3 [expr {$xk3 - 0.15}] $yt34 [expr {$xk3 + 0.15}] $ysn
    preamp_via 2 $xk3 $ysn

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
    preamp_via 1 52.66 85.55
    preamp_via 1 57.66 85.55
    rect m2 52.51 85.40 60.72 85.70
    rect m1 60.06 84.70 61.08 85.03
    preamp_via 1 60.57 84.87
    rect m2 60.42 84.72 60.72 85.70
    # vdd to M5's source, from the right load dummy
    rect m1 58.04 85.24 58.30 86.30
    preamp_via 1 58.17 86.15
    rect m2 58.02 86.0 67.15 86.3
    preamp_via 1 67.0 86.15
    # gnd to M6's source: ptap beside it, joined to the R3/R4 dummy's strap
    preamp_ptap 50.6 84.9 51.6 85.9
    rect m1 51.6 85.24 52.28 85.40
    rect m1 [expr {$xR3 + 0.3}] $yt34 [expr {$xR3 + 0.7}] 84.9
    # sp: M3 drain, M4 outer strips; sn: M3 source, M4 middle strip (Metal2 lines)
    rect m2 54.1 [expr {$ysp - 0.15}] 61.25 [expr {$ysp + 0.15}]
    rect m2 53.6 [expr {$ysn - 0.15}] 60.75 [expr {$ysn + 0.15}]
    foreach {xs yl} {54.26 87.65 60.06 87.65 61.08 87.65 53.75 88.25 60.57 88.25} {
        rect m1 [expr {$xs - 0.13}] 86.9 [expr {$xs + 0.13}] [expr {$yl + 0.15}]
        preamp_via 1 $xs $yl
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
                preamp_via 1 $xs $td
            }
        }
        # gate bar widened for Via1 onto the mid track
        rect m1 [expr {$x + 0.46}] 89.87 [expr {$x + 7.26}] 90.23
        foreach dx {1.5 3.86 6.2} { preamp_via 1 [expr {$x + $dx}] $ymid }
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
    preamp_via 2 $xtn $t_outn2
    preamp_via 2 $xtp $t_outp2
    preamp_via 2 $xtn $t_outn
    preamp_via 2 $xtp $t_outp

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
        preamp_stack 3 5 $xt $yc
        # C1/C2 top plate (outn/outp) to that Metal5
        rect m6 [expr {min($xland, $x1)}] [expr {$yc - 1.0}] [expr {max($xland, $x1)}] [expr {$yc + 1.0}]
        preamp_tv1 $xland $yc
        # C1/C2 bottom plate to gnd (the rppd ptap strip)
        rect m5 [expr {$x1 - 1.0}] 11.8 [expr {$x1 + 1.0}] [expr {$yc - 2.0}]
        preamp_stack 4 5 $x1 12.5
        rect m4 [expr {$x1 - 0.15}] 10.0 [expr {$x1 + 0.15}] 12.5
        preamp_stack 1 4 $x1 10.0
        # C3/C4 top plate down to its input track (inn/inp)
        rect m6 [expr {$x3 - 1.0}] 11.5 [expr {$x3 + 1.0}] $yc
        preamp_tv1 $x3 12.5
        preamp_stack 4 5 $x3 12.5
        rect m4 [expr {$x3 - 0.15}] $tdrop [expr {$x3 + 0.15}] 12.5
        preamp_stack 2 4 $x3 $tdrop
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

# Magic writes rppd without EXTBlock (111/0): add it over each rppd cell's pSD, as the kit's PCell draws it.
proc preamp_extblock {gds} {
    set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
psd, eb = ly.layer(14, 0), ly.layer(111, 0)
for c in ly.each_cell():
    if c.name.startswith("rppd"):
        c.shapes(eb).insert(db.Region(c.shapes(psd)).merged())
ly.write(sys.argv[1])
}
    if {[info exists ::env(PYTHON_EXE)]} {set exe $::env(PYTHON_EXE)} else {set exe python3}
    exec $exe -c $py $gds
}


# --- main: each cell drawn with its devices as subcells, then flattened so
# that the thick-oxide marker is one shape, and written as GDS ---------------

set PINS {}
set cells {sampler latch}
foreach cell $cells {
    load ${cell}_dev -silent
    draw_$cell
    select top cell
    flatten -nolabels $cell
    load $cell
    label_pins
    gds write $cell.gds
}

# the preamp keeps its rppd subcells, on which the last step adds EXTBlock
draw_preamp
gds write preamp.gds
preamp_extblock preamp.gds
quit -noprompt
