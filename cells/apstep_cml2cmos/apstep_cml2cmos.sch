v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_cml2cmos: CML (VDD / VDD - 0.3 V) to 1.2 V CMOS on VDD; Y follows INP} -400 -720 0 0 0.4 0.4 {}
T {1: source followers lower the CML levels} -40 -620 0 0 0.3 0.3 {}
T {2: PMOS pair, NMOS diode + cross-coupled loads} 420 -620 0 0 0.3 0.3 {}
T {3: NMOS pair on OA/OB, PMOS mirror} 1480 -620 0 0 0.3 0.3 {}
T {4: inverters} 1920 -620 0 0 0.3 0.3 {}
C {ipin.sym} -380 -560 0 0 {name=p1 lab=INP}
N -380 -560 -340 -560 {lab=INP}
C {lab_pin.sym} -340 -560 2 0 {name=l1 sig_type=std_logic lab=INP}
C {ipin.sym} -380 -520 0 0 {name=p2 lab=INN}
N -380 -520 -340 -520 {lab=INN}
C {lab_pin.sym} -340 -520 2 0 {name=l2 sig_type=std_logic lab=INN}
C {ipin.sym} -380 -480 0 0 {name=p3 lab=VBN}
N -380 -480 -340 -480 {lab=VBN}
C {lab_pin.sym} -340 -480 2 0 {name=l3 sig_type=std_logic lab=VBN}
C {opin.sym} -140 -560 0 0 {name=p4 lab=Y}
N -140 -560 -180 -560 {lab=Y}
C {lab_pin.sym} -180 -560 0 0 {name=l4 sig_type=std_logic lab=Y}
C {iopin.sym} -380 -420 0 1 {name=p5 lab=VDD}
N -380 -420 -340 -420 {lab=VDD}
C {lab_pin.sym} -340 -420 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {iopin.sym} -380 -380 0 1 {name=p6 lab=VSS}
N -380 -380 -340 -380 {lab=VSS}
C {lab_pin.sym} -340 -380 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MSFP
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -300 60 -300 {lab=VSS}
C {lab_pin.sym} 60 -300 2 0 {name=l7 sig_type=std_logic lab=VSS}
N -20 -300 -60 -300 {lab=INP}
C {lab_pin.sym} -60 -300 0 0 {name=l8 sig_type=std_logic lab=INP}
N 20 -330 20 -370 {lab=VDD}
C {lab_pin.sym} 20 -370 3 0 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MSBP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -160 60 -160 {lab=VSS}
C {lab_pin.sym} 60 -160 2 0 {name=l10 sig_type=std_logic lab=VSS}
N -20 -160 -60 -160 {lab=VBN}
C {lab_pin.sym} -60 -160 0 0 {name=l11 sig_type=std_logic lab=VBN}
N 20 -130 20 -90 {lab=VSS}
C {lab_pin.sym} 20 -90 1 0 {name=l12 sig_type=std_logic lab=VSS}
N 20 -270 20 -230 {lab=SP}
N 20 -230 20 -190 {lab=SP}
N 20 -230 80 -230 {lab=SP}
C {lab_pin.sym} 80 -230 2 0 {name=l13 sig_type=std_logic lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -300 0 0 {name=MSFN
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 -300 300 -300 {lab=VSS}
C {lab_pin.sym} 300 -300 2 0 {name=l14 sig_type=std_logic lab=VSS}
N 220 -300 180 -300 {lab=INN}
C {lab_pin.sym} 180 -300 0 0 {name=l15 sig_type=std_logic lab=INN}
N 260 -330 260 -370 {lab=VDD}
C {lab_pin.sym} 260 -370 3 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -160 0 0 {name=MSBN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 -160 300 -160 {lab=VSS}
C {lab_pin.sym} 300 -160 2 0 {name=l17 sig_type=std_logic lab=VSS}
N 220 -160 180 -160 {lab=VBN}
C {lab_pin.sym} 180 -160 0 0 {name=l18 sig_type=std_logic lab=VBN}
N 260 -130 260 -90 {lab=VSS}
C {lab_pin.sym} 260 -90 1 0 {name=l19 sig_type=std_logic lab=VSS}
N 260 -270 260 -230 {lab=SN}
N 260 -230 260 -190 {lab=SN}
N 260 -230 320 -230 {lab=SN}
C {lab_pin.sym} 320 -230 2 0 {name=l20 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -440 0 0 {name=MPB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 500 -440 540 -440 {lab=VDD}
C {lab_pin.sym} 540 -440 2 0 {name=l21 sig_type=std_logic lab=VDD}
N 460 -440 420 -440 {lab=VBP}
C {lab_pin.sym} 420 -440 0 0 {name=l22 sig_type=std_logic lab=VBP}
N 500 -470 500 -510 {lab=VDD}
C {lab_pin.sym} 500 -510 3 0 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=MNB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 -160 540 -160 {lab=VSS}
C {lab_pin.sym} 540 -160 2 0 {name=l24 sig_type=std_logic lab=VSS}
N 460 -160 420 -160 {lab=VBN}
C {lab_pin.sym} 420 -160 0 0 {name=l25 sig_type=std_logic lab=VBN}
N 500 -130 500 -90 {lab=VSS}
C {lab_pin.sym} 500 -90 1 0 {name=l26 sig_type=std_logic lab=VSS}
N 500 -410 500 -250 {lab=VBP}
N 500 -250 500 -190 {lab=VBP}
N 500 -250 540 -250 {lab=VBP}
C {lab_pin.sym} 540 -250 2 0 {name=l27 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -440 0 0 {name=MPT
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 -440 920 -440 {lab=VDD}
C {lab_pin.sym} 920 -440 2 0 {name=l28 sig_type=std_logic lab=VDD}
N 840 -440 800 -440 {lab=VBP}
C {lab_pin.sym} 800 -440 0 0 {name=l29 sig_type=std_logic lab=VBP}
N 880 -470 880 -510 {lab=VDD}
C {lab_pin.sym} 880 -510 3 0 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -320 0 0 {name=MPP
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 -320 780 -320 {lab=VDD}
C {lab_pin.sym} 780 -320 2 0 {name=l31 sig_type=std_logic lab=VDD}
N 700 -320 660 -320 {lab=SP}
C {lab_pin.sym} 660 -320 0 0 {name=l32 sig_type=std_logic lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -320 0 0 {name=MPN
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 -320 1220 -320 {lab=VDD}
C {lab_pin.sym} 1220 -320 2 0 {name=l33 sig_type=std_logic lab=VDD}
N 1140 -320 1100 -320 {lab=SN}
C {lab_pin.sym} 1100 -320 0 0 {name=l34 sig_type=std_logic lab=SN}
N 880 -410 880 -380 {lab=PT}
N 740 -350 740 -380 {lab=PT}
N 740 -380 880 -380 {lab=PT}
N 880 -380 1180 -380 {lab=PT}
N 1180 -380 1180 -350 {lab=PT}
C {lab_pin.sym} 880 -380 3 0 {name=l35 sig_type=std_logic lab=PT}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -160 0 0 {name=MLB
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 -160 780 -160 {lab=VSS}
C {lab_pin.sym} 780 -160 2 0 {name=l36 sig_type=std_logic lab=VSS}
N 700 -160 660 -160 {lab=OB}
C {lab_pin.sym} 660 -160 0 0 {name=l37 sig_type=std_logic lab=OB}
N 740 -130 740 -90 {lab=VSS}
C {lab_pin.sym} 740 -90 1 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -160 0 0 {name=MXB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 -160 980 -160 {lab=VSS}
C {lab_pin.sym} 980 -160 2 0 {name=l39 sig_type=std_logic lab=VSS}
N 900 -160 860 -160 {lab=OA}
C {lab_pin.sym} 860 -160 0 0 {name=l40 sig_type=std_logic lab=OA}
N 940 -130 940 -90 {lab=VSS}
C {lab_pin.sym} 940 -90 1 0 {name=l41 sig_type=std_logic lab=VSS}
N 740 -290 740 -240 {lab=OB}
N 740 -240 740 -190 {lab=OB}
N 740 -240 940 -240 {lab=OB}
N 940 -240 940 -190 {lab=OB}
N 940 -240 980 -240 {lab=OB}
C {lab_pin.sym} 980 -240 2 0 {name=l42 sig_type=std_logic lab=OB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -160 0 0 {name=MLA
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 -160 1220 -160 {lab=VSS}
C {lab_pin.sym} 1220 -160 2 0 {name=l43 sig_type=std_logic lab=VSS}
N 1140 -160 1100 -160 {lab=OA}
C {lab_pin.sym} 1100 -160 0 0 {name=l44 sig_type=std_logic lab=OA}
N 1180 -130 1180 -90 {lab=VSS}
C {lab_pin.sym} 1180 -90 1 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -160 0 0 {name=MXA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1380 -160 1420 -160 {lab=VSS}
C {lab_pin.sym} 1420 -160 2 0 {name=l46 sig_type=std_logic lab=VSS}
N 1340 -160 1300 -160 {lab=OB}
C {lab_pin.sym} 1300 -160 0 0 {name=l47 sig_type=std_logic lab=OB}
N 1380 -130 1380 -90 {lab=VSS}
C {lab_pin.sym} 1380 -90 1 0 {name=l48 sig_type=std_logic lab=VSS}
N 1180 -290 1180 -240 {lab=OA}
N 1180 -240 1180 -190 {lab=OA}
N 1180 -240 1380 -240 {lab=OA}
N 1380 -240 1380 -190 {lab=OA}
N 1380 -240 1420 -240 {lab=OA}
C {lab_pin.sym} 1420 -240 2 0 {name=l49 sig_type=std_logic lab=OA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -440 0 0 {name=MCP1
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 -440 1620 -440 {lab=VDD}
C {lab_pin.sym} 1620 -440 2 0 {name=l50 sig_type=std_logic lab=VDD}
N 1540 -440 1500 -440 {lab=MD}
C {lab_pin.sym} 1500 -440 0 0 {name=l51 sig_type=std_logic lab=MD}
N 1580 -470 1580 -510 {lab=VDD}
C {lab_pin.sym} 1580 -510 3 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -300 0 0 {name=MC1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 -300 1620 -300 {lab=VSS}
C {lab_pin.sym} 1620 -300 2 0 {name=l53 sig_type=std_logic lab=VSS}
N 1540 -300 1500 -300 {lab=OA}
C {lab_pin.sym} 1500 -300 0 0 {name=l54 sig_type=std_logic lab=OA}
N 1580 -410 1580 -365 {lab=MD}
N 1580 -365 1580 -330 {lab=MD}
N 1580 -365 1620 -365 {lab=MD}
C {lab_pin.sym} 1620 -365 2 0 {name=l55 sig_type=std_logic lab=MD}
N 1580 -270 1580 -220 {lab=CS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -440 0 0 {name=MCP2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 -440 1820 -440 {lab=VDD}
C {lab_pin.sym} 1820 -440 2 0 {name=l56 sig_type=std_logic lab=VDD}
N 1740 -440 1700 -440 {lab=MD}
C {lab_pin.sym} 1700 -440 0 0 {name=l57 sig_type=std_logic lab=MD}
N 1780 -470 1780 -510 {lab=VDD}
C {lab_pin.sym} 1780 -510 3 0 {name=l58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -300 0 0 {name=MC2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 -300 1820 -300 {lab=VSS}
C {lab_pin.sym} 1820 -300 2 0 {name=l59 sig_type=std_logic lab=VSS}
N 1740 -300 1700 -300 {lab=OB}
C {lab_pin.sym} 1700 -300 0 0 {name=l60 sig_type=std_logic lab=OB}
N 1780 -410 1780 -365 {lab=M}
N 1780 -365 1780 -330 {lab=M}
N 1780 -365 1820 -365 {lab=M}
C {lab_pin.sym} 1820 -365 2 0 {name=l61 sig_type=std_logic lab=M}
N 1780 -270 1780 -220 {lab=CS}
N 1580 -220 1680 -220 {lab=CS}
N 1680 -220 1780 -220 {lab=CS}
N 1780 -220 1820 -220 {lab=CS}
C {lab_pin.sym} 1820 -220 2 0 {name=l62 sig_type=std_logic lab=CS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -160 0 0 {name=MCT
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 -160 1720 -160 {lab=VSS}
C {lab_pin.sym} 1720 -160 2 0 {name=l63 sig_type=std_logic lab=VSS}
N 1640 -160 1600 -160 {lab=VBN}
C {lab_pin.sym} 1600 -160 0 0 {name=l64 sig_type=std_logic lab=VBN}
N 1680 -130 1680 -90 {lab=VSS}
C {lab_pin.sym} 1680 -90 1 0 {name=l65 sig_type=std_logic lab=VSS}
N 1680 -190 1680 -220 {lab=CS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -440 0 0 {name=MI1P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 -440 2060 -440 {lab=VDD}
C {lab_pin.sym} 2060 -440 2 0 {name=l66 sig_type=std_logic lab=VDD}
N 2020 -470 2020 -510 {lab=VDD}
C {lab_pin.sym} 2020 -510 3 0 {name=l67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MI1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 -300 2060 -300 {lab=VSS}
C {lab_pin.sym} 2060 -300 2 0 {name=l68 sig_type=std_logic lab=VSS}
N 2020 -270 2020 -230 {lab=VSS}
C {lab_pin.sym} 2020 -230 1 0 {name=l69 sig_type=std_logic lab=VSS}
N 1980 -440 1980 -370 {lab=M}
N 1980 -370 1980 -300 {lab=M}
N 1980 -370 1940 -370 {lab=M}
C {lab_pin.sym} 1940 -370 0 0 {name=l70 sig_type=std_logic lab=M}
N 2020 -410 2020 -370 {lab=ZB}
N 2020 -370 2020 -330 {lab=ZB}
N 2020 -370 2080 -370 {lab=ZB}
C {lab_pin.sym} 2080 -370 2 0 {name=l71 sig_type=std_logic lab=ZB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -440 0 0 {name=MI2P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2280 -440 2320 -440 {lab=VDD}
C {lab_pin.sym} 2320 -440 2 0 {name=l72 sig_type=std_logic lab=VDD}
N 2280 -470 2280 -510 {lab=VDD}
C {lab_pin.sym} 2280 -510 3 0 {name=l73 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -300 0 0 {name=MI2N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2280 -300 2320 -300 {lab=VSS}
C {lab_pin.sym} 2320 -300 2 0 {name=l74 sig_type=std_logic lab=VSS}
N 2280 -270 2280 -230 {lab=VSS}
C {lab_pin.sym} 2280 -230 1 0 {name=l75 sig_type=std_logic lab=VSS}
N 2240 -440 2240 -370 {lab=ZB}
N 2240 -370 2240 -300 {lab=ZB}
N 2240 -370 2200 -370 {lab=ZB}
C {lab_pin.sym} 2200 -370 0 0 {name=l76 sig_type=std_logic lab=ZB}
N 2280 -410 2280 -370 {lab=Y}
N 2280 -370 2280 -330 {lab=Y}
N 2280 -370 2340 -370 {lab=Y}
C {lab_pin.sym} 2340 -370 2 0 {name=l77 sig_type=std_logic lab=Y}
