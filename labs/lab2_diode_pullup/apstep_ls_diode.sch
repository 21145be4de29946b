v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_ls_diode: cross-coupled up-shifter with diode-connected pull-ups, 1.2 V (VDD) -> 3.3 V (IOVDD)} -120 -420 0 0 0.4 0.4 {}
T {input inverter (lv, VDD)} -120 300 0 0 0.25 0.25 {}
T {MD1/MD2: diode-connected hv PMOS, 2 x 3.0 um, in series with the cross-coupled pair MP1/MP2} 200 300 0 0 0.25 0.25 {}
T {MN1/MN2: 2 fingers x 3.0 um. MP3/MN3: output inverter, X = NOT YB (follows A)} 200 330 0 0 0.25 0.25 {}
T {all hv PMOS bulks on IOVDD (one NWell)} 200 360 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -260 0 1 {name=MD1
l=0.40u
w=6.0u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -290 280 -310 {lab=IOVDD}
C {lab_pin.sym} 280 -310 3 0 {name=l9 sig_type=std_logic lab=IOVDD}
N 280 -230 280 -210 {lab=S1}
C {lab_pin.sym} 280 -210 1 0 {name=l10 sig_type=std_logic lab=S1}
N 320 -260 340 -260 {lab=S1}
C {lab_pin.sym} 340 -260 2 0 {name=l11 sig_type=std_logic lab=S1}
N 280 -260 250 -260 {lab=IOVDD}
C {lab_pin.sym} 250 -260 0 0 {name=l12 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 1 {name=MP1
l=0.40u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -90 280 -110 {lab=S1}
C {lab_pin.sym} 280 -110 3 0 {name=l13 sig_type=std_logic lab=S1}
N 280 -30 280 -10 {lab=YB}
C {lab_pin.sym} 280 -10 1 0 {name=l14 sig_type=std_logic lab=YB}
N 320 -60 340 -60 {lab=Y}
C {lab_pin.sym} 340 -60 2 0 {name=l15 sig_type=std_logic lab=Y}
N 280 -60 250 -60 {lab=IOVDD}
C {lab_pin.sym} 250 -60 0 0 {name=l16 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 140 0 1 {name=MN1
l=0.45u
w=6.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 110 280 90 {lab=YB}
C {lab_pin.sym} 280 90 3 0 {name=l17 sig_type=std_logic lab=YB}
N 280 170 280 190 {lab=VSS}
C {lab_pin.sym} 280 190 1 0 {name=l18 sig_type=std_logic lab=VSS}
N 320 140 340 140 {lab=A}
C {lab_pin.sym} 340 140 2 0 {name=l19 sig_type=std_logic lab=A}
N 280 140 250 140 {lab=VSS}
C {lab_pin.sym} 250 140 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -260 0 0 {name=MD2
l=0.40u
w=6.0u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 580 -290 580 -310 {lab=IOVDD}
C {lab_pin.sym} 580 -310 3 0 {name=l21 sig_type=std_logic lab=IOVDD}
N 580 -230 580 -210 {lab=S2}
C {lab_pin.sym} 580 -210 1 0 {name=l22 sig_type=std_logic lab=S2}
N 540 -260 520 -260 {lab=S2}
C {lab_pin.sym} 520 -260 0 0 {name=l23 sig_type=std_logic lab=S2}
N 580 -260 610 -260 {lab=IOVDD}
C {lab_pin.sym} 610 -260 2 0 {name=l24 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -60 0 0 {name=MP2
l=0.40u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 580 -90 580 -110 {lab=S2}
C {lab_pin.sym} 580 -110 3 0 {name=l25 sig_type=std_logic lab=S2}
N 580 -30 580 -10 {lab=Y}
C {lab_pin.sym} 580 -10 1 0 {name=l26 sig_type=std_logic lab=Y}
N 540 -60 520 -60 {lab=YB}
C {lab_pin.sym} 520 -60 0 0 {name=l27 sig_type=std_logic lab=YB}
N 580 -60 610 -60 {lab=IOVDD}
C {lab_pin.sym} 610 -60 2 0 {name=l28 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 140 0 0 {name=MN2
l=0.45u
w=6.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 580 110 580 90 {lab=Y}
C {lab_pin.sym} 580 90 3 0 {name=l29 sig_type=std_logic lab=Y}
N 580 170 580 190 {lab=VSS}
C {lab_pin.sym} 580 190 1 0 {name=l30 sig_type=std_logic lab=VSS}
N 540 140 520 140 {lab=AB}
C {lab_pin.sym} 520 140 0 0 {name=l31 sig_type=std_logic lab=AB}
N 580 140 610 140 {lab=VSS}
C {lab_pin.sym} 610 140 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -60 0 0 {name=MP3
l=0.40u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 840 -90 840 -110 {lab=IOVDD}
C {lab_pin.sym} 840 -110 3 0 {name=l33 sig_type=std_logic lab=IOVDD}
N 840 -30 840 -10 {lab=X}
C {lab_pin.sym} 840 -10 1 0 {name=l34 sig_type=std_logic lab=X}
N 800 -60 780 -60 {lab=YB}
C {lab_pin.sym} 780 -60 0 0 {name=l35 sig_type=std_logic lab=YB}
N 840 -60 870 -60 {lab=IOVDD}
C {lab_pin.sym} 870 -60 2 0 {name=l36 sig_type=std_logic lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 140 0 0 {name=MN3
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 840 110 840 90 {lab=X}
C {lab_pin.sym} 840 90 3 0 {name=l37 sig_type=std_logic lab=X}
N 840 170 840 190 {lab=VSS}
C {lab_pin.sym} 840 190 1 0 {name=l38 sig_type=std_logic lab=VSS}
N 800 140 780 140 {lab=YB}
C {lab_pin.sym} 780 140 0 0 {name=l39 sig_type=std_logic lab=YB}
N 840 140 870 140 {lab=VSS}
C {lab_pin.sym} 870 140 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p1 lab=A}
N -160 0 -120 0 {lab=A}
C {lab_pin.sym} -120 0 2 0 {name=l41 sig_type=std_logic lab=A}
C {opin.sym} 1000 40 0 0 {name=p2 lab=X}
N 1000 40 960 40 {lab=X}
C {lab_pin.sym} 960 40 0 0 {name=l42 sig_type=std_logic lab=X}
C {iopin.sym} -160 -200 0 1 {name=p3 lab=VDD}
N -160 -200 -120 -200 {lab=VDD}
C {lab_pin.sym} -120 -200 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {iopin.sym} -160 -260 0 1 {name=p4 lab=IOVDD}
N -160 -260 -120 -260 {lab=IOVDD}
C {lab_pin.sym} -120 -260 2 0 {name=l44 sig_type=std_logic lab=IOVDD}
C {iopin.sym} -160 200 0 1 {name=p5 lab=VSS}
N -160 200 -120 200 {lab=VSS}
C {lab_pin.sym} -120 200 2 0 {name=l45 sig_type=std_logic lab=VSS}
