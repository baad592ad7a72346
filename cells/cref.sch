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
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 0 0 0 {name=x1 VDD=vdd VSS=gnd prefix=sg13g2_ }
N -240 0 -260 0 {lab=ped}
C {lab_pin.sym} -260 0 0 0 {name=l6 sig_type=std_logic lab=ped}
N -160 0 -140 0 {lab=drive}
C {lab_pin.sym} -140 0 2 0 {name=l7 sig_type=std_logic lab=drive}
T {kit cell at the logic interface} -240 30 0 0 0.25 0.25 {}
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
