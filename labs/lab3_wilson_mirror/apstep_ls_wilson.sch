v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_ls_wilson: Wilson current-mirror up-shifter with output-feedback gating, 1.2 V (VDD) -> 3.3 V (IOVDD)} -120 -420 0 0 0.4 0.4 {}
T {input inverter (lv, VDD)} -120 320 0 0 0.25 0.25 {}
T {Wilson mirror: MPA (diode), MPB (feedback to NI), MPC (output, source on NA)} 200 320 0 0 0.25 0.25 {}
T {MN1 (A) in series with MN3 (gate XB = NOT X): the output cuts the mirror current} 200 350 0 0 0.25 0.25 {}
T {MPR resets NI once X is high; MP5 weak keeper (0.5/0.6); MP4/MN4 sense inverter} 200 380 0 0 0.25 0.25 {}
T {all hv PMOS bulks on IOVDD (one NWell)} 200 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP0
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -130 20 -150 {lab=VDD}
C {lab_pin.sym} 20 -150 3 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -70 20 -50 {lab=AB}
C {lab_pin.sym} 20 -50 1 0 {name=l2 sig_type=std_logic lab=AB}
N -20 -100 -40 -100 {lab=A}
C {lab_pin.sym} -40 -100 0 0 {name=l3 sig_type=std_logic lab=A}
N 20 -100 50 -100 {lab=VDD}
C {lab_pin.sym} 50 -100 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 70 20 50 {lab=AB}
C {lab_pin.sym} 20 50 3 0 {name=l5 sig_type=std_logic lab=AB}
N 20 130 20 150 {lab=VSS}
C {lab_pin.sym} 20 150 1 0 {name=l6 sig_type=std_logic lab=VSS}
N -20 100 -40 100 {lab=A}
C {lab_pin.sym} -40 100 0 0 {name=l7 sig_type=std_logic lab=A}
N 20 100 50 100 {lab=VSS}
C {lab_pin.sym} 50 100 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -260 0 1 {name=MPA
l=0.40u
w=6.0u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -290 280 -310 {lab=IOVDD}
C {lab_pin.sym} 280 -310 3 0 {name=l9 sig_type=std_logic lab=IOVDD}
N 280 -230 280 -210 {lab=NA}
C {lab_pin.sym} 280 -210 1 0 {name=l10 sig_type=std_logic lab=NA}
N 320 -260 340 -260 {lab=NA}
C {lab_pin.sym} 340 -260 2 0 {name=l11 sig_type=std_logic lab=NA}
N 280 -260 250 -260 {lab=IOVDD}
C {lab_pin.sym} 250 -260 0 0 {name=l12 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -260 0 0 {name=MPB
l=0.40u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 580 -290 580 -310 {lab=IOVDD}
C {lab_pin.sym} 580 -310 3 0 {name=l13 sig_type=std_logic lab=IOVDD}
N 580 -230 580 -210 {lab=NI}
C {lab_pin.sym} 580 -210 1 0 {name=l14 sig_type=std_logic lab=NI}
N 540 -260 520 -260 {lab=NA}
C {lab_pin.sym} 520 -260 0 0 {name=l15 sig_type=std_logic lab=NA}
N 580 -260 610 -260 {lab=IOVDD}
C {lab_pin.sym} 610 -260 2 0 {name=l16 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 1 {name=MPC
l=0.40u
w=6.0u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -90 280 -110 {lab=NA}
C {lab_pin.sym} 280 -110 3 0 {name=l17 sig_type=std_logic lab=NA}
N 280 -30 280 -10 {lab=X}
C {lab_pin.sym} 280 -10 1 0 {name=l18 sig_type=std_logic lab=X}
N 320 -60 340 -60 {lab=NI}
C {lab_pin.sym} 340 -60 2 0 {name=l19 sig_type=std_logic lab=NI}
N 280 -60 250 -60 {lab=IOVDD}
C {lab_pin.sym} 250 -60 0 0 {name=l20 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -260 0 0 {name=MPR
l=0.40u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 840 -290 840 -310 {lab=IOVDD}
C {lab_pin.sym} 840 -310 3 0 {name=l21 sig_type=std_logic lab=IOVDD}
N 840 -230 840 -210 {lab=NI}
C {lab_pin.sym} 840 -210 1 0 {name=l22 sig_type=std_logic lab=NI}
N 800 -260 780 -260 {lab=XB}
C {lab_pin.sym} 780 -260 0 0 {name=l23 sig_type=std_logic lab=XB}
N 840 -260 870 -260 {lab=IOVDD}
C {lab_pin.sym} 870 -260 2 0 {name=l24 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 40 0 0 {name=MN3
l=0.45u
w=4.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 580 10 580 -10 {lab=NI}
C {lab_pin.sym} 580 -10 3 0 {name=l25 sig_type=std_logic lab=NI}
N 580 70 580 90 {lab=N1}
C {lab_pin.sym} 580 90 1 0 {name=l26 sig_type=std_logic lab=N1}
N 540 40 520 40 {lab=XB}
C {lab_pin.sym} 520 40 0 0 {name=l27 sig_type=std_logic lab=XB}
N 580 40 610 40 {lab=VSS}
C {lab_pin.sym} 610 40 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=MN1
l=0.45u
w=4.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 580 170 580 150 {lab=N1}
C {lab_pin.sym} 580 150 3 0 {name=l29 sig_type=std_logic lab=N1}
N 580 230 580 250 {lab=VSS}
C {lab_pin.sym} 580 250 1 0 {name=l30 sig_type=std_logic lab=VSS}
N 540 200 520 200 {lab=A}
C {lab_pin.sym} 520 200 0 0 {name=l31 sig_type=std_logic lab=A}
N 580 200 610 200 {lab=VSS}
C {lab_pin.sym} 610 200 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 140 0 1 {name=MN2
l=0.45u
w=6.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 110 280 90 {lab=X}
C {lab_pin.sym} 280 90 3 0 {name=l33 sig_type=std_logic lab=X}
N 280 170 280 190 {lab=VSS}
C {lab_pin.sym} 280 190 1 0 {name=l34 sig_type=std_logic lab=VSS}
N 320 140 340 140 {lab=AB}
C {lab_pin.sym} 340 140 2 0 {name=l35 sig_type=std_logic lab=AB}
N 280 140 250 140 {lab=VSS}
C {lab_pin.sym} 250 140 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -60 0 0 {name=MP4
l=0.40u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1100 -90 1100 -110 {lab=IOVDD}
C {lab_pin.sym} 1100 -110 3 0 {name=l37 sig_type=std_logic lab=IOVDD}
N 1100 -30 1100 -10 {lab=XB}
C {lab_pin.sym} 1100 -10 1 0 {name=l38 sig_type=std_logic lab=XB}
N 1060 -60 1040 -60 {lab=X}
C {lab_pin.sym} 1040 -60 0 0 {name=l39 sig_type=std_logic lab=X}
N 1100 -60 1130 -60 {lab=IOVDD}
C {lab_pin.sym} 1130 -60 2 0 {name=l40 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 140 0 0 {name=MN4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1100 110 1100 90 {lab=XB}
C {lab_pin.sym} 1100 90 3 0 {name=l41 sig_type=std_logic lab=XB}
N 1100 170 1100 190 {lab=VSS}
C {lab_pin.sym} 1100 190 1 0 {name=l42 sig_type=std_logic lab=VSS}
N 1060 140 1040 140 {lab=X}
C {lab_pin.sym} 1040 140 0 0 {name=l43 sig_type=std_logic lab=X}
N 1100 140 1130 140 {lab=VSS}
C {lab_pin.sym} 1130 140 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -60 0 0 {name=MP5
l=0.60u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 840 -90 840 -110 {lab=IOVDD}
C {lab_pin.sym} 840 -110 3 0 {name=l45 sig_type=std_logic lab=IOVDD}
N 840 -30 840 -10 {lab=X}
C {lab_pin.sym} 840 -10 1 0 {name=l46 sig_type=std_logic lab=X}
N 800 -60 780 -60 {lab=XB}
C {lab_pin.sym} 780 -60 0 0 {name=l47 sig_type=std_logic lab=XB}
N 840 -60 870 -60 {lab=IOVDD}
C {lab_pin.sym} 870 -60 2 0 {name=l48 sig_type=std_logic lab=IOVDD}
C {ipin.sym} -160 0 0 0 {name=p1 lab=A}
N -160 0 -120 0 {lab=A}
C {lab_pin.sym} -120 0 2 0 {name=l49 sig_type=std_logic lab=A}
C {opin.sym} 1260 40 0 0 {name=p2 lab=X}
N 1260 40 1220 40 {lab=X}
C {lab_pin.sym} 1220 40 0 0 {name=l50 sig_type=std_logic lab=X}
C {iopin.sym} -160 -200 0 1 {name=p3 lab=VDD}
N -160 -200 -120 -200 {lab=VDD}
C {lab_pin.sym} -120 -200 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {iopin.sym} -160 -260 0 1 {name=p4 lab=IOVDD}
N -160 -260 -120 -260 {lab=IOVDD}
C {lab_pin.sym} -120 -260 2 0 {name=l52 sig_type=std_logic lab=IOVDD}
C {iopin.sym} -160 200 0 1 {name=p5 lab=VSS}
N -160 200 -120 200 {lab=VSS}
C {lab_pin.sym} -120 200 2 0 {name=l53 sig_type=std_logic lab=VSS}
