# hodsar core: samplers R and S, preamplifier and latch, placed and wired; writes core.gds
source [file join [file dirname [info script]] draw.tcl]

# The three blocks are read from their own GDS (make layout builds them first) and placed as
# subcells, kept as written (readonly), so each keeps its own checks and the preamplifier's rppd
# keep their EXTBlock. Floorplan, symmetric about the preamplifier's axis x = 35.16:
#   preamplifier as drawn; inputs on Metal2 tracks at its lower ends (inp left, inn right),
#     outputs on Metal3 trunks up its edges (outn left, outp right)
#   sampler R left of its lower end, sampler S the mirror image on the right: inp and top run
#     on mirror-image Metal3 paths under a gnd cover
#   latch mirrored above it, so outn and outp reach its inputs without crossing, on Metal5
#   bus, vddh on lines under the preamplifier's lower end; vdd up the outer sides to the
#     preamplifier and latch; gnd up beside the preamplifier to the latch
# Ports: strobe, q, qb at the top edge; bus, vddh at the bottom; tail and hi on the
# preamplifier's own metal.

set PART [file normalize [file join [file dirname [info script]] .. build layout]]
set W 70.32
set X0 [expr {$W / 2.0}]

# sampler R: local (x, y) at (x + RX, y + RY); S is its mirror image
set RX -16.94
set RY 3.175
# latch, mirrored: local (x, y) at (X0 - x, y + LY)
set LY 99.0

proc rx {x} { global RX; return [expr {$x + $RX}] }
proc ry {y} { global RY; return [expr {$y + $RY}] }
proc lx {x} { global X0; return [expr {$X0 - $x}] }
proc ly {y} { global LY; return [expr {$y + $LY}] }
proc mx {x} { global W; return [expr {$W - $x}] }

# a rectangle and its mirror image about the axis
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mx $x2] $y1 [mx $x1] $y2
}
proc both_wire {layer x1 y1 x2 y2 {w 0.2}} {
    wire $layer $x1 $y1 $x2 $y2 $w
    wire $layer [mx $x1] $y1 [mx $x2] $y2 $w
}
proc both_via {layer x y} {
    via $layer $x $y
    via $layer [mx $x] $y
}
proc both_stack {n1 n2 x y} {
    via_stack $n1 $n2 $x $y
    via_stack $n1 $n2 [mx $x] $y
}

