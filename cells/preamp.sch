v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=tail}
C {ipin.sym} -200 200 0 0 {name=p6 lab=hi}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=gnd}
T {In this self-cascoded pair the long upper device shields the short lower one, so gm/gds is near 90 at Vds = 0.2 V} 0 230 0 0 0.25 0.25 {}
T {against 10 to 15 for either device alone, and the resistor loads set the gain. W*L is 7.2 + 20 um2 a side.} 0 255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M1 w=40u l=0.18u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l1 sig_type=std_logic lab=an}
C {lab_pin.sym} 80 400 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 430 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 400 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {gm/Id near 24 at 30 uA} 170 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 w=40u l=0.18u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l5 sig_type=std_logic lab=ap}
C {lab_pin.sym} 380 400 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 430 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 400 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {matched to M1} 470 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=M7 w=40u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 320 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 350 0 0 {name=l11 sig_type=std_logic lab=an}
C {lab_pin.sym} 120 320 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {longer, lower Vth: saturated} 170 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=M8 w=40u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 320 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 350 0 0 {name=l15 sig_type=std_logic lab=ap}
C {lab_pin.sym} 420 320 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {matched to M7} 470 275 0 0 0.2 0.2 {}
T {The PMOS sources carry the tail current and set the output common mode a PMOS Vsg below vdd, which follows the pair's Vgs} 0 -80 0 0 0.25 0.25 {}
T {over process and temperature. Their gates sit at the outputs' midpoint, so the rppd loads carry no bias current and set} 0 -55 0 0 0.25 0.25 {}
T {the differential gain alone; the outputs swing alike about the midpoint, so the cross caps cancel the Miller charge.} 0 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R1 w=1e-6 l=60e-6 b=9 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 100 130 0 0 {name=l18 sig_type=std_logic lab=outn}
T {157 k: gain 15 standard at tt, w = 1 um for matching} 170 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R2 w=1e-6 l=60e-6 b=9 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 400 130 0 0 {name=l20 sig_type=std_logic lab=outp}
T {matched to R1} 470 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 130 0 0 {name=R3 w=1e-6 l=70e-6 b=1 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 720 100 0 0 {name=l25 sig_type=std_logic lab=sn}
C {lab_pin.sym} 720 160 0 0 {name=l26 sig_type=std_logic lab=outn}
T {36 k, 29 k beside R1: gain 15 fast at tt} 790 85 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 130 0 0 {name=R4 w=1e-6 l=70e-6 b=1 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1020 100 0 0 {name=l31 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 160 0 0 {name=l32 sig_type=std_logic lab=outp}
T {matched to R3} 1090 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l21 sig_type=std_logic lab=sn}
C {lab_pin.sym} 680 -100 0 0 {name=l22 sig_type=std_logic lab=hi}
C {lab_pin.sym} 720 -70 0 0 {name=l23 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 -100 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {gate joining the fast legs at the midpoint} 770 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M4 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l27 sig_type=std_logic lab=sn}
C {lab_pin.sym} 980 -100 0 0 {name=l28 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1020 -70 0 0 {name=l29 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 -100 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {small against R3 + R4} 1070 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l34 sig_type=std_logic lab=hi}
C {lab_pin.sym} 720 330 0 0 {name=l35 sig_type=std_logic lab=hib}
C {lab_pin.sym} 720 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {slow edge is fine} 770 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l37 sig_type=std_logic lab=hib}
C {lab_pin.sym} 680 400 0 0 {name=l38 sig_type=std_logic lab=hi}
C {lab_pin.sym} 720 430 0 0 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 720 400 0 0 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1300 550 0 0 {name=R5 w=1e-6 l=300e-6 b=9 m=1 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 1300 520 0 0 {name=l57 sig_type=std_logic lab=an}
C {lab_pin.sym} 1300 580 0 0 {name=l58 sig_type=std_logic lab=ap}
T {780 k: holds the off side's middle node, which else floats on leakage and leaves history in the top plate's charge} 1370 505 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 550 0 0 {name=C1 w=4.45e-6 l=4.45e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 100 520 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 580 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {30 fF sets noise bandwidth} 170 505 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 550 0 0 {name=C2 w=4.45e-6 l=4.45e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 520 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 580 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {matched to C1} 470 505 0 0 0.2 0.2 {}
T {Cross caps cancel most of the Miller charge of M7 and M8, so the top plate sees a nearly linear load.} 700 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=C3 w=3.0e-6 l=3.0e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l45 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 630 0 0 {name=l46 sig_type=std_logic lab=outn}
T {14 fF: Cgd of M8, as the outputs swing alike} 770 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C4 w=3.0e-6 l=3.0e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l47 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1000 630 0 0 {name=l48 sig_type=std_logic lab=outp}
T {14 fF: matched to C3} 1070 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=M9 w=120u l=0.3u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 300 0 0 {name=l50 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1320 330 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 300 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {wide: Vsg about 0.2 V at ff, 85 C} 1370 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M10 w=120u l=0.3u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l54 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1620 330 0 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {matched to M9} 1670 255 0 0 0.2 0.2 {}
T {3 um fingers, L = 0.3 um: wide for a low Vsg, short for little output capacitance} 1300 200 0 0 0.2 0.2 {}
T {NMOS preamplifier with PMOS source loads biased from the outputs' midpoint, and two gain settings} -220 -260 0 0 0.3 0.3 {}
