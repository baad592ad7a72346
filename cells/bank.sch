v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=top}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=b9}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=b8}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=b7}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=b6}
C {ipin.sym} -600 0 0 0 {name=p6 lab=b5}
C {ipin.sym} -600 40 0 0 {name=p7 lab=b4}
C {ipin.sym} -600 80 0 0 {name=p8 lab=b3}
C {ipin.sym} -600 120 0 0 {name=p9 lab=b2}
C {ipin.sym} -600 160 0 0 {name=p10 lab=b1}
C {ipin.sym} -600 200 0 0 {name=p11 lab=b0}
C {iopin.sym} -600 240 0 0 {name=p12 lab=vref}
C {iopin.sym} -600 280 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 320 0 0 {name=p14 lab=gnd}
T {binary bank, bit k = 2^k unit caps, one instance each, PLUS (top plate) on top} -400 -400 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 0 0 0 {name=x9 VDD=vdd VSS=gnd prefix=sg13g2_ }
N -240 0 -260 0 {lab=b9}
C {lab_pin.sym} -260 0 0 0 {name=l15 sig_type=std_logic lab=b9}
N -160 0 -140 0 {lab=drive9}
C {lab_pin.sym} -140 0 2 0 {name=l16 sig_type=std_logic lab=drive9}
T {kit cell at the logic interface} -240 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -70 0 0 {name=MP9
l=0.13u
w=18u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 40 -100 40 -120 {lab=vref}
C {lab_pin.sym} 40 -120 1 0 {name=l17 sig_type=std_logic lab=vref}
N 40 -40 40 -20 {lab=plate9}
C {lab_pin.sym} 40 -20 3 0 {name=l18 sig_type=std_logic lab=plate9}
N 0 -70 -20 -70 {lab=drive9}
C {lab_pin.sym} -20 -70 0 0 {name=l19 sig_type=std_logic lab=drive9}
N 40 -70 60 -70 {lab=vref}
C {lab_pin.sym} 60 -70 2 0 {name=l20 sig_type=std_logic lab=vref}
T {0.28 mV in 50 ns at ss_cold; 6 um fingers} 90 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 70 0 0 {name=MN9
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 40 40 40 20 {lab=plate9}
C {lab_pin.sym} 40 20 1 0 {name=l21 sig_type=std_logic lab=plate9}
N 40 100 40 120 {lab=gnd}
C {lab_pin.sym} 40 120 3 0 {name=l22 sig_type=std_logic lab=gnd}
N 0 70 -20 70 {lab=drive9}
C {lab_pin.sym} -20 70 0 0 {name=l23 sig_type=std_logic lab=drive9}
N 40 70 60 70 {lab=gnd}
C {lab_pin.sym} 60 70 2 0 {name=l24 sig_type=std_logic lab=gnd}
T {a third of the PMOS, full drive} 90 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 260 -200 0 0 {name=C9[511:0]
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 260 -230 260 -250 {lab=top}
C {lab_pin.sym} 260 -250 1 0 {name=l25 sig_type=std_logic lab=top}
N 260 -170 260 -150 {lab=plate9}
C {lab_pin.sym} 260 -150 3 0 {name=l26 sig_type=std_logic lab=plate9}
T {512 units} 280 -160 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 0 0 0 {name=x8 VDD=vdd VSS=gnd prefix=sg13g2_ }
N 380 0 360 0 {lab=b8}
C {lab_pin.sym} 360 0 0 0 {name=l27 sig_type=std_logic lab=b8}
N 460 0 480 0 {lab=drive8}
C {lab_pin.sym} 480 0 2 0 {name=l28 sig_type=std_logic lab=drive8}
T {kit cell at the logic interface} 380 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -70 0 0 {name=MP8
l=0.13u
w=9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 660 -100 660 -120 {lab=vref}
C {lab_pin.sym} 660 -120 1 0 {name=l29 sig_type=std_logic lab=vref}
N 660 -40 660 -20 {lab=plate8}
C {lab_pin.sym} 660 -20 3 0 {name=l30 sig_type=std_logic lab=plate8}
N 620 -70 600 -70 {lab=drive8}
C {lab_pin.sym} 600 -70 0 0 {name=l31 sig_type=std_logic lab=drive8}
N 660 -70 680 -70 {lab=vref}
C {lab_pin.sym} 680 -70 2 0 {name=l32 sig_type=std_logic lab=vref}
T {scaled with bit, 0.6 V drive} 710 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 70 0 0 {name=MN8
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 660 40 660 20 {lab=plate8}
C {lab_pin.sym} 660 20 1 0 {name=l33 sig_type=std_logic lab=plate8}
N 660 100 660 120 {lab=gnd}
C {lab_pin.sym} 660 120 3 0 {name=l34 sig_type=std_logic lab=gnd}
N 620 70 600 70 {lab=drive8}
C {lab_pin.sym} 600 70 0 0 {name=l35 sig_type=std_logic lab=drive8}
N 660 70 680 70 {lab=gnd}
C {lab_pin.sym} 680 70 2 0 {name=l36 sig_type=std_logic lab=gnd}
T {scaled with bit} 710 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 880 -200 0 0 {name=C8[255:0]
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 880 -230 880 -250 {lab=top}
C {lab_pin.sym} 880 -250 1 0 {name=l37 sig_type=std_logic lab=top}
N 880 -170 880 -150 {lab=plate8}
C {lab_pin.sym} 880 -150 3 0 {name=l38 sig_type=std_logic lab=plate8}
T {256 units} 900 -160 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 0 0 0 {name=x7 VDD=vdd VSS=gnd prefix=sg13g2_ }
N 1000 0 980 0 {lab=b7}
C {lab_pin.sym} 980 0 0 0 {name=l39 sig_type=std_logic lab=b7}
N 1080 0 1100 0 {lab=drive7}
C {lab_pin.sym} 1100 0 2 0 {name=l40 sig_type=std_logic lab=drive7}
T {kit cell at the logic interface} 1000 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -70 0 0 {name=MP7
l=0.13u
w=4.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1280 -100 1280 -120 {lab=vref}
C {lab_pin.sym} 1280 -120 1 0 {name=l41 sig_type=std_logic lab=vref}
N 1280 -40 1280 -20 {lab=plate7}
C {lab_pin.sym} 1280 -20 3 0 {name=l42 sig_type=std_logic lab=plate7}
N 1240 -70 1220 -70 {lab=drive7}
C {lab_pin.sym} 1220 -70 0 0 {name=l43 sig_type=std_logic lab=drive7}
N 1280 -70 1300 -70 {lab=vref}
C {lab_pin.sym} 1300 -70 2 0 {name=l44 sig_type=std_logic lab=vref}
T {scaled with bit, 0.6 V drive} 1330 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 70 0 0 {name=MN7
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 40 1280 20 {lab=plate7}
C {lab_pin.sym} 1280 20 1 0 {name=l45 sig_type=std_logic lab=plate7}
N 1280 100 1280 120 {lab=gnd}
C {lab_pin.sym} 1280 120 3 0 {name=l46 sig_type=std_logic lab=gnd}
N 1240 70 1220 70 {lab=drive7}
C {lab_pin.sym} 1220 70 0 0 {name=l47 sig_type=std_logic lab=drive7}
N 1280 70 1300 70 {lab=gnd}
C {lab_pin.sym} 1300 70 2 0 {name=l48 sig_type=std_logic lab=gnd}
T {scaled with bit} 1330 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=C7[127:0]
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 1500 -230 1500 -250 {lab=top}
C {lab_pin.sym} 1500 -250 1 0 {name=l49 sig_type=std_logic lab=top}
N 1500 -170 1500 -150 {lab=plate7}
C {lab_pin.sym} 1500 -150 3 0 {name=l50 sig_type=std_logic lab=plate7}
T {128 units} 1520 -160 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1660 0 0 0 {name=x6 VDD=vdd VSS=gnd prefix=sg13g2_ }
N 1620 0 1600 0 {lab=b6}
C {lab_pin.sym} 1600 0 0 0 {name=l51 sig_type=std_logic lab=b6}
N 1700 0 1720 0 {lab=drive6}
C {lab_pin.sym} 1720 0 2 0 {name=l52 sig_type=std_logic lab=drive6}
T {kit cell at the logic interface} 1620 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -70 0 0 {name=MP6
l=0.13u
w=2.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1900 -100 1900 -120 {lab=vref}
C {lab_pin.sym} 1900 -120 1 0 {name=l53 sig_type=std_logic lab=vref}
N 1900 -40 1900 -20 {lab=plate6}
C {lab_pin.sym} 1900 -20 3 0 {name=l54 sig_type=std_logic lab=plate6}
N 1860 -70 1840 -70 {lab=drive6}
C {lab_pin.sym} 1840 -70 0 0 {name=l55 sig_type=std_logic lab=drive6}
N 1900 -70 1920 -70 {lab=vref}
C {lab_pin.sym} 1920 -70 2 0 {name=l56 sig_type=std_logic lab=vref}
T {scaled with bit, 0.6 V drive} 1950 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 70 0 0 {name=MN6
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1900 40 1900 20 {lab=plate6}
C {lab_pin.sym} 1900 20 1 0 {name=l57 sig_type=std_logic lab=plate6}
N 1900 100 1900 120 {lab=gnd}
C {lab_pin.sym} 1900 120 3 0 {name=l58 sig_type=std_logic lab=gnd}
N 1860 70 1840 70 {lab=drive6}
C {lab_pin.sym} 1840 70 0 0 {name=l59 sig_type=std_logic lab=drive6}
N 1900 70 1920 70 {lab=gnd}
C {lab_pin.sym} 1920 70 2 0 {name=l60 sig_type=std_logic lab=gnd}
T {scaled with bit} 1950 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2120 -200 0 0 {name=C6[63:0]
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 2120 -230 2120 -250 {lab=top}
C {lab_pin.sym} 2120 -250 1 0 {name=l61 sig_type=std_logic lab=top}
N 2120 -170 2120 -150 {lab=plate6}
C {lab_pin.sym} 2120 -150 3 0 {name=l62 sig_type=std_logic lab=plate6}
T {64 units} 2140 -160 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2280 0 0 0 {name=x5 VDD=vdd VSS=gnd prefix=sg13g2_ }
N 2240 0 2220 0 {lab=b5}
C {lab_pin.sym} 2220 0 0 0 {name=l63 sig_type=std_logic lab=b5}
N 2320 0 2340 0 {lab=drive5}
C {lab_pin.sym} 2340 0 2 0 {name=l64 sig_type=std_logic lab=drive5}
T {kit cell at the logic interface} 2240 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -70 0 0 {name=MP5
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2520 -100 2520 -120 {lab=vref}
C {lab_pin.sym} 2520 -120 1 0 {name=l65 sig_type=std_logic lab=vref}
N 2520 -40 2520 -20 {lab=plate5}
C {lab_pin.sym} 2520 -20 3 0 {name=l66 sig_type=std_logic lab=plate5}
N 2480 -70 2460 -70 {lab=drive5}
C {lab_pin.sym} 2460 -70 0 0 {name=l67 sig_type=std_logic lab=drive5}
N 2520 -70 2540 -70 {lab=vref}
C {lab_pin.sym} 2540 -70 2 0 {name=l68 sig_type=std_logic lab=vref}
T {scaled with bit, 0.6 V drive} 2570 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 70 0 0 {name=MN5
l=0.13u
w=0.38u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2520 40 2520 20 {lab=plate5}
C {lab_pin.sym} 2520 20 1 0 {name=l69 sig_type=std_logic lab=plate5}
N 2520 100 2520 120 {lab=gnd}
C {lab_pin.sym} 2520 120 3 0 {name=l70 sig_type=std_logic lab=gnd}
N 2480 70 2460 70 {lab=drive5}
C {lab_pin.sym} 2460 70 0 0 {name=l71 sig_type=std_logic lab=drive5}
N 2520 70 2540 70 {lab=gnd}
C {lab_pin.sym} 2540 70 2 0 {name=l72 sig_type=std_logic lab=gnd}
T {scaled with bit} 2570 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2740 -200 0 0 {name=C5[31:0]
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 2740 -230 2740 -250 {lab=top}
C {lab_pin.sym} 2740 -250 1 0 {name=l73 sig_type=std_logic lab=top}
N 2740 -170 2740 -150 {lab=plate5}
C {lab_pin.sym} 2740 -150 3 0 {name=l74 sig_type=std_logic lab=plate5}
T {32 units} 2760 -160 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2900 0 0 0 {name=x4 VDD=vdd VSS=gnd prefix=sg13g2_ }
N 2860 0 2840 0 {lab=b4}
C {lab_pin.sym} 2840 0 0 0 {name=l75 sig_type=std_logic lab=b4}
N 2940 0 2960 0 {lab=drive4}
C {lab_pin.sym} 2960 0 2 0 {name=l76 sig_type=std_logic lab=drive4}
T {kit cell at the logic interface} 2860 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -70 0 0 {name=MP4
l=0.13u
w=0.56u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3140 -100 3140 -120 {lab=vref}
C {lab_pin.sym} 3140 -120 1 0 {name=l77 sig_type=std_logic lab=vref}
N 3140 -40 3140 -20 {lab=plate4}
C {lab_pin.sym} 3140 -20 3 0 {name=l78 sig_type=std_logic lab=plate4}
N 3100 -70 3080 -70 {lab=drive4}
C {lab_pin.sym} 3080 -70 0 0 {name=l79 sig_type=std_logic lab=drive4}
N 3140 -70 3160 -70 {lab=vref}
C {lab_pin.sym} 3160 -70 2 0 {name=l80 sig_type=std_logic lab=vref}
T {scaled with bit, 0.6 V drive} 3190 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 70 0 0 {name=MN4
l=0.13u
w=0.19u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3140 40 3140 20 {lab=plate4}
C {lab_pin.sym} 3140 20 1 0 {name=l81 sig_type=std_logic lab=plate4}
N 3140 100 3140 120 {lab=gnd}
C {lab_pin.sym} 3140 120 3 0 {name=l82 sig_type=std_logic lab=gnd}
N 3100 70 3080 70 {lab=drive4}
C {lab_pin.sym} 3080 70 0 0 {name=l83 sig_type=std_logic lab=drive4}
N 3140 70 3160 70 {lab=gnd}
C {lab_pin.sym} 3160 70 2 0 {name=l84 sig_type=std_logic lab=gnd}
T {scaled with bit} 3190 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3360 -200 0 0 {name=C4[15:0]
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 3360 -230 3360 -250 {lab=top}
C {lab_pin.sym} 3360 -250 1 0 {name=l85 sig_type=std_logic lab=top}
N 3360 -170 3360 -150 {lab=plate4}
C {lab_pin.sym} 3360 -150 3 0 {name=l86 sig_type=std_logic lab=plate4}
T {16 units} 3380 -160 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3520 0 0 0 {name=x3 VDD=vdd VSS=gnd prefix=sg13g2_ }
N 3480 0 3460 0 {lab=b3}
C {lab_pin.sym} 3460 0 0 0 {name=l87 sig_type=std_logic lab=b3}
N 3560 0 3580 0 {lab=drive3}
C {lab_pin.sym} 3580 0 2 0 {name=l88 sig_type=std_logic lab=drive3}
T {kit cell at the logic interface} 3480 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -70 0 0 {name=MP3
l=0.13u
w=0.28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3760 -100 3760 -120 {lab=vref}
C {lab_pin.sym} 3760 -120 1 0 {name=l89 sig_type=std_logic lab=vref}
N 3760 -40 3760 -20 {lab=plate3}
C {lab_pin.sym} 3760 -20 3 0 {name=l90 sig_type=std_logic lab=plate3}
N 3720 -70 3700 -70 {lab=drive3}
C {lab_pin.sym} 3700 -70 0 0 {name=l91 sig_type=std_logic lab=drive3}
N 3760 -70 3780 -70 {lab=vref}
C {lab_pin.sym} 3780 -70 2 0 {name=l92 sig_type=std_logic lab=vref}
T {scaled with bit, 0.6 V drive} 3810 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 70 0 0 {name=MN3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3760 40 3760 20 {lab=plate3}
C {lab_pin.sym} 3760 20 1 0 {name=l93 sig_type=std_logic lab=plate3}
N 3760 100 3760 120 {lab=gnd}
C {lab_pin.sym} 3760 120 3 0 {name=l94 sig_type=std_logic lab=gnd}
N 3720 70 3700 70 {lab=drive3}
C {lab_pin.sym} 3700 70 0 0 {name=l95 sig_type=std_logic lab=drive3}
N 3760 70 3780 70 {lab=gnd}
C {lab_pin.sym} 3780 70 2 0 {name=l96 sig_type=std_logic lab=gnd}
T {minimum size} 3810 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3980 -200 0 0 {name=C3[7:0]
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 3980 -230 3980 -250 {lab=top}
C {lab_pin.sym} 3980 -250 1 0 {name=l97 sig_type=std_logic lab=top}
N 3980 -170 3980 -150 {lab=plate3}
C {lab_pin.sym} 3980 -150 3 0 {name=l98 sig_type=std_logic lab=plate3}
T {8 units} 4000 -160 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4140 0 0 0 {name=x2 VDD=vdd VSS=gnd prefix=sg13g2_ }
N 4100 0 4080 0 {lab=b2}
C {lab_pin.sym} 4080 0 0 0 {name=l99 sig_type=std_logic lab=b2}
N 4180 0 4200 0 {lab=drive2}
C {lab_pin.sym} 4200 0 2 0 {name=l100 sig_type=std_logic lab=drive2}
T {kit cell at the logic interface} 4100 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 -70 0 0 {name=MP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4380 -100 4380 -120 {lab=vref}
C {lab_pin.sym} 4380 -120 1 0 {name=l101 sig_type=std_logic lab=vref}
N 4380 -40 4380 -20 {lab=plate2}
C {lab_pin.sym} 4380 -20 3 0 {name=l102 sig_type=std_logic lab=plate2}
N 4340 -70 4320 -70 {lab=drive2}
C {lab_pin.sym} 4320 -70 0 0 {name=l103 sig_type=std_logic lab=drive2}
N 4380 -70 4400 -70 {lab=vref}
C {lab_pin.sym} 4400 -70 2 0 {name=l104 sig_type=std_logic lab=vref}
T {minimum size} 4430 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 70 0 0 {name=MN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4380 40 4380 20 {lab=plate2}
C {lab_pin.sym} 4380 20 1 0 {name=l105 sig_type=std_logic lab=plate2}
N 4380 100 4380 120 {lab=gnd}
C {lab_pin.sym} 4380 120 3 0 {name=l106 sig_type=std_logic lab=gnd}
N 4340 70 4320 70 {lab=drive2}
C {lab_pin.sym} 4320 70 0 0 {name=l107 sig_type=std_logic lab=drive2}
N 4380 70 4400 70 {lab=gnd}
C {lab_pin.sym} 4400 70 2 0 {name=l108 sig_type=std_logic lab=gnd}
T {minimum size} 4430 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4600 -200 0 0 {name=C2[3:0]
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 4600 -230 4600 -250 {lab=top}
C {lab_pin.sym} 4600 -250 1 0 {name=l109 sig_type=std_logic lab=top}
N 4600 -170 4600 -150 {lab=plate2}
C {lab_pin.sym} 4600 -150 3 0 {name=l110 sig_type=std_logic lab=plate2}
T {4 units} 4620 -160 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4760 0 0 0 {name=x1 VDD=vdd VSS=gnd prefix=sg13g2_ }
N 4720 0 4700 0 {lab=b1}
C {lab_pin.sym} 4700 0 0 0 {name=l111 sig_type=std_logic lab=b1}
N 4800 0 4820 0 {lab=drive1}
C {lab_pin.sym} 4820 0 2 0 {name=l112 sig_type=std_logic lab=drive1}
T {kit cell at the logic interface} 4720 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 -70 0 0 {name=MP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5000 -100 5000 -120 {lab=vref}
C {lab_pin.sym} 5000 -120 1 0 {name=l113 sig_type=std_logic lab=vref}
N 5000 -40 5000 -20 {lab=plate1}
C {lab_pin.sym} 5000 -20 3 0 {name=l114 sig_type=std_logic lab=plate1}
N 4960 -70 4940 -70 {lab=drive1}
C {lab_pin.sym} 4940 -70 0 0 {name=l115 sig_type=std_logic lab=drive1}
N 5000 -70 5020 -70 {lab=vref}
C {lab_pin.sym} 5020 -70 2 0 {name=l116 sig_type=std_logic lab=vref}
T {minimum size} 5050 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 70 0 0 {name=MN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5000 40 5000 20 {lab=plate1}
C {lab_pin.sym} 5000 20 1 0 {name=l117 sig_type=std_logic lab=plate1}
N 5000 100 5000 120 {lab=gnd}
C {lab_pin.sym} 5000 120 3 0 {name=l118 sig_type=std_logic lab=gnd}
N 4960 70 4940 70 {lab=drive1}
C {lab_pin.sym} 4940 70 0 0 {name=l119 sig_type=std_logic lab=drive1}
N 5000 70 5020 70 {lab=gnd}
C {lab_pin.sym} 5020 70 2 0 {name=l120 sig_type=std_logic lab=gnd}
T {minimum size} 5050 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5220 -200 0 0 {name=C1[1:0]
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 5220 -230 5220 -250 {lab=top}
C {lab_pin.sym} 5220 -250 1 0 {name=l121 sig_type=std_logic lab=top}
N 5220 -170 5220 -150 {lab=plate1}
C {lab_pin.sym} 5220 -150 3 0 {name=l122 sig_type=std_logic lab=plate1}
T {2 units} 5240 -160 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5380 0 0 0 {name=x0 VDD=vdd VSS=gnd prefix=sg13g2_ }
N 5340 0 5320 0 {lab=b0}
C {lab_pin.sym} 5320 0 0 0 {name=l123 sig_type=std_logic lab=b0}
N 5420 0 5440 0 {lab=drive0}
C {lab_pin.sym} 5440 0 2 0 {name=l124 sig_type=std_logic lab=drive0}
T {kit cell at the logic interface} 5340 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -70 0 0 {name=MP0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5620 -100 5620 -120 {lab=vref}
C {lab_pin.sym} 5620 -120 1 0 {name=l125 sig_type=std_logic lab=vref}
N 5620 -40 5620 -20 {lab=plate0}
C {lab_pin.sym} 5620 -20 3 0 {name=l126 sig_type=std_logic lab=plate0}
N 5580 -70 5560 -70 {lab=drive0}
C {lab_pin.sym} 5560 -70 0 0 {name=l127 sig_type=std_logic lab=drive0}
N 5620 -70 5640 -70 {lab=vref}
C {lab_pin.sym} 5640 -70 2 0 {name=l128 sig_type=std_logic lab=vref}
T {minimum size} 5670 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 70 0 0 {name=MN0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5620 40 5620 20 {lab=plate0}
C {lab_pin.sym} 5620 20 1 0 {name=l129 sig_type=std_logic lab=plate0}
N 5620 100 5620 120 {lab=gnd}
C {lab_pin.sym} 5620 120 3 0 {name=l130 sig_type=std_logic lab=gnd}
N 5580 70 5560 70 {lab=drive0}
C {lab_pin.sym} 5560 70 0 0 {name=l131 sig_type=std_logic lab=drive0}
N 5620 70 5640 70 {lab=gnd}
C {lab_pin.sym} 5640 70 2 0 {name=l132 sig_type=std_logic lab=gnd}
T {minimum size} 5670 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5840 -200 0 0 {name=C0
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 5840 -230 5840 -250 {lab=top}
C {lab_pin.sym} 5840 -250 1 0 {name=l133 sig_type=std_logic lab=top}
N 5840 -170 5840 -150 {lab=plate0}
C {lab_pin.sym} 5840 -150 3 0 {name=l134 sig_type=std_logic lab=plate0}
T {1 unit} 5860 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6000 -200 0 0 {name=CD
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 6000 -230 6000 -250 {lab=top}
C {lab_pin.sym} 6000 -250 1 0 {name=l135 sig_type=std_logic lab=top}
N 6000 -170 6000 -150 {lab=gnd}
C {lab_pin.sym} 6000 -150 3 0 {name=l136 sig_type=std_logic lab=gnd}
T {dummy unit, plate on gnd (1024 in all)} 6020 -160 0 0 0.25 0.25 {}
