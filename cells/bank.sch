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
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -80 0 0 {name=MIP9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -180 -110 -180 -130 {lab=vdd}
C {lab_pin.sym} -180 -130 1 0 {name=li9a sig_type=std_logic lab=vdd}
N -180 -50 -180 -30 {lab=drive9}
C {lab_pin.sym} -180 -30 3 0 {name=li9b sig_type=std_logic lab=drive9}
N -220 -80 -240 -80 {lab=b9}
C {lab_pin.sym} -240 -80 0 0 {name=li9c sig_type=std_logic lab=b9}
N -180 -80 -160 -80 {lab=vdd}
C {lab_pin.sym} -160 -80 2 0 {name=li9d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 80 0 0 {name=MIN9
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -180 50 -180 30 {lab=drive9}
C {lab_pin.sym} -180 30 1 0 {name=li9e sig_type=std_logic lab=drive9}
N -180 110 -180 130 {lab=gnd}
C {lab_pin.sym} -180 130 3 0 {name=li9f sig_type=std_logic lab=gnd}
N -220 80 -240 80 {lab=b9}
C {lab_pin.sym} -240 80 0 0 {name=li9g sig_type=std_logic lab=b9}
N -180 80 -160 80 {lab=gnd}
C {lab_pin.sym} -160 80 2 0 {name=li9h sig_type=std_logic lab=gnd}
T {own inverter, not the kit's: idle leakage} -260 160 0 0 0.25 0.25 {}
T {thick-oxide NMOS: 0.05 nA at ff_hot} -260 180 0 0 0.25 0.25 {}
T {plate within 1/4 LSB 15 ns after b9 at ss_cold (kit cell 11 ns)} -260 200 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -80 0 0 {name=MIP8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 440 -110 440 -130 {lab=vdd}
C {lab_pin.sym} 440 -130 1 0 {name=li8a sig_type=std_logic lab=vdd}
N 440 -50 440 -30 {lab=drive8}
C {lab_pin.sym} 440 -30 3 0 {name=li8b sig_type=std_logic lab=drive8}
N 400 -80 380 -80 {lab=b8}
C {lab_pin.sym} 380 -80 0 0 {name=li8c sig_type=std_logic lab=b8}
N 440 -80 460 -80 {lab=vdd}
C {lab_pin.sym} 460 -80 2 0 {name=li8d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 80 0 0 {name=MIN8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 50 440 30 {lab=drive8}
C {lab_pin.sym} 440 30 1 0 {name=li8e sig_type=std_logic lab=drive8}
N 440 110 440 130 {lab=gnd}
C {lab_pin.sym} 440 130 3 0 {name=li8f sig_type=std_logic lab=gnd}
N 400 80 380 80 {lab=b8}
C {lab_pin.sym} 380 80 0 0 {name=li8g sig_type=std_logic lab=b8}
N 440 80 460 80 {lab=gnd}
C {lab_pin.sym} 460 80 2 0 {name=li8h sig_type=std_logic lab=gnd}
T {own inverter, not the kit's: idle leakage} 360 160 0 0 0.25 0.25 {}
T {thick-oxide NMOS: 0.05 nA at ff_hot} 360 180 0 0 0.25 0.25 {}
T {the same size as bit 9's: least leakage, ample speed} 360 200 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -80 0 0 {name=MIP7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 -110 1060 -130 {lab=vdd}
C {lab_pin.sym} 1060 -130 1 0 {name=li7a sig_type=std_logic lab=vdd}
N 1060 -50 1060 -30 {lab=drive7}
C {lab_pin.sym} 1060 -30 3 0 {name=li7b sig_type=std_logic lab=drive7}
N 1020 -80 1000 -80 {lab=b7}
C {lab_pin.sym} 1000 -80 0 0 {name=li7c sig_type=std_logic lab=b7}
N 1060 -80 1080 -80 {lab=vdd}
C {lab_pin.sym} 1080 -80 2 0 {name=li7d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 80 0 0 {name=MIN7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1060 50 1060 30 {lab=drive7}
C {lab_pin.sym} 1060 30 1 0 {name=li7e sig_type=std_logic lab=drive7}
N 1060 110 1060 130 {lab=gnd}
C {lab_pin.sym} 1060 130 3 0 {name=li7f sig_type=std_logic lab=gnd}
N 1020 80 1000 80 {lab=b7}
C {lab_pin.sym} 1000 80 0 0 {name=li7g sig_type=std_logic lab=b7}
N 1060 80 1080 80 {lab=gnd}
C {lab_pin.sym} 1080 80 2 0 {name=li7h sig_type=std_logic lab=gnd}
T {own inverter, not the kit's: idle leakage} 980 160 0 0 0.25 0.25 {}
T {thick-oxide NMOS: 0.05 nA at ff_hot} 980 180 0 0 0.25 0.25 {}
T {the same size as bit 9's: least leakage, ample speed} 980 200 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -80 0 0 {name=MIP6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1680 -110 1680 -130 {lab=vdd}
C {lab_pin.sym} 1680 -130 1 0 {name=li6a sig_type=std_logic lab=vdd}
N 1680 -50 1680 -30 {lab=drive6}
C {lab_pin.sym} 1680 -30 3 0 {name=li6b sig_type=std_logic lab=drive6}
N 1640 -80 1620 -80 {lab=b6}
C {lab_pin.sym} 1620 -80 0 0 {name=li6c sig_type=std_logic lab=b6}
N 1680 -80 1700 -80 {lab=vdd}
C {lab_pin.sym} 1700 -80 2 0 {name=li6d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 80 0 0 {name=MIN6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 50 1680 30 {lab=drive6}
C {lab_pin.sym} 1680 30 1 0 {name=li6e sig_type=std_logic lab=drive6}
N 1680 110 1680 130 {lab=gnd}
C {lab_pin.sym} 1680 130 3 0 {name=li6f sig_type=std_logic lab=gnd}
N 1640 80 1620 80 {lab=b6}
C {lab_pin.sym} 1620 80 0 0 {name=li6g sig_type=std_logic lab=b6}
N 1680 80 1700 80 {lab=gnd}
C {lab_pin.sym} 1700 80 2 0 {name=li6h sig_type=std_logic lab=gnd}
T {own inverter, not the kit's: idle leakage} 1600 160 0 0 0.25 0.25 {}
T {thick-oxide NMOS: 0.05 nA at ff_hot} 1600 180 0 0 0.25 0.25 {}
T {the same size as bit 9's: least leakage, ample speed} 1600 200 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -80 0 0 {name=MIP5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2300 -110 2300 -130 {lab=vdd}
C {lab_pin.sym} 2300 -130 1 0 {name=li5a sig_type=std_logic lab=vdd}
N 2300 -50 2300 -30 {lab=drive5}
C {lab_pin.sym} 2300 -30 3 0 {name=li5b sig_type=std_logic lab=drive5}
N 2260 -80 2240 -80 {lab=b5}
C {lab_pin.sym} 2240 -80 0 0 {name=li5c sig_type=std_logic lab=b5}
N 2300 -80 2320 -80 {lab=vdd}
C {lab_pin.sym} 2320 -80 2 0 {name=li5d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 80 0 0 {name=MIN5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2300 50 2300 30 {lab=drive5}
C {lab_pin.sym} 2300 30 1 0 {name=li5e sig_type=std_logic lab=drive5}
N 2300 110 2300 130 {lab=gnd}
C {lab_pin.sym} 2300 130 3 0 {name=li5f sig_type=std_logic lab=gnd}
N 2260 80 2240 80 {lab=b5}
C {lab_pin.sym} 2240 80 0 0 {name=li5g sig_type=std_logic lab=b5}
N 2300 80 2320 80 {lab=gnd}
C {lab_pin.sym} 2320 80 2 0 {name=li5h sig_type=std_logic lab=gnd}
T {own inverter, not the kit's: idle leakage} 2220 160 0 0 0.25 0.25 {}
T {thick-oxide NMOS: 0.05 nA at ff_hot} 2220 180 0 0 0.25 0.25 {}
T {the same size as bit 9's: least leakage, ample speed} 2220 200 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -80 0 0 {name=MIP4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2920 -110 2920 -130 {lab=vdd}
C {lab_pin.sym} 2920 -130 1 0 {name=li4a sig_type=std_logic lab=vdd}
N 2920 -50 2920 -30 {lab=drive4}
C {lab_pin.sym} 2920 -30 3 0 {name=li4b sig_type=std_logic lab=drive4}
N 2880 -80 2860 -80 {lab=b4}
C {lab_pin.sym} 2860 -80 0 0 {name=li4c sig_type=std_logic lab=b4}
N 2920 -80 2940 -80 {lab=vdd}
C {lab_pin.sym} 2940 -80 2 0 {name=li4d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 80 0 0 {name=MIN4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2920 50 2920 30 {lab=drive4}
C {lab_pin.sym} 2920 30 1 0 {name=li4e sig_type=std_logic lab=drive4}
N 2920 110 2920 130 {lab=gnd}
C {lab_pin.sym} 2920 130 3 0 {name=li4f sig_type=std_logic lab=gnd}
N 2880 80 2860 80 {lab=b4}
C {lab_pin.sym} 2860 80 0 0 {name=li4g sig_type=std_logic lab=b4}
N 2920 80 2940 80 {lab=gnd}
C {lab_pin.sym} 2940 80 2 0 {name=li4h sig_type=std_logic lab=gnd}
T {own inverter, not the kit's: idle leakage} 2840 160 0 0 0.25 0.25 {}
T {thick-oxide NMOS: 0.05 nA at ff_hot} 2840 180 0 0 0.25 0.25 {}
T {the same size as bit 9's: least leakage, ample speed} 2840 200 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -80 0 0 {name=MIP3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3540 -110 3540 -130 {lab=vdd}
C {lab_pin.sym} 3540 -130 1 0 {name=li3a sig_type=std_logic lab=vdd}
N 3540 -50 3540 -30 {lab=drive3}
C {lab_pin.sym} 3540 -30 3 0 {name=li3b sig_type=std_logic lab=drive3}
N 3500 -80 3480 -80 {lab=b3}
C {lab_pin.sym} 3480 -80 0 0 {name=li3c sig_type=std_logic lab=b3}
N 3540 -80 3560 -80 {lab=vdd}
C {lab_pin.sym} 3560 -80 2 0 {name=li3d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 80 0 0 {name=MIN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3540 50 3540 30 {lab=drive3}
C {lab_pin.sym} 3540 30 1 0 {name=li3e sig_type=std_logic lab=drive3}
N 3540 110 3540 130 {lab=gnd}
C {lab_pin.sym} 3540 130 3 0 {name=li3f sig_type=std_logic lab=gnd}
N 3500 80 3480 80 {lab=b3}
C {lab_pin.sym} 3480 80 0 0 {name=li3g sig_type=std_logic lab=b3}
N 3540 80 3560 80 {lab=gnd}
C {lab_pin.sym} 3560 80 2 0 {name=li3h sig_type=std_logic lab=gnd}
T {own inverter, not the kit's: idle leakage} 3460 160 0 0 0.25 0.25 {}
T {thick-oxide NMOS: 0.05 nA at ff_hot} 3460 180 0 0 0.25 0.25 {}
T {the same size as bit 9's: least leakage, ample speed} 3460 200 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 -80 0 0 {name=MIP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4160 -110 4160 -130 {lab=vdd}
C {lab_pin.sym} 4160 -130 1 0 {name=li2a sig_type=std_logic lab=vdd}
N 4160 -50 4160 -30 {lab=drive2}
C {lab_pin.sym} 4160 -30 3 0 {name=li2b sig_type=std_logic lab=drive2}
N 4120 -80 4100 -80 {lab=b2}
C {lab_pin.sym} 4100 -80 0 0 {name=li2c sig_type=std_logic lab=b2}
N 4160 -80 4180 -80 {lab=vdd}
C {lab_pin.sym} 4180 -80 2 0 {name=li2d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4140 80 0 0 {name=MIN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4160 50 4160 30 {lab=drive2}
C {lab_pin.sym} 4160 30 1 0 {name=li2e sig_type=std_logic lab=drive2}
N 4160 110 4160 130 {lab=gnd}
C {lab_pin.sym} 4160 130 3 0 {name=li2f sig_type=std_logic lab=gnd}
N 4120 80 4100 80 {lab=b2}
C {lab_pin.sym} 4100 80 0 0 {name=li2g sig_type=std_logic lab=b2}
N 4160 80 4180 80 {lab=gnd}
C {lab_pin.sym} 4180 80 2 0 {name=li2h sig_type=std_logic lab=gnd}
T {own inverter, not the kit's: idle leakage} 4080 160 0 0 0.25 0.25 {}
T {thick-oxide NMOS: 0.05 nA at ff_hot} 4080 180 0 0 0.25 0.25 {}
T {the same size as bit 9's: least leakage, ample speed} 4080 200 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 -80 0 0 {name=MIP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4780 -110 4780 -130 {lab=vdd}
C {lab_pin.sym} 4780 -130 1 0 {name=li1a sig_type=std_logic lab=vdd}
N 4780 -50 4780 -30 {lab=drive1}
C {lab_pin.sym} 4780 -30 3 0 {name=li1b sig_type=std_logic lab=drive1}
N 4740 -80 4720 -80 {lab=b1}
C {lab_pin.sym} 4720 -80 0 0 {name=li1c sig_type=std_logic lab=b1}
N 4780 -80 4800 -80 {lab=vdd}
C {lab_pin.sym} 4800 -80 2 0 {name=li1d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 80 0 0 {name=MIN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4780 50 4780 30 {lab=drive1}
C {lab_pin.sym} 4780 30 1 0 {name=li1e sig_type=std_logic lab=drive1}
N 4780 110 4780 130 {lab=gnd}
C {lab_pin.sym} 4780 130 3 0 {name=li1f sig_type=std_logic lab=gnd}
N 4740 80 4720 80 {lab=b1}
C {lab_pin.sym} 4720 80 0 0 {name=li1g sig_type=std_logic lab=b1}
N 4780 80 4800 80 {lab=gnd}
C {lab_pin.sym} 4800 80 2 0 {name=li1h sig_type=std_logic lab=gnd}
T {own inverter, not the kit's: idle leakage} 4700 160 0 0 0.25 0.25 {}
T {thick-oxide NMOS: 0.05 nA at ff_hot} 4700 180 0 0 0.25 0.25 {}
T {the same size as bit 9's: least leakage, ample speed} 4700 200 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 -80 0 0 {name=MIP0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5400 -110 5400 -130 {lab=vdd}
C {lab_pin.sym} 5400 -130 1 0 {name=li0a sig_type=std_logic lab=vdd}
N 5400 -50 5400 -30 {lab=drive0}
C {lab_pin.sym} 5400 -30 3 0 {name=li0b sig_type=std_logic lab=drive0}
N 5360 -80 5340 -80 {lab=b0}
C {lab_pin.sym} 5340 -80 0 0 {name=li0c sig_type=std_logic lab=b0}
N 5400 -80 5420 -80 {lab=vdd}
C {lab_pin.sym} 5420 -80 2 0 {name=li0d sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5380 80 0 0 {name=MIN0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5400 50 5400 30 {lab=drive0}
C {lab_pin.sym} 5400 30 1 0 {name=li0e sig_type=std_logic lab=drive0}
N 5400 110 5400 130 {lab=gnd}
C {lab_pin.sym} 5400 130 3 0 {name=li0f sig_type=std_logic lab=gnd}
N 5360 80 5340 80 {lab=b0}
C {lab_pin.sym} 5340 80 0 0 {name=li0g sig_type=std_logic lab=b0}
N 5400 80 5420 80 {lab=gnd}
C {lab_pin.sym} 5420 80 2 0 {name=li0h sig_type=std_logic lab=gnd}
T {own inverter, not the kit's: idle leakage} 5320 160 0 0 0.25 0.25 {}
T {thick-oxide NMOS: 0.05 nA at ff_hot} 5320 180 0 0 0.25 0.25 {}
T {the same size as bit 9's: least leakage, ample speed} 5320 200 0 0 0.25 0.25 {}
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
