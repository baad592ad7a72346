v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=in}
C {opin.sym} -600 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=ctl}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=clr}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vddh}
C {iopin.sym} -600 40 0 0 {name=p7 lab=gnd}
T {level shifter, vdd to vddh} -420 -300 0 0 0.3 0.3 {}
T {ctl complement} -500 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 0 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -400 -30 -400 -50 {lab=vdd}
C {lab_pin.sym} -400 -50 1 0 {name=l8 sig_type=std_logic lab=vdd}
N -400 30 -400 50 {lab=ctl_n}
C {lab_pin.sym} -400 50 3 0 {name=l9 sig_type=std_logic lab=ctl_n}
N -440 0 -460 0 {lab=ctl}
C {lab_pin.sym} -460 0 0 0 {name=l10 sig_type=std_logic lab=ctl}
N -400 0 -380 0 {lab=vdd}
C {lab_pin.sym} -380 0 2 0 {name=l11 sig_type=std_logic lab=vdd}
T {fast rise: starts turn-off} -350 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 160 0 0 {name=M8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -400 130 -400 110 {lab=ctl_n}
C {lab_pin.sym} -400 110 1 0 {name=l12 sig_type=std_logic lab=ctl_n}
N -400 190 -400 210 {lab=gnd}
C {lab_pin.sym} -400 210 3 0 {name=l13 sig_type=std_logic lab=gnd}
N -440 160 -460 160 {lab=ctl}
C {lab_pin.sym} -460 160 0 0 {name=l14 sig_type=std_logic lab=ctl}
N -400 160 -380 160 {lab=gnd}
C {lab_pin.sym} -380 160 2 0 {name=l15 sig_type=std_logic lab=gnd}
T {thick oxide: idle leakage} -350 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -100 0 0 {name=M3
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -80 -130 -80 -150 {lab=vddh}
C {lab_pin.sym} -80 -150 1 0 {name=l16 sig_type=std_logic lab=vddh}
N -80 -70 -80 -50 {lab=gate}
C {lab_pin.sym} -80 -50 3 0 {name=l17 sig_type=std_logic lab=gate}
N -120 -100 -140 -100 {lab=gate_n}
C {lab_pin.sym} -140 -100 0 0 {name=l18 sig_type=std_logic lab=gate_n}
N -80 -100 -60 -100 {lab=vddh}
C {lab_pin.sym} -60 -100 2 0 {name=l19 sig_type=std_logic lab=vddh}
T {weakest: slow turn-on, M1 wins} -30 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M4
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -130 320 -150 {lab=vddh}
C {lab_pin.sym} 320 -150 1 0 {name=l20 sig_type=std_logic lab=vddh}
N 320 -70 320 -50 {lab=gate_n}
C {lab_pin.sym} 320 -50 3 0 {name=l21 sig_type=std_logic lab=gate_n}
N 280 -100 260 -100 {lab=gate}
C {lab_pin.sym} 260 -100 0 0 {name=l22 sig_type=std_logic lab=gate}
N 320 -100 340 -100 {lab=vddh}
C {lab_pin.sym} 340 -100 2 0 {name=l23 sig_type=std_logic lab=vddh}
T {weak, long: M2 wins at ss} 370 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 120 0 0 {name=M1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -80 90 -80 70 {lab=gate}
C {lab_pin.sym} -80 70 1 0 {name=l24 sig_type=std_logic lab=gate}
N -80 150 -80 170 {lab=gnd}
C {lab_pin.sym} -80 170 3 0 {name=l25 sig_type=std_logic lab=gnd}
N -120 120 -140 120 {lab=ctl_n}
C {lab_pin.sym} -140 120 0 0 {name=l26 sig_type=std_logic lab=ctl_n}
N -80 120 -60 120 {lab=gnd}
C {lab_pin.sym} -60 120 2 0 {name=l27 sig_type=std_logic lab=gnd}
T {fast turn-off, beats M3 at ss} -30 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=M2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 90 320 70 {lab=gate_n}
C {lab_pin.sym} 320 70 1 0 {name=l28 sig_type=std_logic lab=gate_n}
N 320 150 320 170 {lab=gnd}
C {lab_pin.sym} 320 170 3 0 {name=l29 sig_type=std_logic lab=gnd}
N 280 120 260 120 {lab=ctl}
C {lab_pin.sym} 260 120 0 0 {name=l30 sig_type=std_logic lab=ctl}
N 320 120 340 120 {lab=gnd}
C {lab_pin.sym} 340 120 2 0 {name=l31 sig_type=std_logic lab=gnd}
T {beats M4 at ss} 370 90 0 0 0.25 0.25 {}
T {sampling switch and clear} 700 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M5
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 720 -130 720 -150 {lab=in}
C {lab_pin.sym} 720 -150 1 0 {name=l32 sig_type=std_logic lab=in}
N 720 -70 720 -50 {lab=out}
C {lab_pin.sym} 720 -50 3 0 {name=l33 sig_type=std_logic lab=out}
N 680 -100 660 -100 {lab=gate}
C {lab_pin.sym} 660 -100 0 0 {name=l34 sig_type=std_logic lab=gate}
N 720 -100 740 -100 {lab=gnd}
C {lab_pin.sym} 740 -100 2 0 {name=l35 sig_type=std_logic lab=gnd}
T {Ron ~550 Ohm at 1 V in, 3.0 V} 770 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=M6
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 720 90 720 70 {lab=out}
C {lab_pin.sym} 720 70 1 0 {name=l36 sig_type=std_logic lab=out}
N 720 150 720 170 {lab=gnd}
C {lab_pin.sym} 720 170 3 0 {name=l37 sig_type=std_logic lab=gnd}
N 680 120 660 120 {lab=clr}
C {lab_pin.sym} 660 120 0 0 {name=l38 sig_type=std_logic lab=clr}
N 720 120 740 120 {lab=gnd}
C {lab_pin.sym} 740 120 2 0 {name=l39 sig_type=std_logic lab=gnd}
T {2.2 pF to 0.1 mV in 50 ns at ss} 770 90 0 0 0.25 0.25 {}
T {Switch gate (net gate) falls by M1 directly but rises only after M2 has turned M3 on,} -420 260 0 0 0.3 0.3 {}
T {so the switch opens faster than it closes (break-before-make at a shared clock edge).} -420 290 0 0 0.3 0.3 {}
