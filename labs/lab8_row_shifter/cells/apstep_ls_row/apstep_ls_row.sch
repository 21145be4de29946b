v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_ls_row: lab 8 row-cell up level shifter (two CoreSite rows), 1.2 V (VDD) -> 3.3 V (IOVDD)} -120 -260 0 0 0.4 0.4 {}
T {input inverter (lv, VDD)} -120 260 0 0 0.3 0.3 {}
T {pull-downs + cross-coupled pair (hv, IOVDD)} 240 260 0 0 0.3 0.3 {}
T {MN1/MN2 2.0/0.45, MP1/MP2 0.3/0.40: the sizes fit one row each} 240 290 0 0 0.25 0.25 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {opin.sym} 760 40 0 0 {name=p2 lab=X}
C {iopin.sym} -120 -160 0 1 {name=p3 lab=VDD}
C {iopin.sym} 200 -120 0 1 {name=p4 lab=IOVDD}
C {iopin.sym} 200 200 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 1 {name=MP1
l=0.40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -60 0 0 {name=MP2
l=0.40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 140 0 1 {name=MN1
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 140 0 0 {name=MN2
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -120 0 -20 0 {lab=A}
N -20 -100 -20 0 {lab=A}
N -20 0 -20 100 {lab=A}
N 20 -70 20 0 {lab=AB}
N 20 0 20 70 {lab=AB}
N 20 0 100 0 {lab=AB}
C {lab_pin.sym} 100 0 2 0 {name=l1 sig_type=std_logic lab=AB}
N -120 -160 20 -160 {lab=VDD}
N 20 -160 20 -130 {lab=VDD}
N 20 -100 120 -100 {lab=VDD}
C {lab_pin.sym} 120 -100 2 0 {name=l2 sig_type=std_logic lab=VDD}
N 20 130 20 160 {lab=VSS}
N 20 100 120 100 {lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 100 2 0 {name=l4 sig_type=std_logic lab=VSS}
N 200 -120 280 -120 {lab=IOVDD}
N 280 -120 580 -120 {lab=IOVDD}
N 280 -120 280 -90 {lab=IOVDD}
N 580 -120 580 -90 {lab=IOVDD}
N 280 -60 180 -60 {lab=IOVDD}
N 580 -60 680 -60 {lab=IOVDD}
C {lab_pin.sym} 180 -60 0 0 {name=l5 sig_type=std_logic lab=IOVDD}
C {lab_pin.sym} 680 -60 2 0 {name=l6 sig_type=std_logic lab=IOVDD}
N 280 -30 280 10 {lab=XB}
N 280 10 280 110 {lab=XB}
N 580 -30 580 40 {lab=X}
N 580 40 580 110 {lab=X}
N 580 40 760 40 {lab=X}
N 320 -60 380 -60 {lab=X}
N 380 -60 380 40 {lab=X}
N 380 40 580 40 {lab=X}
N 540 -60 480 -60 {lab=XB}
N 480 -60 480 10 {lab=XB}
N 480 10 280 10 {lab=XB}
C {lab_pin.sym} 280 10 0 0 {name=l7 sig_type=std_logic lab=XB}
N 320 140 360 140 {lab=A}
C {lab_pin.sym} 360 140 2 0 {name=l8 sig_type=std_logic lab=A}
N 540 140 500 140 {lab=AB}
C {lab_pin.sym} 500 140 0 0 {name=l9 sig_type=std_logic lab=AB}
N 280 170 280 200 {lab=VSS}
N 580 170 580 200 {lab=VSS}
N 200 200 280 200 {lab=VSS}
N 280 200 580 200 {lab=VSS}
N 280 140 180 140 {lab=VSS}
N 580 140 680 140 {lab=VSS}
C {lab_pin.sym} 180 140 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 140 2 0 {name=l11 sig_type=std_logic lab=VSS}
