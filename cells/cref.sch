v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=top}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=ped}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vref}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=gnd}
T {reference cap, 1024 units as in the bank, 48 of them on the pedestal driver} -400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -80 0 0 {name=MIPped
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -180 -110 -180 -130 {lab=vdd}
C {lab_pin.sym} -180 -130 1 0 {name=lipeda sig_type=std_logic lab=vdd}
N -180 -50 -180 -30 {lab=drive}
C {lab_pin.sym} -180 -30 3 0 {name=lipedb sig_type=std_logic lab=drive}
N -220 -80 -240 -80 {lab=ped}
C {lab_pin.sym} -240 -80 0 0 {name=lipedc sig_type=std_logic lab=ped}
N -180 -80 -160 -80 {lab=vdd}
C {lab_pin.sym} -160 -80 2 0 {name=lipedd sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 80 0 0 {name=MINped
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -180 50 -180 30 {lab=drive}
C {lab_pin.sym} -180 30 1 0 {name=lipede sig_type=std_logic lab=drive}
N -180 110 -180 130 {lab=gnd}
C {lab_pin.sym} -180 130 3 0 {name=lipedf sig_type=std_logic lab=gnd}
N -220 80 -240 80 {lab=ped}
C {lab_pin.sym} -240 80 0 0 {name=lipedg sig_type=std_logic lab=ped}
N -180 80 -160 80 {lab=gnd}
C {lab_pin.sym} -160 80 2 0 {name=lipedh sig_type=std_logic lab=gnd}
T {own inverter, not the kit's: idle leakage} -260 160 0 0 0.25 0.25 {}
T {thick-oxide NMOS: 0.05 nA at ff_hot} -260 180 0 0 0.25 0.25 {}
T {pedestal plate, 48 units: within 1/4 LSB in 20 ns at ss_cold} -260 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -70 0 0 {name=MP1
l=0.13u
w=2.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 40 -100 40 -120 {lab=vref}
C {lab_pin.sym} 40 -120 1 0 {name=l8 sig_type=std_logic lab=vref}
N 40 -40 40 -20 {lab=plate}
C {lab_pin.sym} 40 -20 3 0 {name=l9 sig_type=std_logic lab=plate}
N 0 -70 -20 -70 {lab=drive}
C {lab_pin.sym} -20 -70 0 0 {name=l10 sig_type=std_logic lab=drive}
N 40 -70 60 -70 {lab=vref}
C {lab_pin.sym} 60 -70 2 0 {name=l11 sig_type=std_logic lab=vref}
T {sized as bit 6 (64 units), for 48} 90 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 70 0 0 {name=MN1
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 40 40 40 20 {lab=plate}
C {lab_pin.sym} 40 20 1 0 {name=l12 sig_type=std_logic lab=plate}
N 40 100 40 120 {lab=gnd}
C {lab_pin.sym} 40 120 3 0 {name=l13 sig_type=std_logic lab=gnd}
N 0 70 -20 70 {lab=drive}
C {lab_pin.sym} -20 70 0 0 {name=l14 sig_type=std_logic lab=drive}
N 40 70 60 70 {lab=gnd}
C {lab_pin.sym} 60 70 2 0 {name=l15 sig_type=std_logic lab=gnd}
T {sized as bit 6} 90 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CP[47:0]
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 200 -230 200 -250 {lab=top}
C {lab_pin.sym} 200 -250 1 0 {name=l16 sig_type=std_logic lab=top}
N 200 -170 200 -150 {lab=plate}
C {lab_pin.sym} 200 -150 3 0 {name=l17 sig_type=std_logic lab=plate}
T {pedestal group, 48 units: about 28 mV, which centres both modes' codes in their ranges} 220 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CG[975:0]
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X}
N 600 -230 600 -250 {lab=top}
C {lab_pin.sym} 600 -250 1 0 {name=l18 sig_type=std_logic lab=top}
N 600 -170 600 -150 {lab=gnd}
C {lab_pin.sym} 600 -150 3 0 {name=l19 sig_type=std_logic lab=gnd}
T {976 units on gnd} 620 -160 0 0 0.25 0.25 {}
