v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {ipin.sym} -200 80 0 0 {name=p3 lab=hi}
C {iopin.sym} -200 120 0 0 {name=p4 lab=tail}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {en inverter, long-L PMOS} 70 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 400 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 400 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 330 0 0 {name=l11 sig_type=std_logic lab=kick}
C {lab_pin.sym} 320 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives the C1 bottom plate} 370 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l13 sig_type=std_logic lab=kick}
C {lab_pin.sym} 280 400 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 430 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 400 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M6 w=0.8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 250 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 280 0 0 {name=l19 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 250 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {4 units, 4 uA: half one unit's spread, 4x the wake gm} 670 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 100 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 130 0 0 {name=l23 sig_type=std_logic lab=cut}
C {lab_pin.sym} 320 100 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {diode connection, no dc current: narrow, little leakage} 370 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M15 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 0 {name=l25 sig_type=std_logic lab=cut}
C {lab_pin.sym} 280 180 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 210 0 0 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 180 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {stacked against idle leakage} 370 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 370 0 0 {name=M12 w=1.2u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 340 0 0 {name=l29 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 370 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 400 0 0 {name=l31 sig_type=std_logic lab=t1}
C {lab_pin.sym} 620 370 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {4 unit source switches} 670 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M22 w=1.2u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l33 sig_type=std_logic lab=t1}
C {lab_pin.sym} 580 450 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 480 0 0 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 450 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {stacked against idle leakage} 670 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M7 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 880 250 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 280 0 0 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 250 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {grounds mirror gate when off} 970 205 0 0 0.2 0.2 {}
T {At turn-on, kick steps the bottom plate of C1 to vdd and lifts gate above its operating point at every corner.} 560 480 0 0 0.2 0.2 {}
T {M6 then pulls gate down with its exponential current, which settles fast from above. Nothing flows while disabled.} 560 505 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C1 w=9.8e-6 l=9.8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 630 0 0 {name=l42 sig_type=std_logic lab=kick}
T {150 fF kick, near the gate load} 970 555 0 0 0.2 0.2 {}
T {Source switches scale with the units, so their drops match the input branch. Opened, they stack} 1150 -80 0 0 0.2 0.2 {}
T {in pairs under the grounded-gate mirror and cut its idle leakage about eightfold.} 1150 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M8 w=1.6u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 250 0 0 {name=l44 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 280 0 0 {name=l45 sig_type=std_logic lab=s8}
C {lab_pin.sym} 1220 250 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {8 units, 8 uA standard (x2)} 1270 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 370 0 0 {name=M13 w=2.4u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 340 0 0 {name=l47 sig_type=std_logic lab=s8}
C {lab_pin.sym} 1180 370 0 0 {name=l48 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 400 0 0 {name=l49 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1220 370 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {8 unit switches} 1270 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M23 w=2.4u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l51 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1180 450 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 480 0 0 {name=l53 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 450 0 0 {name=l54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=M9 w=10.4u l=1u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 250 0 0 {name=l56 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 280 0 0 {name=l57 sig_type=std_logic lab=s9}
C {lab_pin.sym} 1520 250 0 0 {name=l58 sig_type=std_logic lab=gnd}
T {52 more units, 60 uA fast (x15)} 1570 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 370 0 0 {name=M14 w=15.6u l=0.13u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 340 0 0 {name=l59 sig_type=std_logic lab=s9}
C {lab_pin.sym} 1480 370 0 0 {name=l60 sig_type=std_logic lab=hien}
C {lab_pin.sym} 1520 400 0 0 {name=l61 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1520 370 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {52 unit switches} 1570 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=M24 w=15.6u l=0.13u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=l63 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1480 450 0 0 {name=l64 sig_type=std_logic lab=hien}
C {lab_pin.sym} 1520 480 0 0 {name=l65 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 450 0 0 {name=l66 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M16 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l68 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1820 30 0 0 {name=l69 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1820 0 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {hi inverter} 1870 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M17 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l71 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1780 100 0 0 {name=l72 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1820 130 0 0 {name=l73 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1820 100 0 0 {name=l74 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M18 w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l76 sig_type=std_logic lab=hib}
C {lab_pin.sym} 2120 30 0 0 {name=l77 sig_type=std_logic lab=nor}
C {lab_pin.sym} 2120 0 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {hi and en, as a NOR} 2170 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=M19 w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l79 sig_type=std_logic lab=nor}
C {lab_pin.sym} 2080 100 0 0 {name=l80 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 130 0 0 {name=l81 sig_type=std_logic lab=hien}
C {lab_pin.sym} 2120 100 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M20 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l83 sig_type=std_logic lab=hien}
C {lab_pin.sym} 2080 200 0 0 {name=l84 sig_type=std_logic lab=hib}
C {lab_pin.sym} 2120 230 0 0 {name=l85 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 200 0 0 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M21 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l87 sig_type=std_logic lab=hien}
C {lab_pin.sym} 2080 300 0 0 {name=l88 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 330 0 0 {name=l89 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 300 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=M25 w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2380 250 0 0 {name=l92 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2420 280 0 0 {name=l93 sig_type=std_logic lab=c25}
C {lab_pin.sym} 2420 250 0 0 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 250 0 0 {name=M26 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 220 0 0 {name=l95 sig_type=std_logic lab=c25}
C {lab_pin.sym} 2580 250 0 0 {name=l96 sig_type=std_logic lab=c25}
C {lab_pin.sym} 2620 280 0 0 {name=l97 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2620 250 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {tail clamp, a few uA, over a diode} 2470 205 0 0 0.2 0.2 {}
T {While the bias is off the clamp holds the tail low, and during fast phi_r it sinks the few uA that} 2400 330 0 0 0.2 0.2 {}
T {the inp device then passes, so the tail starts every turn-on from the same voltage however long the idle.} 2400 355 0 0 0.2 0.2 {}
T {The diode M26 leaves the idle tail some 70 mV above gnd, so the preamplifier's pair, whose gates are} 2400 380 0 0 0.2 0.2 {}
T {cleared to gnd, is held off: its leakage through the clamp fell from 82 to 3 nA at ff_hot.} 2400 405 0 0 0.2 0.2 {}
T {Switched tail mirror, 2 or 15 times ibias, with a precharged gate} -220 -260 0 0 0.3 0.3 {}
