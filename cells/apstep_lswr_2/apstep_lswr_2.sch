v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_lswr_2: wide-range core level shifter, A in VDDL (0.4 .. 1.32 V) -> X in VDD, drive 2, thin oxide} -160 -560 0 0 0.4 0.4 {}
T {input inverter on VDDL (MPI in its own NWell on VDDL)} -120 200 0 0 0.3 0.3 {}
T {mirror input MN1 and enable MNE (gate X); diode MPD, mirror output MPM lifts Z when A falls} 240 260 0 0 0.3 0.3 {}
T {MN2 pulls Z down when A rises, against only the keeper MPK + diode MPKD} 560 110 0 0 0.3 0.3 {}
T {output inverter on VDD, drive 2: Z -> X} 1140 110 0 0 0.3 0.3 {}
C {ipin.sym} -160 -520 0 0 {name=p1 lab=A}
N -160 -520 -120 -520 {lab=A}
C {lab_pin.sym} -120 -520 2 0 {name=l1 sig_type=std_logic lab=A}
C {opin.sym} 1500 -520 0 0 {name=p2 lab=X}
N 1500 -520 1460 -520 {lab=X}
C {lab_pin.sym} 1460 -520 0 0 {name=l2 sig_type=std_logic lab=X}
C {iopin.sym} -160 -440 0 1 {name=p3 lab=VDD}
N -160 -440 -120 -440 {lab=VDD}
C {lab_pin.sym} -120 -440 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {iopin.sym} -160 -400 0 1 {name=p4 lab=VDDL}
N -160 -400 -120 -400 {lab=VDDL}
C {lab_pin.sym} -120 -400 2 0 {name=l4 sig_type=std_logic lab=VDDL}
C {iopin.sym} -160 -360 0 1 {name=p5 lab=VSS}
N -160 -360 -120 -360 {lab=VSS}
C {lab_pin.sym} -120 -360 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPI
l=0.30u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 -200 -60 -200 {lab=A}
C {lab_pin.sym} -60 -200 0 0 {name=l6 sig_type=std_logic lab=A}
N 20 -200 60 -200 {lab=VDDL}
C {lab_pin.sym} 60 -200 2 0 {name=l7 sig_type=std_logic lab=VDDL}
N 20 -230 20 -250 {lab=VDDL}
C {lab_pin.sym} 20 -250 2 0 {name=l8 sig_type=std_logic lab=VDDL}
N 20 -170 20 -150 {lab=AB}
C {lab_pin.sym} 20 -150 2 0 {name=l9 sig_type=std_logic lab=AB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MNI
l=0.30u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 -40 -60 -40 {lab=A}
C {lab_pin.sym} -60 -40 0 0 {name=l10 sig_type=std_logic lab=A}
N 20 -40 60 -40 {lab=VSS}
C {lab_pin.sym} 60 -40 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 20 -70 20 -90 {lab=AB}
C {lab_pin.sym} 20 -90 2 0 {name=l12 sig_type=std_logic lab=AB}
N 20 -10 20 10 {lab=VSS}
C {lab_pin.sym} 20 10 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MN1
l=0.30u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 120 240 120 {lab=AB}
C {lab_pin.sym} 240 120 0 0 {name=l14 sig_type=std_logic lab=AB}
N 320 120 360 120 {lab=VSS}
C {lab_pin.sym} 360 120 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 320 90 320 70 {lab=N1}
C {lab_pin.sym} 320 70 2 0 {name=l16 sig_type=std_logic lab=N1}
N 320 150 320 170 {lab=VSS}
C {lab_pin.sym} 320 170 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=MNE
l=0.30u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 -40 240 -40 {lab=X}
C {lab_pin.sym} 240 -40 0 0 {name=l18 sig_type=std_logic lab=X}
N 320 -40 360 -40 {lab=VSS}
C {lab_pin.sym} 360 -40 2 0 {name=l19 sig_type=std_logic lab=VSS}
N 320 -70 320 -90 {lab=D}
C {lab_pin.sym} 320 -90 2 0 {name=l20 sig_type=std_logic lab=D}
N 320 -10 320 10 {lab=N1}
C {lab_pin.sym} 320 10 2 0 {name=l21 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 -200 240 -200 {lab=D}
C {lab_pin.sym} 240 -200 0 0 {name=l22 sig_type=std_logic lab=D}
N 320 -200 360 -200 {lab=VDD}
C {lab_pin.sym} 360 -200 2 0 {name=l23 sig_type=std_logic lab=VDD}
N 320 -230 320 -250 {lab=VDD}
C {lab_pin.sym} 320 -250 2 0 {name=l24 sig_type=std_logic lab=VDD}
N 320 -170 320 -150 {lab=D}
C {lab_pin.sym} 320 -150 2 0 {name=l25 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPM
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 -200 540 -200 {lab=D}
C {lab_pin.sym} 540 -200 0 0 {name=l26 sig_type=std_logic lab=D}
N 620 -200 660 -200 {lab=VDD}
C {lab_pin.sym} 660 -200 2 0 {name=l27 sig_type=std_logic lab=VDD}
N 620 -230 620 -250 {lab=VDD}
C {lab_pin.sym} 620 -250 2 0 {name=l28 sig_type=std_logic lab=VDD}
N 620 -170 620 -150 {lab=Z}
C {lab_pin.sym} 620 -150 2 0 {name=l29 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=MN2
l=0.30u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 -40 540 -40 {lab=A}
C {lab_pin.sym} 540 -40 0 0 {name=l30 sig_type=std_logic lab=A}
N 620 -40 660 -40 {lab=VSS}
C {lab_pin.sym} 660 -40 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 620 -70 620 -90 {lab=Z}
C {lab_pin.sym} 620 -90 2 0 {name=l32 sig_type=std_logic lab=Z}
N 620 -10 620 10 {lab=VSS}
C {lab_pin.sym} 620 10 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -360 0 0 {name=MPK
l=0.56u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 -360 840 -360 {lab=X}
C {lab_pin.sym} 840 -360 0 0 {name=l34 sig_type=std_logic lab=X}
N 920 -360 960 -360 {lab=VDD}
C {lab_pin.sym} 960 -360 2 0 {name=l35 sig_type=std_logic lab=VDD}
N 920 -390 920 -410 {lab=VDD}
C {lab_pin.sym} 920 -410 2 0 {name=l36 sig_type=std_logic lab=VDD}
N 920 -330 920 -310 {lab=K}
C {lab_pin.sym} 920 -310 2 0 {name=l37 sig_type=std_logic lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPKD
l=0.56u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 -200 840 -200 {lab=Z}
C {lab_pin.sym} 840 -200 0 0 {name=l38 sig_type=std_logic lab=Z}
N 920 -200 960 -200 {lab=VDD}
C {lab_pin.sym} 960 -200 2 0 {name=l39 sig_type=std_logic lab=VDD}
N 920 -230 920 -250 {lab=K}
C {lab_pin.sym} 920 -250 2 0 {name=l40 sig_type=std_logic lab=K}
N 920 -170 920 -150 {lab=Z}
C {lab_pin.sym} 920 -150 2 0 {name=l41 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPO
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 -200 1140 -200 {lab=Z}
C {lab_pin.sym} 1140 -200 0 0 {name=l42 sig_type=std_logic lab=Z}
N 1220 -200 1260 -200 {lab=VDD}
C {lab_pin.sym} 1260 -200 2 0 {name=l43 sig_type=std_logic lab=VDD}
N 1220 -230 1220 -250 {lab=VDD}
C {lab_pin.sym} 1220 -250 2 0 {name=l44 sig_type=std_logic lab=VDD}
N 1220 -170 1220 -150 {lab=X}
C {lab_pin.sym} 1220 -150 2 0 {name=l45 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -40 0 0 {name=MNO
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 -40 1140 -40 {lab=Z}
C {lab_pin.sym} 1140 -40 0 0 {name=l46 sig_type=std_logic lab=Z}
N 1220 -40 1260 -40 {lab=VSS}
C {lab_pin.sym} 1260 -40 2 0 {name=l47 sig_type=std_logic lab=VSS}
N 1220 -70 1220 -90 {lab=X}
C {lab_pin.sym} 1220 -90 2 0 {name=l48 sig_type=std_logic lab=X}
N 1220 -10 1220 10 {lab=VSS}
C {lab_pin.sym} 1220 10 2 0 {name=l49 sig_type=std_logic lab=VSS}
