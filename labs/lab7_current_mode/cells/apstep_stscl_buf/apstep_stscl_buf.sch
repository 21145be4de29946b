v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_stscl_buf: STSCL buffer (tail MNT1..6 on VBN, pair two in series a side, loads bulk on drain, gate VBP)} -160 -520 0 0 0.4 0.4 {}
C {ipin.sym} -160 -480 0 0 {name=p1 lab=A}
N -160 -480 -120 -480 {lab=A}
C {lab_pin.sym} -120 -480 2 0 {name=l1 sig_type=std_logic lab=A}
C {ipin.sym} -160 -440 0 0 {name=p2 lab=AN}
N -160 -440 -120 -440 {lab=AN}
C {lab_pin.sym} -120 -440 2 0 {name=l2 sig_type=std_logic lab=AN}
C {opin.sym} -160 -400 0 0 {name=p3 lab=X}
N -160 -400 -120 -400 {lab=X}
C {lab_pin.sym} -120 -400 2 0 {name=l3 sig_type=std_logic lab=X}
C {opin.sym} -160 -360 0 0 {name=p4 lab=XN}
N -160 -360 -120 -360 {lab=XN}
C {lab_pin.sym} -120 -360 2 0 {name=l4 sig_type=std_logic lab=XN}
C {ipin.sym} -160 -320 0 0 {name=p5 lab=VBN}
N -160 -320 -120 -320 {lab=VBN}
C {lab_pin.sym} -120 -320 2 0 {name=l5 sig_type=std_logic lab=VBN}
C {ipin.sym} -160 -280 0 0 {name=p6 lab=VBP}
N -160 -280 -120 -280 {lab=VBP}
C {lab_pin.sym} -120 -280 2 0 {name=l6 sig_type=std_logic lab=VBP}
C {iopin.sym} -160 -240 0 1 {name=p7 lab=VDD}
N -160 -240 -120 -240 {lab=VDD}
C {lab_pin.sym} -120 -240 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {iopin.sym} -160 -200 0 1 {name=p8 lab=VSS}
N -160 -200 -120 -200 {lab=VSS}
C {lab_pin.sym} -120 -200 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MNT1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 -400 140 -400 {lab=VBN}
C {lab_pin.sym} 140 -400 0 0 {name=l9 sig_type=std_logic lab=VBN}
N 220 -400 260 -400 {lab=VSS}
C {lab_pin.sym} 260 -400 2 0 {name=l10 sig_type=std_logic lab=VSS}
N 220 -430 220 -450 {lab=T1}
C {lab_pin.sym} 220 -450 2 0 {name=l11 sig_type=std_logic lab=T1}
N 220 -370 220 -350 {lab=VSS}
C {lab_pin.sym} 220 -350 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -400 0 0 {name=MNT2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 440 -400 400 -400 {lab=VBN}
C {lab_pin.sym} 400 -400 0 0 {name=l13 sig_type=std_logic lab=VBN}
N 480 -400 520 -400 {lab=VSS}
C {lab_pin.sym} 520 -400 2 0 {name=l14 sig_type=std_logic lab=VSS}
N 480 -430 480 -450 {lab=T2}
C {lab_pin.sym} 480 -450 2 0 {name=l15 sig_type=std_logic lab=T2}
N 480 -370 480 -350 {lab=T1}
C {lab_pin.sym} 480 -350 2 0 {name=l16 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -400 0 0 {name=MNT3
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 -400 660 -400 {lab=VBN}
C {lab_pin.sym} 660 -400 0 0 {name=l17 sig_type=std_logic lab=VBN}
N 740 -400 780 -400 {lab=VSS}
C {lab_pin.sym} 780 -400 2 0 {name=l18 sig_type=std_logic lab=VSS}
N 740 -430 740 -450 {lab=T3}
C {lab_pin.sym} 740 -450 2 0 {name=l19 sig_type=std_logic lab=T3}
N 740 -370 740 -350 {lab=T2}
C {lab_pin.sym} 740 -350 2 0 {name=l20 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -400 0 0 {name=MNT4
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 960 -400 920 -400 {lab=VBN}
C {lab_pin.sym} 920 -400 0 0 {name=l21 sig_type=std_logic lab=VBN}
N 1000 -400 1040 -400 {lab=VSS}
C {lab_pin.sym} 1040 -400 2 0 {name=l22 sig_type=std_logic lab=VSS}
N 1000 -430 1000 -450 {lab=T4}
C {lab_pin.sym} 1000 -450 2 0 {name=l23 sig_type=std_logic lab=T4}
N 1000 -370 1000 -350 {lab=T3}
C {lab_pin.sym} 1000 -350 2 0 {name=l24 sig_type=std_logic lab=T3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -400 0 0 {name=MNT5
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -400 1180 -400 {lab=VBN}
C {lab_pin.sym} 1180 -400 0 0 {name=l25 sig_type=std_logic lab=VBN}
N 1260 -400 1300 -400 {lab=VSS}
C {lab_pin.sym} 1300 -400 2 0 {name=l26 sig_type=std_logic lab=VSS}
N 1260 -430 1260 -450 {lab=T5}
C {lab_pin.sym} 1260 -450 2 0 {name=l27 sig_type=std_logic lab=T5}
N 1260 -370 1260 -350 {lab=T4}
C {lab_pin.sym} 1260 -350 2 0 {name=l28 sig_type=std_logic lab=T4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MNT6
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 -400 1440 -400 {lab=VBN}
C {lab_pin.sym} 1440 -400 0 0 {name=l29 sig_type=std_logic lab=VBN}
N 1520 -400 1560 -400 {lab=VSS}
C {lab_pin.sym} 1560 -400 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 1520 -430 1520 -450 {lab=TAIL}
C {lab_pin.sym} 1520 -450 2 0 {name=l31 sig_type=std_logic lab=TAIL}
N 1520 -370 1520 -350 {lab=T5}
C {lab_pin.sym} 1520 -350 2 0 {name=l32 sig_type=std_logic lab=T5}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MN1A
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 -140 140 -140 {lab=A}
C {lab_pin.sym} 140 -140 0 0 {name=l33 sig_type=std_logic lab=A}
N 220 -140 260 -140 {lab=VSS}
C {lab_pin.sym} 260 -140 2 0 {name=l34 sig_type=std_logic lab=VSS}
N 220 -170 220 -190 {lab=M1}
C {lab_pin.sym} 220 -190 2 0 {name=l35 sig_type=std_logic lab=M1}
N 220 -110 220 -90 {lab=TAIL}
C {lab_pin.sym} 220 -90 2 0 {name=l36 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -140 0 0 {name=MN1B
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 440 -140 400 -140 {lab=A}
C {lab_pin.sym} 400 -140 0 0 {name=l37 sig_type=std_logic lab=A}
N 480 -140 520 -140 {lab=VSS}
C {lab_pin.sym} 520 -140 2 0 {name=l38 sig_type=std_logic lab=VSS}
N 480 -170 480 -190 {lab=XN}
C {lab_pin.sym} 480 -190 2 0 {name=l39 sig_type=std_logic lab=XN}
N 480 -110 480 -90 {lab=M1}
C {lab_pin.sym} 480 -90 2 0 {name=l40 sig_type=std_logic lab=M1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -140 0 0 {name=MN2A
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 -140 660 -140 {lab=AN}
C {lab_pin.sym} 660 -140 0 0 {name=l41 sig_type=std_logic lab=AN}
N 740 -140 780 -140 {lab=VSS}
C {lab_pin.sym} 780 -140 2 0 {name=l42 sig_type=std_logic lab=VSS}
N 740 -170 740 -190 {lab=M2}
C {lab_pin.sym} 740 -190 2 0 {name=l43 sig_type=std_logic lab=M2}
N 740 -110 740 -90 {lab=TAIL}
C {lab_pin.sym} 740 -90 2 0 {name=l44 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -140 0 0 {name=MN2B
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 960 -140 920 -140 {lab=AN}
C {lab_pin.sym} 920 -140 0 0 {name=l45 sig_type=std_logic lab=AN}
N 1000 -140 1040 -140 {lab=VSS}
C {lab_pin.sym} 1040 -140 2 0 {name=l46 sig_type=std_logic lab=VSS}
N 1000 -170 1000 -190 {lab=X}
C {lab_pin.sym} 1000 -190 2 0 {name=l47 sig_type=std_logic lab=X}
N 1000 -110 1000 -90 {lab=M2}
C {lab_pin.sym} 1000 -90 2 0 {name=l48 sig_type=std_logic lab=M2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -140 0 0 {name=MP1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -140 1180 -140 {lab=VBP}
C {lab_pin.sym} 1180 -140 0 0 {name=l49 sig_type=std_logic lab=VBP}
N 1260 -140 1300 -140 {lab=XN}
C {lab_pin.sym} 1300 -140 2 0 {name=l50 sig_type=std_logic lab=XN}
N 1260 -170 1260 -190 {lab=VDD}
C {lab_pin.sym} 1260 -190 2 0 {name=l51 sig_type=std_logic lab=VDD}
N 1260 -110 1260 -90 {lab=XN}
C {lab_pin.sym} 1260 -90 2 0 {name=l52 sig_type=std_logic lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -140 0 0 {name=MP2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 -140 1440 -140 {lab=VBP}
C {lab_pin.sym} 1440 -140 0 0 {name=l53 sig_type=std_logic lab=VBP}
N 1520 -140 1560 -140 {lab=X}
C {lab_pin.sym} 1560 -140 2 0 {name=l54 sig_type=std_logic lab=X}
N 1520 -170 1520 -190 {lab=VDD}
C {lab_pin.sym} 1520 -190 2 0 {name=l55 sig_type=std_logic lab=VDD}
N 1520 -110 1520 -90 {lab=X}
C {lab_pin.sym} 1520 -90 2 0 {name=l56 sig_type=std_logic lab=X}
