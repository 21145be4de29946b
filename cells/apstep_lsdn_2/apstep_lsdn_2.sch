v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_lsdn_2: row-cell down level shifter, 3.3 V input -> 1.2 V (VDD), drive 2, no IOVDD pin} -160 -520 0 0 0.4 0.4 {}
T {input inverter (hv: its gates see 3.3 V) on VDD; MP1 wide: with only VDD (1.2 V) of gate drive it alone pulls AB up (the fall edge of X)} -120 200 0 0 0.3 0.3 {}
T {output inverter (lv, VDD), drive 2: AB -> X} 240 110 0 0 0.3 0.3 {}
C {ipin.sym} -160 -480 0 0 {name=p1 lab=A}
N -160 -480 -120 -480 {lab=A}
C {lab_pin.sym} -120 -480 2 0 {name=lp1 sig_type=std_logic lab=A}
C {opin.sym} 900 -480 0 0 {name=p2 lab=X}
N 900 -480 860 -480 {lab=X}
C {lab_pin.sym} 860 -480 0 0 {name=lp2 sig_type=std_logic lab=X}
C {iopin.sym} -160 -400 0 1 {name=p3 lab=VDD}
N -160 -400 -120 -400 {lab=VDD}
C {lab_pin.sym} -120 -400 2 0 {name=lp3 sig_type=std_logic lab=VDD}
C {iopin.sym} -160 -360 0 1 {name=p4 lab=VSS}
N -160 -360 -120 -360 {lab=VSS}
C {lab_pin.sym} -120 -360 2 0 {name=lp4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.40u
w=2.74u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -200 -60 -200 {lab=A}
C {lab_pin.sym} -60 -200 0 0 {name=l7 sig_type=std_logic lab=A}
N 20 -200 60 -200 {lab=VDD}
C {lab_pin.sym} 60 -200 2 0 {name=l8 sig_type=std_logic lab=VDD}
N 20 -170 20 -150 {lab=AB}
C {lab_pin.sym} 20 -150 2 0 {name=l9 sig_type=std_logic lab=AB}
N 20 -230 20 -250 {lab=VDD}
C {lab_pin.sym} 20 -250 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MN1
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 -40 -60 -40 {lab=A}
C {lab_pin.sym} -60 -40 0 0 {name=l11 sig_type=std_logic lab=A}
N 20 -40 60 -40 {lab=VSS}
C {lab_pin.sym} 60 -40 2 0 {name=l12 sig_type=std_logic lab=VSS}
N 20 -10 20 10 {lab=VSS}
C {lab_pin.sym} 20 10 2 0 {name=l13 sig_type=std_logic lab=VSS}
N 20 -70 20 -90 {lab=AB}
C {lab_pin.sym} 20 -90 2 0 {name=l14 sig_type=std_logic lab=AB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 -200 240 -200 {lab=AB}
C {lab_pin.sym} 240 -200 0 0 {name=l15 sig_type=std_logic lab=AB}
N 320 -200 360 -200 {lab=VDD}
C {lab_pin.sym} 360 -200 2 0 {name=l16 sig_type=std_logic lab=VDD}
N 320 -170 320 -150 {lab=X}
C {lab_pin.sym} 320 -150 2 0 {name=l17 sig_type=std_logic lab=X}
N 320 -230 320 -250 {lab=VDD}
C {lab_pin.sym} 320 -250 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=MN2
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 -40 240 -40 {lab=AB}
C {lab_pin.sym} 240 -40 0 0 {name=l19 sig_type=std_logic lab=AB}
N 320 -40 360 -40 {lab=VSS}
C {lab_pin.sym} 360 -40 2 0 {name=l20 sig_type=std_logic lab=VSS}
N 320 -10 320 10 {lab=VSS}
C {lab_pin.sym} 320 10 2 0 {name=l21 sig_type=std_logic lab=VSS}
N 320 -70 320 -90 {lab=X}
C {lab_pin.sym} 320 -90 2 0 {name=l22 sig_type=std_logic lab=X}
