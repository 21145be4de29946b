v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_stscl_dly: STSCL delay cell, 1.2 V, sg13_lv (VC sets ISS and, through MNB1..6 and MPB, the load bias VBP)} -400 -560 0 0 0.4 0.4 {}
T {loads: bulk on drain, each in its own NWell (X, XN); gate VBP} 80 -500 0 0 0.3 0.3 {}
T {pair: two 0.30/0.50 gates in series a side} 80 -200 0 0 0.3 0.3 {}
T {tail: six 0.30/0.50 gates in series, gate VC, carries ISS} 360 90 0 0 0.3 0.3 {}
C {ipin.sym} -380 -480 0 0 {name=p1 lab=A}
N -380 -480 -340 -480 {lab=A}
C {lab_pin.sym} -340 -480 2 0 {name=lp1 sig_type=std_logic lab=A}
C {ipin.sym} -380 -440 0 0 {name=p2 lab=AN}
N -380 -440 -340 -440 {lab=AN}
C {lab_pin.sym} -340 -440 2 0 {name=lp2 sig_type=std_logic lab=AN}
C {ipin.sym} -380 -400 0 0 {name=p5 lab=VC}
N -380 -400 -340 -400 {lab=VC}
C {lab_pin.sym} -340 -400 2 0 {name=lp5 sig_type=std_logic lab=VC}
C {opin.sym} -220 -480 0 0 {name=p3 lab=X}
N -220 -480 -260 -480 {lab=X}
C {lab_pin.sym} -260 -480 0 0 {name=lp3 sig_type=std_logic lab=X}
C {opin.sym} -220 -440 0 0 {name=p4 lab=XN}
N -220 -440 -260 -440 {lab=XN}
C {lab_pin.sym} -260 -440 0 0 {name=lp4 sig_type=std_logic lab=XN}
C {iopin.sym} -380 -300 0 1 {name=p7 lab=VDD}
N -380 -300 -340 -300 {lab=VDD}
C {lab_pin.sym} -340 -300 2 0 {name=lp7 sig_type=std_logic lab=VDD}
C {iopin.sym} -380 -260 0 1 {name=p8 lab=VSS}
N -380 -260 -340 -260 {lab=VSS}
C {lab_pin.sym} -340 -260 2 0 {name=lp8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MP1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 -400 40 -400 {lab=VBP}
C {lab_pin.sym} 40 -400 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 1 {name=MP2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 -400 560 -400 {lab=VBP}
C {lab_pin.sym} 560 -400 2 0 {name=l2 sig_type=std_logic lab=VBP}
N 120 -430 120 -460 {lab=VDD}
N 120 -460 480 -460 {lab=VDD}
N 480 -460 480 -430 {lab=VDD}
N 300 -460 300 -480 {lab=VDD}
C {lab_pin.sym} 300 -480 3 0 {name=l3 sig_type=std_logic lab=VDD}
N 120 -370 120 -340 {lab=XN}
N 120 -340 120 -230 {lab=XN}
N 120 -400 160 -400 {lab=XN}
N 160 -400 160 -340 {lab=XN}
N 160 -340 120 -340 {lab=XN}
N 480 -370 480 -340 {lab=X}
N 480 -340 480 -230 {lab=X}
N 480 -400 440 -400 {lab=X}
N 440 -400 440 -340 {lab=X}
N 440 -340 480 -340 {lab=X}
N 120 -300 40 -300 {lab=XN}
C {lab_pin.sym} 40 -300 0 0 {name=l4 sig_type=std_logic lab=XN}
N 480 -300 560 -300 {lab=X}
C {lab_pin.sym} 560 -300 2 0 {name=l5 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MN1B
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -200 40 -200 {lab=A}
C {lab_pin.sym} 40 -200 0 0 {name=l6 sig_type=std_logic lab=A}
N 120 -200 160 -200 {lab=VSS}
C {lab_pin.sym} 160 -200 2 0 {name=l7 sig_type=std_logic lab=VSS}
N 120 -170 120 -130 {lab=M1}
C {lab_pin.sym} 120 -150 0 0 {name=l8 sig_type=std_logic lab=M1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MN1A
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -100 40 -100 {lab=A}
C {lab_pin.sym} 40 -100 0 0 {name=l9 sig_type=std_logic lab=A}
N 120 -100 160 -100 {lab=VSS}
C {lab_pin.sym} 160 -100 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 1 {name=MN2B
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 -200 560 -200 {lab=AN}
C {lab_pin.sym} 560 -200 2 0 {name=l11 sig_type=std_logic lab=AN}
N 480 -200 440 -200 {lab=VSS}
C {lab_pin.sym} 440 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 480 -170 480 -130 {lab=M2}
C {lab_pin.sym} 480 -150 2 0 {name=l13 sig_type=std_logic lab=M2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 1 {name=MN2A
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 -100 560 -100 {lab=AN}
C {lab_pin.sym} 560 -100 2 0 {name=l14 sig_type=std_logic lab=AN}
N 480 -100 440 -100 {lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 120 -70 120 -20 {lab=TAIL}
N 120 -20 480 -20 {lab=TAIL}
N 480 -20 480 -70 {lab=TAIL}
N 300 -20 300 30 {lab=TAIL}
C {lab_pin.sym} 300 0 0 0 {name=l16 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=MNT6
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 60 220 60 {lab=VC}
C {lab_pin.sym} 220 60 0 0 {name=l17 sig_type=std_logic lab=VC}
N 300 60 340 60 {lab=VSS}
C {lab_pin.sym} 340 60 2 0 {name=l18 sig_type=std_logic lab=VSS}
N 300 90 300 130 {lab=T5}
C {lab_pin.sym} 300 110 2 0 {name=l19 sig_type=std_logic lab=T5}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 160 0 0 {name=MNT5
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 160 220 160 {lab=VC}
C {lab_pin.sym} 220 160 0 0 {name=l20 sig_type=std_logic lab=VC}
N 300 160 340 160 {lab=VSS}
C {lab_pin.sym} 340 160 2 0 {name=l21 sig_type=std_logic lab=VSS}
N 300 190 300 230 {lab=T4}
C {lab_pin.sym} 300 210 2 0 {name=l22 sig_type=std_logic lab=T4}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 260 0 0 {name=MNT4
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 260 220 260 {lab=VC}
C {lab_pin.sym} 220 260 0 0 {name=l23 sig_type=std_logic lab=VC}
N 300 260 340 260 {lab=VSS}
C {lab_pin.sym} 340 260 2 0 {name=l24 sig_type=std_logic lab=VSS}
N 300 290 300 330 {lab=T3}
C {lab_pin.sym} 300 310 2 0 {name=l25 sig_type=std_logic lab=T3}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 360 0 0 {name=MNT3
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 360 220 360 {lab=VC}
C {lab_pin.sym} 220 360 0 0 {name=l26 sig_type=std_logic lab=VC}
N 300 360 340 360 {lab=VSS}
C {lab_pin.sym} 340 360 2 0 {name=l27 sig_type=std_logic lab=VSS}
N 300 390 300 430 {lab=T2}
C {lab_pin.sym} 300 410 2 0 {name=l28 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 460 0 0 {name=MNT2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 460 220 460 {lab=VC}
C {lab_pin.sym} 220 460 0 0 {name=l29 sig_type=std_logic lab=VC}
N 300 460 340 460 {lab=VSS}
C {lab_pin.sym} 340 460 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 300 490 300 530 {lab=T1}
C {lab_pin.sym} 300 510 2 0 {name=l31 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 560 0 0 {name=MNT1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 560 220 560 {lab=VC}
C {lab_pin.sym} 220 560 0 0 {name=l32 sig_type=std_logic lab=VC}
N 300 560 340 560 {lab=VSS}
C {lab_pin.sym} 340 560 2 0 {name=l33 sig_type=std_logic lab=VSS}
N 300 590 300 620 {lab=VSS}
C {lab_pin.sym} 300 620 3 1 {name=l34 sig_type=std_logic lab=VSS}
T {load bias: MNB1..6 (a copy of the tail) pull ISS through MPB,} 700 -500 0 0 0.3 0.3 {}
T {a PMOS diode of seven load fingers, bulk on VDD: swing = UT n/(n-1) ln 7} 700 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=MPB
l=0.5u
w=2.1u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 -390 820 -420 {lab=VDD}
C {lab_pin.sym} 820 -420 3 0 {name=l40 sig_type=std_logic lab=VDD}
N 820 -360 860 -360 {lab=VDD}
C {lab_pin.sym} 860 -360 2 0 {name=l41 sig_type=std_logic lab=VDD}
N 780 -360 740 -360 {lab=VBP}
N 740 -360 740 -300 {lab=VBP}
N 820 -330 820 -300 {lab=VBP}
N 740 -300 820 -300 {lab=VBP}
N 820 -300 820 30 {lab=VBP}
N 740 -300 680 -300 {lab=VBP}
C {lab_pin.sym} 680 -300 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MNB6
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 60 740 60 {lab=VC}
C {lab_pin.sym} 740 60 0 0 {name=l43 sig_type=std_logic lab=VC}
N 820 60 860 60 {lab=VSS}
C {lab_pin.sym} 860 60 2 0 {name=l44 sig_type=std_logic lab=VSS}
N 820 90 820 130 {lab=B5}
C {lab_pin.sym} 820 110 2 0 {name=l45 sig_type=std_logic lab=B5}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MNB5
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 160 740 160 {lab=VC}
C {lab_pin.sym} 740 160 0 0 {name=l46 sig_type=std_logic lab=VC}
N 820 160 860 160 {lab=VSS}
C {lab_pin.sym} 860 160 2 0 {name=l47 sig_type=std_logic lab=VSS}
N 820 190 820 230 {lab=B4}
C {lab_pin.sym} 820 210 2 0 {name=l48 sig_type=std_logic lab=B4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MNB4
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 260 740 260 {lab=VC}
C {lab_pin.sym} 740 260 0 0 {name=l49 sig_type=std_logic lab=VC}
N 820 260 860 260 {lab=VSS}
C {lab_pin.sym} 860 260 2 0 {name=l50 sig_type=std_logic lab=VSS}
N 820 290 820 330 {lab=B3}
C {lab_pin.sym} 820 310 2 0 {name=l51 sig_type=std_logic lab=B3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MNB3
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 360 740 360 {lab=VC}
C {lab_pin.sym} 740 360 0 0 {name=l52 sig_type=std_logic lab=VC}
N 820 360 860 360 {lab=VSS}
C {lab_pin.sym} 860 360 2 0 {name=l53 sig_type=std_logic lab=VSS}
N 820 390 820 430 {lab=B2}
C {lab_pin.sym} 820 410 2 0 {name=l54 sig_type=std_logic lab=B2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=MNB2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 460 740 460 {lab=VC}
C {lab_pin.sym} 740 460 0 0 {name=l55 sig_type=std_logic lab=VC}
N 820 460 860 460 {lab=VSS}
C {lab_pin.sym} 860 460 2 0 {name=l56 sig_type=std_logic lab=VSS}
N 820 490 820 530 {lab=B1}
C {lab_pin.sym} 820 510 2 0 {name=l57 sig_type=std_logic lab=B1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=MNB1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 560 740 560 {lab=VC}
C {lab_pin.sym} 740 560 0 0 {name=l58 sig_type=std_logic lab=VC}
N 820 560 860 560 {lab=VSS}
C {lab_pin.sym} 860 560 2 0 {name=l59 sig_type=std_logic lab=VSS}
N 820 590 820 620 {lab=VSS}
C {lab_pin.sym} 820 620 3 1 {name=l60 sig_type=std_logic lab=VSS}
