v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {opin.sym} -200 120 0 0 {name=p4 lab=q}
C {opin.sym} -200 160 0 0 {name=p5 lab=qb}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=gnd}
T {Offset sigma is near 8 mV at the inputs, from the pair (7 mV) and the NMOS and PMOS cross pairs (4 and 3 mV).} -200 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 500 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 530 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 500 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {modest tail, da and db fall slowly} 370 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 400 0 0 {name=M2 w=3u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 370 0 0 {name=l5 sig_type=std_logic lab=da}
C {lab_pin.sym} 130 400 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 170 430 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 170 400 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {input pair, modest preamp load} 220 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=M3 w=3u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l9 sig_type=std_logic lab=db}
C {lab_pin.sym} 430 400 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 470 430 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 470 400 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {matched to M2} 520 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=M4 w=2u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 0 {name=l13 sig_type=std_logic lab=xa}
C {lab_pin.sym} 130 300 0 0 {name=l14 sig_type=std_logic lab=xb}
C {lab_pin.sym} 170 330 0 0 {name=l15 sig_type=std_logic lab=da}
C {lab_pin.sym} 170 300 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {regeneration} 220 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=M5 w=2u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 0 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 430 300 0 0 {name=l18 sig_type=std_logic lab=xa}
C {lab_pin.sym} 470 330 0 0 {name=l19 sig_type=std_logic lab=db}
C {lab_pin.sym} 470 300 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 180 0 0 {name=M6 w=1u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 150 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 180 0 0 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 170 210 0 0 {name=l23 sig_type=std_logic lab=xa}
C {lab_pin.sym} 170 180 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {regeneration} 220 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 180 0 0 {name=M7 w=1u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 150 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 180 0 0 {name=l26 sig_type=std_logic lab=xa}
C {lab_pin.sym} 470 210 0 0 {name=l27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 470 180 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 180 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 150 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -170 180 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} -130 210 0 0 {name=l31 sig_type=std_logic lab=xa}
C {lab_pin.sym} -130 180 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {reset} -80 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 180 0 0 {name=M9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 150 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 180 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 770 210 0 0 {name=l35 sig_type=std_logic lab=xb}
C {lab_pin.sym} 770 180 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 330 0 0 {name=M10 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 300 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -170 330 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} -130 360 0 0 {name=l39 sig_type=std_logic lab=da}
C {lab_pin.sym} -130 330 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {clears da between decisions} -80 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 330 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 300 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 330 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 770 360 0 0 {name=l43 sig_type=std_logic lab=db}
C {lab_pin.sym} 770 330 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {Inverters give xa and xb the same load in either latch state, so the last decision leaves no offset.} 1000 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 180 0 0 {name=M12 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 180 0 0 {name=l46 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1020 210 0 0 {name=l47 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1020 180 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {long L against leakage in reset} 1070 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M13 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l49 sig_type=std_logic lab=ya}
C {lab_pin.sym} 980 300 0 0 {name=l50 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1020 330 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 300 0 0 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 180 0 0 {name=M14 w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 180 0 0 {name=l54 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1320 210 0 0 {name=l55 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1320 180 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M15 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l57 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1280 300 0 0 {name=l58 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1320 330 0 0 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 300 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {NOR set-reset latch, ya sets q and yb clears it} 1600 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M16 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 100 0 0 {name=l62 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1620 130 0 0 {name=l63 sig_type=std_logic lab=na}
C {lab_pin.sym} 1620 100 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {long L against leakage} 1670 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M17 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l65 sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 200 0 0 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 230 0 0 {name=l67 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 200 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=M18 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 320 0 0 {name=l70 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1620 350 0 0 {name=l71 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1620 320 0 0 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 320 0 0 {name=M19 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 290 0 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 1830 320 0 0 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1870 350 0 0 {name=l75 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1870 320 0 0 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 100 0 0 {name=M20 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 70 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2130 100 0 0 {name=l78 sig_type=std_logic lab=ya}
C {lab_pin.sym} 2170 130 0 0 {name=l79 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2170 100 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 200 0 0 {name=M21 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 170 0 0 {name=l81 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2130 200 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 2170 230 0 0 {name=l83 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2170 200 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 320 0 0 {name=M22 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 290 0 0 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2130 320 0 0 {name=l86 sig_type=std_logic lab=ya}
C {lab_pin.sym} 2170 350 0 0 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2170 320 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 320 0 0 {name=M23 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 0 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2380 320 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 2420 350 0 0 {name=l91 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2420 320 0 0 {name=l92 sig_type=std_logic lab=gnd}
T {StrongARM comparator with a NOR set-reset output latch} -220 -260 0 0 0.3 0.3 {}