# Metal3 track of a block up to Metal5, where the Metal4 landing must stay narrow: via3 and
# via4 on one spot, Metal4 0.36 x 0.4 (0.144 um2) reaching dy0 below and dy1 above it
proc up35 {x y {dy0 0.15} {dy1 0.25}} {
    via via3 $x $y
    via via4 $x $y
    rect m4 [expr {$x - 0.18}] [expr {$y - $dy0}] [expr {$x + 0.18}] [expr {$y + $dy1}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# a port label on a patch of the top cell's own metal, over the block's
proc port_patch {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
}

proc place {cell orient x y name} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent $x $y
    identify $name
}

proc draw_core {} {
    global W X0 RX RY LY PINS
    set PINS {}

    place sampler {} $RX $RY xsr
    place sampler h [mx $RX] $RY xss
    place preamp {} 0 0 xpre
    place latch h $X0 $LY xlat

    # --- inp and top: sampler out to the preamplifier's input track -------------------------
    # sampler out: Metal3 stub at local x 11.615, y 1..3; preamplifier inp: Metal2 track at
    # y 4.875 from x 3.0 (inn at 5.475 on the right). The path runs at local y 2.0 of the
    # sampler, midway between the two tracks, and ends in a 0.3 um jog of its own side
    set yp [ry 2.0]
    set xo [rx 11.615]
    set xj 3.3
    set ti 4.875
    both_wire m3 $xo $yp $xj $yp 0.3
    rect m3 [expr {$xj - 0.15}] [expr {$ti - 0.15}] [expr {$xj + 0.15}] [expr {$yp + 0.15}]
    via via2 $xj $ti
    set tn 5.475
    rect m3 [mx [expr {$xj + 0.15}]] [expr {$yp - 0.15}] [mx [expr {$xj - 0.15}]] [expr {$tn + 0.15}]
    via via2 [mx $xj] $tn

    # gnd shield: Metal3 lines 0.4 um either side, a bar between the samplers' stubs and the
    # end of their 3.3 V gate line, Metal2 under and Metal4 over the path
    set xa -4.95
    set xb 2.6
    set sl [expr {$yp - 0.85}]
    set su [expr {$yp + 0.55}]
    both m3 $xa $sl $xb [expr {$sl + 0.3}]
    both m3 $xa $su $xb [expr {$su + 0.3}]
    set bar [expr {$yp + 1.4}]
    both m3 -6.6 $bar [expr {$xa + 0.3}] [expr {$bar + 0.3}]
    both m3 $xa $su [expr {$xa + 0.3}] [expr {$bar + 0.3}]
    both m2 -4.0 $sl $xb [expr {$su + 0.3}]
    both m4 -6.6 $sl $xb [expr {$bar + 0.3}]
    foreach x {-4.5 -2.8 -0.5 1.0 2.3} {
        foreach y [list [expr {$sl + 0.15}] [expr {$su + 0.15}]] {
            both_via via3 $x $y
            if {$x > -3.8} { both_via via2 $x $y }
        }
    }
    both_via via3 -6.3 [expr {$bar + 0.15}]

    # --- gnd --------------------------------------------------------------------------------
    # samplers' rails (local y -0.9) to the preamplifier's rail (y 0 .. 1) on Metal1
    both m1 -3.6 0 0.2 1.0
    both m1 -3.6 0 -3.0 [ry -0.75]
    # up beside the preamplifier on Metal4 to the latch's rail (local y -0.9)
    set xg -1.5
    set yl [ly -0.9]
    both m4 [expr {$xg - 0.4}] 0.2 [expr {$xg + 0.4}] [expr {$yl + 0.3}]
    both_stack 1 4 $xg 0.5
    both_stack 1 4 $xg $yl
    both m1 [expr {$xg - 0.4}] [expr {$yl - 0.15}] [lx 8.5] [expr {$yl + 0.15}]

    # --- outn and outp: the preamplifier's trunks to the latch's inputs on Metal5 -------------
    # trunks: Metal3 at x 0.9 (outn) and 69.42 (outp); latch inputs: Metal3 track at local
    # (+-1.65, 3.3), inn on the left once mirrored
    set yo 91.0
    both_stack 3 5 0.9 $yo
    set xi [lx 1.65]
    set yi [ly 3.3]
    both_wire m5 0.9 $yo $xi $yo 0.3
    both_wire m5 $xi $yo $xi $yi 0.3
    up35 $xi $yi
    up35 [mx $xi] $yi

    # --- strobe, q and qb to the top edge on Metal5 ----------------------------------------
    set ytop [ly 15.5]
    # clk: both halves' upper clk tracks (local y 10.15), joined over the axis
    set yc [ly 10.15]
    both_stack 3 5 [lx 1.32] $yc
    wire m5 [lx 1.32] $yc [mx [lx 1.32]] $yc 0.3
    wire m5 $X0 $yc $X0 $ytop 0.3
    port_patch strobe m5 [expr {$X0 - 0.15}] [expr {$ytop - 0.5}] [expr {$X0 + 0.15}] $ytop
    # q at local x 5 (left once mirrored), qb at -5, on the upper output track (local y 7.4)
    foreach {net xl} {q 5.0 qb -5.0} {
        set x [lx $xl]
        via_stack 3 5 $x [ly 7.4]
        wire m5 $x [ly 7.4] $x $ytop 0.3
        port_patch $net m5 [expr {$x - 0.15}] [expr {$ytop - 0.5}] [expr {$x + 0.15}] $ytop
    }

    # --- vdd: samplers' lv tap (local 0.15, 6.65) up the outer sides on Metal5 ------------------
    set xv [rx 0.15]
    set yv [ry 6.65]
    set ylv [ly 13.5]
    both_stack 1 5 $xv $yv
    both_wire m5 $xv $yv $xv $ylv 0.6
    # to the preamplifier's rail (y 94.3 .. 95.3) and the latch's (local y 13.5)
    both_wire m5 $xv 94.8 2.6 94.8 0.6
    both_stack 1 5 2.6 94.8
    both_wire m5 $xv $ylv [lx 8.16] $ylv 0.6
    both_stack 1 5 [lx 8.16] $ylv

    # --- vddh and bus: under the preamplifier's lower end ------------------------------------
    # vddh: samplers' hv tap (local 6.0, 6.65) down over the sampler on Metal5, then across
    set xh [rx 6.0]
    set yh -6.0
    both_stack 1 5 $xh $yv
    both_wire m5 $xh $yv $xh $yh 0.6
    wire m5 $xh $yh [mx $xh] $yh 0.6
    # bus: samplers' in stubs (local x 10.785) down on Metal3, then across
    set xbus [rx 10.785]
    set ybus -4.0
    both_wire m3 $xbus [ry 1.2] $xbus $ybus 0.3
    wire m3 $xbus $ybus [mx $xbus] $ybus 0.3

    # --- ports ----------------------------------------------------------------------------
    port_patch bus m3 [expr {$X0 - 0.5}] [expr {$ybus - 0.15}] [expr {$X0 + 0.5}] [expr {$ybus + 0.15}]
    port_patch vddh m5 [expr {$X0 - 0.5}] [expr {$yh - 0.3}] [expr {$X0 + 0.5}] [expr {$yh + 0.3}]
    port_patch vdd m5 [expr {$xv - 0.3}] 50.0 [expr {$xv + 0.3}] 51.0
    port_patch gnd m1 -3.0 0.2 -2.5 0.8
    port_patch inp m3 -2.2 [expr {$yp - 0.15}] -1.2 [expr {$yp + 0.15}]
    port_patch top m3 [mx -1.2] [expr {$yp - 0.15}] [mx -2.2] [expr {$yp + 0.15}]
    # samplers' ctl (Metal3 track, local y 2.7) and clr pads (local 12.7, 4.9)
    port_patch phi_r m3 [rx 1.0] [ry 2.6] [rx 2.0] [ry 2.8]
    port_patch phi_s m3 [mx [rx 2.0]] [ry 2.6] [mx [rx 1.0]] [ry 2.8]
    port_patch clr_r m3 [rx 12.5] [ry 4.8] [rx 12.9] [ry 5.0]
    port_patch clr_s m3 [mx [rx 12.9]] [ry 4.8] [mx [rx 12.5]] [ry 5.0]
    # the preamplifier's tail track (Metal2, y 2.1 from x 3.0) and hi line (Metal1, y 84.45)
    port_patch tail m2 3.0 1.95 3.6 2.25
    port_patch hi m1 52.2 84.35 52.6 84.55
}

gds readonly true
foreach c {sampler preamp latch} {
    if {![file exists $PART/$c.gds]} {
        puts "core: no $PART/$c.gds (make layout builds the parts first)"
        quit -noprompt
    }
    gds read $PART/$c.gds
}
file delete -force core.mag
load core
drc off
draw_core
label_pins
# no metal fill beside the comparator's inputs: the inp and top paths from the samplers to the
# preamplifier with their gnd shields (the blocks carry their own keep-outs)
keepout {{-6.6 4.0 3.6 7.2} {66.72 4.0 76.92 7.2}}
gds write core.gds
quit -noprompt
