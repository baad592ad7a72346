# hodsar sampler: level shifter, hv switch and clear; writes sampler.gds
source [file join [file dirname [info script]] draw.tcl]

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


# no fill over the sampler: its output is the floating, held input of the comparator
write_flat sampler 1
quit -noprompt
