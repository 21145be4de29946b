v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_lsup_1: row-cell up level shifter, 1.2 V (VDD) -> 3.3 V (IOVDD), drive 1} -160 -520 0 0 0.4 0.4 {}
T {input inverter (lv, VDD)} -120 200 0 0 0.3 0.3 {}
T {cross-coupled latch (hv, IOVDD)} 240 80 0 0 0.3 0.3 {}
T {output inverter (hv, IOVDD), drive 1: XB -> X} 680 110 0 0 0.3 0.3 {}
C {ipin.sym} -160 -480 0 0 {name=p1 lab=A}
N -160 -480 -120 -480 {lab=A}
C {lab_pin.sym} -120 -480 2 0 {name=lp1 sig_type=std_logic lab=A}
C {opin.sym} 900 -480 0 0 {name=p2 lab=X}
N 900 -480 860 -480 {lab=X}
C {lab_pin.sym} 860 -480 0 0 {name=lp2 sig_type=std_logic lab=X}
C {iopin.sym} -160 -400 0 1 {name=p3 lab=VDD}
N -160 -400 -120 -400 {lab=VDD}
C {lab_pin.sym} -120 -400 2 0 {name=lp3 sig_type=std_logic lab=VDD}
C {iopin.sym} -160 -360 0 1 {name=p4 lab=IOVDD}
N -160 -360 -120 -360 {lab=IOVDD}
C {lab_pin.sym} -120 -360 2 0 {name=lp4 sig_type=std_logic lab=IOVDD}
C {iopin.sym} -160 -320 0 1 {name=p5 lab=VSS}
N -160 -320 -120 -320 {lab=VSS}
C {lab_pin.sym} -120 -320 2 0 {name=lp5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPL
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MNL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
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
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -220 0 0 {name=MP1
l=0.40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -220 240 -220 {lab=Y}
C {lab_pin.sym} 240 -220 0 0 {name=l15 sig_type=std_logic lab=Y}
N 320 -220 360 -220 {lab=IOVDD}
C {lab_pin.sym} 360 -220 2 0 {name=l16 sig_type=std_logic lab=IOVDD}
N 320 -190 320 -170 {lab=XB}
C {lab_pin.sym} 320 -170 2 0 {name=l17 sig_type=std_logic lab=XB}
N 320 -250 320 -270 {lab=IOVDD}
C {lab_pin.sym} 320 -270 2 0 {name=l18 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -220 0 0 {name=MP2
l=0.40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 -220 460 -220 {lab=XB}
C {lab_pin.sym} 460 -220 0 0 {name=l19 sig_type=std_logic lab=XB}
N 540 -220 580 -220 {lab=IOVDD}
C {lab_pin.sym} 580 -220 2 0 {name=l20 sig_type=std_logic lab=IOVDD}
N 540 -190 540 -170 {lab=Y}
C {lab_pin.sym} 540 -170 2 0 {name=l21 sig_type=std_logic lab=Y}
N 540 -250 540 -270 {lab=IOVDD}
C {lab_pin.sym} 540 -270 2 0 {name=l22 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -40 0 0 {name=MN1
l=0.45u
w=3.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 -40 240 -40 {lab=A}
C {lab_pin.sym} 240 -40 0 0 {name=l23 sig_type=std_logic lab=A}
N 320 -40 360 -40 {lab=VSS}
C {lab_pin.sym} 360 -40 2 0 {name=l24 sig_type=std_logic lab=VSS}
N 320 -10 320 10 {lab=VSS}
C {lab_pin.sym} 320 10 2 0 {name=l25 sig_type=std_logic lab=VSS}
N 320 -70 320 -90 {lab=XB}
C {lab_pin.sym} 320 -90 2 0 {name=l26 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -40 0 0 {name=MN2
l=0.45u
w=3.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 -40 460 -40 {lab=AB}
C {lab_pin.sym} 460 -40 0 0 {name=l27 sig_type=std_logic lab=AB}
N 540 -40 580 -40 {lab=VSS}
C {lab_pin.sym} 580 -40 2 0 {name=l28 sig_type=std_logic lab=VSS}
N 540 -10 540 10 {lab=VSS}
C {lab_pin.sym} 540 10 2 0 {name=l29 sig_type=std_logic lab=VSS}
N 540 -70 540 -90 {lab=Y}
C {lab_pin.sym} 540 -90 2 0 {name=l30 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -220 0 0 {name=MPO
l=0.40u
w=0.7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 720 -220 680 -220 {lab=XB}
C {lab_pin.sym} 680 -220 0 0 {name=l31 sig_type=std_logic lab=XB}
N 760 -220 800 -220 {lab=IOVDD}
C {lab_pin.sym} 800 -220 2 0 {name=l32 sig_type=std_logic lab=IOVDD}
N 760 -190 760 -170 {lab=X}
C {lab_pin.sym} 760 -170 2 0 {name=l33 sig_type=std_logic lab=X}
N 760 -250 760 -270 {lab=IOVDD}
C {lab_pin.sym} 760 -270 2 0 {name=l34 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -40 0 0 {name=MNO
l=0.45u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 720 -40 680 -40 {lab=XB}
C {lab_pin.sym} 680 -40 0 0 {name=l35 sig_type=std_logic lab=XB}
N 760 -40 800 -40 {lab=VSS}
C {lab_pin.sym} 800 -40 2 0 {name=l36 sig_type=std_logic lab=VSS}
N 760 -10 760 10 {lab=VSS}
C {lab_pin.sym} 760 10 2 0 {name=l37 sig_type=std_logic lab=VSS}
N 760 -70 760 -90 {lab=X}
C {lab_pin.sym} 760 -90 2 0 {name=l38 sig_type=std_logic lab=X}
