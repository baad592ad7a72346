# hodsar layout: drawing procedures shared by every block's script (sourced first); units are um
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

# x of every source and drain strip of a generated device of nf fingers, D0 first
proc strips {name nf} {
    set x0 [tx $name D0]
    set p [expr {[tx $name S1] - $x0}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x0 + $k * $p}] }
    return $xs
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

# one via with its two metal pads, centred on (x, y)
proc via_pads {n x y} {
    set lo [list m1 m2 m3 m4 m5]
    set a [expr {$x - 0.15}]; set b [expr {$y - 0.15}]
    set c [expr {$x + 0.15}]; set d [expr {$y + 0.15}]
    rect [lindex $lo [expr {$n - 1}]] $a $b $c $d
    rect m[expr {$n + 1}] $a $b $c $d
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal n1 up to metal n2; the landings between get 0.4 um pads (min. area 0.144 um2)
proc via_stack {n1 n2 x y} {
    for {set n $n1} {$n < $n2} {incr n} { via_pads $n $x $y }
    for {set n [expr {$n1 + 1}]} {$n < $n2} {incr n} {
        rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# a cell drawn with its devices as subcells (draw_CELL into CELL_dev), flattened so that the
# thick-oxide marker is one shape, labelled and written as CELL.gds
proc write_flat {cell {keep 0}} {
    global PINS
    set PINS {}
    load ${cell}_dev -silent
    draw_$cell
    select top cell
    flatten -nolabels $cell
    load $cell
    label_pins
    if {$keep} { keepout }
    gds write $cell.gds
}

# Magic writes rppd without EXTBlock (111/0): add it over each rppd cell's pSD, as the kit's PCell draws it.
proc add_extblock {gds} {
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

# Fill keep-out: Magic's fillblock type, which it writes as the kit's NoMetFiller (160/0); the kit's
# filler leaves Metal1 to Metal5, TopMetal1 and TopMetal2 empty under it. Painted over each box
# {x1 y1 x2 y2} of the cell in edit, or over its whole bounding box when none is given. The kit's
# per-layer keep-outs (datatype 23 of each layer, Activ and GatPoly among them) are not drawn:
# Magic reads them as material of its planes, and the sign-off's extraction of the core with them
# lost couplings (inp to top 0.75 to 0.69 fF with Activ's alone, 0.08 fF with all of them).
proc keepout {{boxes {}}} {
    if {$boxes eq {}} {
        select top cell
        set boxes [list [box values]]
        select clear
    }
    foreach b $boxes {
        box values {*}$b
        paint fillblock
    }
}
