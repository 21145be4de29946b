v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_ls_bodybias: body-biased up level shifter (after LSBB), 1.2 V (VDD) -> 3.3 V (IOVDD)} -160 -520 0 0 0.4 0.4 {}
T {body-bias divider (lv): NB = VDD - VGS(MB1)} -80 280 0 0 0.3 0.3 {}
T {input inverter (lv), MPI in its own NWell NB} -80 320 0 0 0.3 0.3 {}
T {current mirror MP1/MP2, enables MNF (X) / MNE (AB)} -80 360 0 0 0.3 0.3 {}
T {P: keeper MPK, pull-down MNP, diodes MPB/MPC to N; MNM holds M} 700 280 0 0 0.3 0.3 {}
T {output MPU/MND (hv)} 700 320 0 0 0.3 0.3 {}
T {MP2/MPB/MPC: 4 fingers x 1.0 um; MNF/MNE/MNP: 2 x 2.0 um; MPU 2 x 1.0 um} 700 360 0 0 0.25 0.25 {}
C {ipin.sym} -160 -440 0 0 {name=p1 lab=A}
N -160 -440 -120 -440 {lab=A}
C {lab_pin.sym} -120 -440 2 0 {name=lp1 sig_type=std_logic lab=A}
C {opin.sym} 1480 -440 0 0 {name=p2 lab=X}
N 1480 -440 1440 -440 {lab=X}
C {lab_pin.sym} 1440 -440 0 0 {name=lp2 sig_type=std_logic lab=X}
C {iopin.sym} -160 -400 0 1 {name=p3 lab=VDD}
N -160 -400 -120 -400 {lab=VDD}
C {lab_pin.sym} -120 -400 2 0 {name=lp3 sig_type=std_logic lab=VDD}
C {iopin.sym} -160 -360 0 1 {name=p4 lab=IOVDD}
N -160 -360 -120 -360 {lab=IOVDD}
C {lab_pin.sym} -120 -360 2 0 {name=lp4 sig_type=std_logic lab=IOVDD}
C {iopin.sym} -160 -320 0 1 {name=p5 lab=VSS}
N -160 -320 -120 -320 {lab=VSS}
C {lab_pin.sym} -120 -320 2 0 {name=lp5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 -300 -60 -300 {lab=VDD}
C {lab_pin.sym} -60 -300 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 20 -300 60 -300 {lab=VSS}
C {lab_pin.sym} 60 -300 2 0 {name=l7 sig_type=std_logic lab=VSS}
N 20 -330 20 -350 {lab=VDD}
C {lab_pin.sym} 20 -350 2 0 {name=l8 sig_type=std_logic lab=VDD}
N 20 -270 20 -250 {lab=NB}
C {lab_pin.sym} 20 -250 2 0 {name=l9 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 -140 -60 -140 {lab=NB}
C {lab_pin.sym} -60 -140 0 0 {name=l10 sig_type=std_logic lab=NB}
N 20 -140 60 -140 {lab=VSS}
C {lab_pin.sym} 60 -140 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 20 -170 20 -190 {lab=NB}
C {lab_pin.sym} 20 -190 2 0 {name=l12 sig_type=std_logic lab=NB}
N 20 -110 20 -90 {lab=NBL}
C {lab_pin.sym} 20 -90 2 0 {name=l13 sig_type=std_logic lab=NBL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MB3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 20 -60 20 {lab=NBL}
C {lab_pin.sym} -60 20 0 0 {name=l14 sig_type=std_logic lab=NBL}
N 20 20 60 20 {lab=VSS}
C {lab_pin.sym} 60 20 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 20 -10 20 -30 {lab=NBL}
C {lab_pin.sym} 20 -30 2 0 {name=l16 sig_type=std_logic lab=NBL}
N 20 50 20 70 {lab=VSS}
C {lab_pin.sym} 20 70 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 0 {name=MPI
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 200 -200 160 -200 {lab=A}
C {lab_pin.sym} 160 -200 0 0 {name=l18 sig_type=std_logic lab=A}
N 240 -200 280 -200 {lab=NB}
C {lab_pin.sym} 280 -200 2 0 {name=l19 sig_type=std_logic lab=NB}
N 240 -170 240 -150 {lab=AB}
C {lab_pin.sym} 240 -150 2 0 {name=l20 sig_type=std_logic lab=AB}
N 240 -230 240 -250 {lab=VDD}
C {lab_pin.sym} 240 -250 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -40 0 0 {name=MNI
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 -40 160 -40 {lab=A}
C {lab_pin.sym} 160 -40 0 0 {name=l22 sig_type=std_logic lab=A}
N 240 -40 280 -40 {lab=VSS}
C {lab_pin.sym} 280 -40 2 0 {name=l23 sig_type=std_logic lab=VSS}
N 240 -70 240 -90 {lab=AB}
C {lab_pin.sym} 240 -90 2 0 {name=l24 sig_type=std_logic lab=AB}
N 240 -10 240 10 {lab=VSS}
C {lab_pin.sym} 240 10 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -360 0 0 {name=MP1
l=0.40u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 -360 400 -360 {lab=G}
C {lab_pin.sym} 400 -360 0 0 {name=l26 sig_type=std_logic lab=G}
N 480 -360 520 -360 {lab=IOVDD}
C {lab_pin.sym} 520 -360 2 0 {name=l27 sig_type=std_logic lab=IOVDD}
N 480 -330 480 -310 {lab=G}
C {lab_pin.sym} 480 -310 2 0 {name=l28 sig_type=std_logic lab=G}
N 480 -390 480 -410 {lab=IOVDD}
C {lab_pin.sym} 480 -410 2 0 {name=l29 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -360 0 0 {name=MP2
l=0.40u
w=4.0u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 640 -360 600 -360 {lab=G}
C {lab_pin.sym} 600 -360 0 0 {name=l30 sig_type=std_logic lab=G}
N 680 -360 720 -360 {lab=IOVDD}
C {lab_pin.sym} 720 -360 2 0 {name=l31 sig_type=std_logic lab=IOVDD}
N 680 -330 680 -310 {lab=P}
C {lab_pin.sym} 680 -310 2 0 {name=l32 sig_type=std_logic lab=P}
N 680 -390 680 -410 {lab=IOVDD}
C {lab_pin.sym} 680 -410 2 0 {name=l33 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -160 0 0 {name=MNF
l=0.45u
w=4.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 -160 400 -160 {lab=X}
C {lab_pin.sym} 400 -160 0 0 {name=l34 sig_type=std_logic lab=X}
N 480 -160 520 -160 {lab=VSS}
C {lab_pin.sym} 520 -160 2 0 {name=l35 sig_type=std_logic lab=VSS}
N 480 -190 480 -210 {lab=G}
C {lab_pin.sym} 480 -210 2 0 {name=l36 sig_type=std_logic lab=G}
N 480 -130 480 -110 {lab=E}
C {lab_pin.sym} 480 -110 2 0 {name=l37 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 20 0 0 {name=MNE
l=0.45u
w=4.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 20 400 20 {lab=AB}
C {lab_pin.sym} 400 20 0 0 {name=l38 sig_type=std_logic lab=AB}
N 480 20 520 20 {lab=VSS}
C {lab_pin.sym} 520 20 2 0 {name=l39 sig_type=std_logic lab=VSS}
N 480 -10 480 -30 {lab=E}
C {lab_pin.sym} 480 -30 2 0 {name=l40 sig_type=std_logic lab=E}
N 480 50 480 70 {lab=VSS}
C {lab_pin.sym} 480 70 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -360 0 0 {name=MPK
l=0.40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 840 -360 800 -360 {lab=X}
C {lab_pin.sym} 800 -360 0 0 {name=l42 sig_type=std_logic lab=X}
N 880 -360 920 -360 {lab=IOVDD}
C {lab_pin.sym} 920 -360 2 0 {name=l43 sig_type=std_logic lab=IOVDD}
N 880 -330 880 -310 {lab=P}
C {lab_pin.sym} 880 -310 2 0 {name=l44 sig_type=std_logic lab=P}
N 880 -390 880 -410 {lab=IOVDD}
C {lab_pin.sym} 880 -410 2 0 {name=l45 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -160 0 0 {name=MNP
l=0.45u
w=4.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 840 -160 800 -160 {lab=A}
C {lab_pin.sym} 800 -160 0 0 {name=l46 sig_type=std_logic lab=A}
N 880 -160 920 -160 {lab=VSS}
C {lab_pin.sym} 920 -160 2 0 {name=l47 sig_type=std_logic lab=VSS}
N 880 -190 880 -210 {lab=P}
C {lab_pin.sym} 880 -210 2 0 {name=l48 sig_type=std_logic lab=P}
N 880 -130 880 -110 {lab=VSS}
C {lab_pin.sym} 880 -110 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -300 0 0 {name=MPB
l=0.40u
w=4.0u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1040 -300 1000 -300 {lab=M}
C {lab_pin.sym} 1000 -300 0 0 {name=l50 sig_type=std_logic lab=M}
N 1080 -300 1120 -300 {lab=IOVDD}
C {lab_pin.sym} 1120 -300 2 0 {name=l51 sig_type=std_logic lab=IOVDD}
N 1080 -270 1080 -250 {lab=M}
C {lab_pin.sym} 1080 -250 2 0 {name=l52 sig_type=std_logic lab=M}
N 1080 -330 1080 -350 {lab=P}
C {lab_pin.sym} 1080 -350 2 0 {name=l53 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -140 0 0 {name=MPC
l=0.40u
w=4.0u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1040 -140 1000 -140 {lab=N}
C {lab_pin.sym} 1000 -140 0 0 {name=l54 sig_type=std_logic lab=N}
N 1080 -140 1120 -140 {lab=IOVDD}
C {lab_pin.sym} 1120 -140 2 0 {name=l55 sig_type=std_logic lab=IOVDD}
N 1080 -110 1080 -90 {lab=N}
C {lab_pin.sym} 1080 -90 2 0 {name=l56 sig_type=std_logic lab=N}
N 1080 -170 1080 -190 {lab=M}
C {lab_pin.sym} 1080 -190 2 0 {name=l57 sig_type=std_logic lab=M}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 20 0 0 {name=MNA
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1040 20 1000 20 {lab=A}
C {lab_pin.sym} 1000 20 0 0 {name=l58 sig_type=std_logic lab=A}
N 1080 20 1120 20 {lab=VSS}
C {lab_pin.sym} 1120 20 2 0 {name=l59 sig_type=std_logic lab=VSS}
N 1080 -10 1080 -30 {lab=N}
C {lab_pin.sym} 1080 -30 2 0 {name=l60 sig_type=std_logic lab=N}
N 1080 50 1080 70 {lab=VSS}
C {lab_pin.sym} 1080 70 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 180 0 0 {name=MNM
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1040 180 1000 180 {lab=A}
C {lab_pin.sym} 1000 180 0 0 {name=l62 sig_type=std_logic lab=A}
N 1080 180 1120 180 {lab=VSS}
C {lab_pin.sym} 1120 180 2 0 {name=l63 sig_type=std_logic lab=VSS}
N 1080 150 1080 130 {lab=M}
C {lab_pin.sym} 1080 130 2 0 {name=l64 sig_type=std_logic lab=M}
N 1080 210 1080 230 {lab=VSS}
C {lab_pin.sym} 1080 230 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -300 0 0 {name=MPU
l=0.40u
w=2.0u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1260 -300 1220 -300 {lab=P}
C {lab_pin.sym} 1220 -300 0 0 {name=l66 sig_type=std_logic lab=P}
N 1300 -300 1340 -300 {lab=IOVDD}
C {lab_pin.sym} 1340 -300 2 0 {name=l67 sig_type=std_logic lab=IOVDD}
N 1300 -270 1300 -250 {lab=X}
C {lab_pin.sym} 1300 -250 2 0 {name=l68 sig_type=std_logic lab=X}
N 1300 -330 1300 -350 {lab=IOVDD}
C {lab_pin.sym} 1300 -350 2 0 {name=l69 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -100 0 0 {name=MND
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1260 -100 1220 -100 {lab=N}
C {lab_pin.sym} 1220 -100 0 0 {name=l70 sig_type=std_logic lab=N}
N 1300 -100 1340 -100 {lab=VSS}
C {lab_pin.sym} 1340 -100 2 0 {name=l71 sig_type=std_logic lab=VSS}
N 1300 -130 1300 -150 {lab=X}
C {lab_pin.sym} 1300 -150 2 0 {name=l72 sig_type=std_logic lab=X}
N 1300 -70 1300 -50 {lab=VSS}
C {lab_pin.sym} 1300 -50 2 0 {name=l73 sig_type=std_logic lab=VSS}
