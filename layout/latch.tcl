# hodsar latch: StrongARM with SR latch; writes latch.gds
source [file join [file dirname [info script]] draw.tcl]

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

# no fill over the latch: its inputs carry the preamplifier's output
write_flat latch 1
quit -noprompt
