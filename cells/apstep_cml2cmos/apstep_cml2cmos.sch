v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_cml2cmos: CML (VDD / VDD - 0.3 V) to 1.2 V CMOS on VDD; Y follows INP} -400 -700 0 0 0.4 0.4 {}
T {1: source followers lower the CML levels   2: PMOS pair, NMOS diode + cross-coupled loads (OA, OB)} -400 -650 0 0 0.3 0.3 {}
T {3: NMOS pair on OA/OB with a PMOS mirror (M switches where OA and OB cross)   4: inverters} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -380 -560 0 0 {name=p1 lab=INP}
N -380 -560 -340 -560 {lab=INP}
C {lab_pin.sym} -340 -560 2 0 {name=l1 sig_type=std_logic lab=INP}
C {ipin.sym} -380 -520 0 0 {name=p2 lab=INN}
N -380 -520 -340 -520 {lab=INN}
C {lab_pin.sym} -340 -520 2 0 {name=l2 sig_type=std_logic lab=INN}
C {ipin.sym} -380 -480 0 0 {name=p3 lab=VBN}
N -380 -480 -340 -480 {lab=VBN}
C {lab_pin.sym} -340 -480 2 0 {name=l3 sig_type=std_logic lab=VBN}
C {opin.sym} -220 -560 0 0 {name=p4 lab=Y}
N -220 -560 -260 -560 {lab=Y}
C {lab_pin.sym} -260 -560 0 0 {name=l4 sig_type=std_logic lab=Y}
C {iopin.sym} -380 -420 0 1 {name=p5 lab=VDD}
N -380 -420 -340 -420 {lab=VDD}
C {lab_pin.sym} -340 -420 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {iopin.sym} -380 -380 0 1 {name=p6 lab=VSS}
N -380 -380 -340 -380 {lab=VSS}
C {lab_pin.sym} -340 -380 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -480 0 0 {name=MSFP
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 -510 -80 -540 {lab=VDD}
C {lab_pin.sym} -80 -540 3 0 {name=l7 sig_type=std_logic lab=VDD}
N -120 -480 -160 -480 {lab=INP}
C {lab_pin.sym} -160 -480 0 0 {name=l8 sig_type=std_logic lab=INP}
N -80 -450 -80 -420 {lab=SP}
C {lab_pin.sym} -80 -420 1 0 {name=l9 sig_type=std_logic lab=SP}
N -80 -480 -40 -480 {lab=VSS}
C {lab_pin.sym} -40 -480 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -320 0 0 {name=MSFN
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 -350 -80 -380 {lab=VDD}
C {lab_pin.sym} -80 -380 3 0 {name=l11 sig_type=std_logic lab=VDD}
N -120 -320 -160 -320 {lab=INN}
C {lab_pin.sym} -160 -320 0 0 {name=l12 sig_type=std_logic lab=INN}
N -80 -290 -80 -260 {lab=SN}
C {lab_pin.sym} -80 -260 1 0 {name=l13 sig_type=std_logic lab=SN}
N -80 -320 -40 -320 {lab=VSS}
C {lab_pin.sym} -40 -320 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -160 0 0 {name=MSBP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 -190 -80 -220 {lab=SP}
C {lab_pin.sym} -80 -220 3 0 {name=l15 sig_type=std_logic lab=SP}
N -120 -160 -160 -160 {lab=VBN}
C {lab_pin.sym} -160 -160 0 0 {name=l16 sig_type=std_logic lab=VBN}
N -80 -130 -80 -100 {lab=VSS}
C {lab_pin.sym} -80 -100 1 0 {name=l17 sig_type=std_logic lab=VSS}
N -80 -160 -40 -160 {lab=VSS}
C {lab_pin.sym} -40 -160 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MSBN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 -30 -80 -60 {lab=SN}
C {lab_pin.sym} -80 -60 3 0 {name=l19 sig_type=std_logic lab=SN}
N -120 0 -160 0 {lab=VBN}
C {lab_pin.sym} -160 0 0 0 {name=l20 sig_type=std_logic lab=VBN}
N -80 30 -80 60 {lab=VSS}
C {lab_pin.sym} -80 60 1 0 {name=l21 sig_type=std_logic lab=VSS}
N -80 0 -40 0 {lab=VSS}
C {lab_pin.sym} -40 0 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -480 0 0 {name=MNB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 160 -510 160 -540 {lab=VBP}
C {lab_pin.sym} 160 -540 3 0 {name=l23 sig_type=std_logic lab=VBP}
N 120 -480 80 -480 {lab=VBN}
C {lab_pin.sym} 80 -480 0 0 {name=l24 sig_type=std_logic lab=VBN}
N 160 -450 160 -420 {lab=VSS}
C {lab_pin.sym} 160 -420 1 0 {name=l25 sig_type=std_logic lab=VSS}
N 160 -480 200 -480 {lab=VSS}
C {lab_pin.sym} 200 -480 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -320 0 0 {name=MPB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 160 -350 160 -380 {lab=VDD}
C {lab_pin.sym} 160 -380 3 0 {name=l27 sig_type=std_logic lab=VDD}
N 120 -320 80 -320 {lab=VBP}
C {lab_pin.sym} 80 -320 0 0 {name=l28 sig_type=std_logic lab=VBP}
N 160 -290 160 -260 {lab=VBP}
C {lab_pin.sym} 160 -260 1 0 {name=l29 sig_type=std_logic lab=VBP}
N 160 -320 200 -320 {lab=VDD}
C {lab_pin.sym} 200 -320 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -480 0 0 {name=MPT
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 400 -510 400 -540 {lab=VDD}
C {lab_pin.sym} 400 -540 3 0 {name=l31 sig_type=std_logic lab=VDD}
N 360 -480 320 -480 {lab=VBP}
C {lab_pin.sym} 320 -480 0 0 {name=l32 sig_type=std_logic lab=VBP}
N 400 -450 400 -420 {lab=PT}
C {lab_pin.sym} 400 -420 1 0 {name=l33 sig_type=std_logic lab=PT}
N 400 -480 440 -480 {lab=VDD}
C {lab_pin.sym} 440 -480 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -320 0 0 {name=MPP
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 400 -350 400 -380 {lab=PT}
C {lab_pin.sym} 400 -380 3 0 {name=l35 sig_type=std_logic lab=PT}
N 360 -320 320 -320 {lab=SP}
C {lab_pin.sym} 320 -320 0 0 {name=l36 sig_type=std_logic lab=SP}
N 400 -290 400 -260 {lab=OB}
C {lab_pin.sym} 400 -260 1 0 {name=l37 sig_type=std_logic lab=OB}
N 400 -320 440 -320 {lab=VDD}
C {lab_pin.sym} 440 -320 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -160 0 0 {name=MPN
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 400 -190 400 -220 {lab=PT}
C {lab_pin.sym} 400 -220 3 0 {name=l39 sig_type=std_logic lab=PT}
N 360 -160 320 -160 {lab=SN}
C {lab_pin.sym} 320 -160 0 0 {name=l40 sig_type=std_logic lab=SN}
N 400 -130 400 -100 {lab=OA}
C {lab_pin.sym} 400 -100 1 0 {name=l41 sig_type=std_logic lab=OA}
N 400 -160 440 -160 {lab=VDD}
C {lab_pin.sym} 440 -160 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -480 0 0 {name=MLA
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 -510 640 -540 {lab=OA}
C {lab_pin.sym} 640 -540 3 0 {name=l43 sig_type=std_logic lab=OA}
N 600 -480 560 -480 {lab=OA}
C {lab_pin.sym} 560 -480 0 0 {name=l44 sig_type=std_logic lab=OA}
N 640 -450 640 -420 {lab=VSS}
C {lab_pin.sym} 640 -420 1 0 {name=l45 sig_type=std_logic lab=VSS}
N 640 -480 680 -480 {lab=VSS}
C {lab_pin.sym} 680 -480 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -320 0 0 {name=MLB
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 -350 640 -380 {lab=OB}
C {lab_pin.sym} 640 -380 3 0 {name=l47 sig_type=std_logic lab=OB}
N 600 -320 560 -320 {lab=OB}
C {lab_pin.sym} 560 -320 0 0 {name=l48 sig_type=std_logic lab=OB}
N 640 -290 640 -260 {lab=VSS}
C {lab_pin.sym} 640 -260 1 0 {name=l49 sig_type=std_logic lab=VSS}
N 640 -320 680 -320 {lab=VSS}
C {lab_pin.sym} 680 -320 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -160 0 0 {name=MXA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 -190 640 -220 {lab=OA}
C {lab_pin.sym} 640 -220 3 0 {name=l51 sig_type=std_logic lab=OA}
N 600 -160 560 -160 {lab=OB}
C {lab_pin.sym} 560 -160 0 0 {name=l52 sig_type=std_logic lab=OB}
N 640 -130 640 -100 {lab=VSS}
C {lab_pin.sym} 640 -100 1 0 {name=l53 sig_type=std_logic lab=VSS}
N 640 -160 680 -160 {lab=VSS}
C {lab_pin.sym} 680 -160 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MXB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 -30 640 -60 {lab=OB}
C {lab_pin.sym} 640 -60 3 0 {name=l55 sig_type=std_logic lab=OB}
N 600 0 560 0 {lab=OA}
C {lab_pin.sym} 560 0 0 0 {name=l56 sig_type=std_logic lab=OA}
N 640 30 640 60 {lab=VSS}
C {lab_pin.sym} 640 60 1 0 {name=l57 sig_type=std_logic lab=VSS}
N 640 0 680 0 {lab=VSS}
C {lab_pin.sym} 680 0 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -480 0 0 {name=MC1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 -510 880 -540 {lab=MD}
C {lab_pin.sym} 880 -540 3 0 {name=l59 sig_type=std_logic lab=MD}
N 840 -480 800 -480 {lab=OA}
C {lab_pin.sym} 800 -480 0 0 {name=l60 sig_type=std_logic lab=OA}
N 880 -450 880 -420 {lab=CS}
C {lab_pin.sym} 880 -420 1 0 {name=l61 sig_type=std_logic lab=CS}
N 880 -480 920 -480 {lab=VSS}
C {lab_pin.sym} 920 -480 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -320 0 0 {name=MC2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 -350 880 -380 {lab=M}
C {lab_pin.sym} 880 -380 3 0 {name=l63 sig_type=std_logic lab=M}
N 840 -320 800 -320 {lab=OB}
C {lab_pin.sym} 800 -320 0 0 {name=l64 sig_type=std_logic lab=OB}
N 880 -290 880 -260 {lab=CS}
C {lab_pin.sym} 880 -260 1 0 {name=l65 sig_type=std_logic lab=CS}
N 880 -320 920 -320 {lab=VSS}
C {lab_pin.sym} 920 -320 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -160 0 0 {name=MCT
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 -190 880 -220 {lab=CS}
C {lab_pin.sym} 880 -220 3 0 {name=l67 sig_type=std_logic lab=CS}
N 840 -160 800 -160 {lab=VBN}
C {lab_pin.sym} 800 -160 0 0 {name=l68 sig_type=std_logic lab=VBN}
N 880 -130 880 -100 {lab=VSS}
C {lab_pin.sym} 880 -100 1 0 {name=l69 sig_type=std_logic lab=VSS}
N 880 -160 920 -160 {lab=VSS}
C {lab_pin.sym} 920 -160 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MCP1
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 -30 880 -60 {lab=VDD}
C {lab_pin.sym} 880 -60 3 0 {name=l71 sig_type=std_logic lab=VDD}
N 840 0 800 0 {lab=MD}
C {lab_pin.sym} 800 0 0 0 {name=l72 sig_type=std_logic lab=MD}
N 880 30 880 60 {lab=MD}
C {lab_pin.sym} 880 60 1 0 {name=l73 sig_type=std_logic lab=MD}
N 880 0 920 0 {lab=VDD}
C {lab_pin.sym} 920 0 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 160 0 0 {name=MCP2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 130 880 100 {lab=VDD}
C {lab_pin.sym} 880 100 3 0 {name=l75 sig_type=std_logic lab=VDD}
N 840 160 800 160 {lab=MD}
C {lab_pin.sym} 800 160 0 0 {name=l76 sig_type=std_logic lab=MD}
N 880 190 880 220 {lab=M}
C {lab_pin.sym} 880 220 1 0 {name=l77 sig_type=std_logic lab=M}
N 880 160 920 160 {lab=VDD}
C {lab_pin.sym} 920 160 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -480 0 0 {name=MI1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -510 1120 -540 {lab=ZB}
C {lab_pin.sym} 1120 -540 3 0 {name=l79 sig_type=std_logic lab=ZB}
N 1080 -480 1040 -480 {lab=M}
C {lab_pin.sym} 1040 -480 0 0 {name=l80 sig_type=std_logic lab=M}
N 1120 -450 1120 -420 {lab=VSS}
C {lab_pin.sym} 1120 -420 1 0 {name=l81 sig_type=std_logic lab=VSS}
N 1120 -480 1160 -480 {lab=VSS}
C {lab_pin.sym} 1160 -480 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -320 0 0 {name=MI1P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 -350 1120 -380 {lab=VDD}
C {lab_pin.sym} 1120 -380 3 0 {name=l83 sig_type=std_logic lab=VDD}
N 1080 -320 1040 -320 {lab=M}
C {lab_pin.sym} 1040 -320 0 0 {name=l84 sig_type=std_logic lab=M}
N 1120 -290 1120 -260 {lab=ZB}
C {lab_pin.sym} 1120 -260 1 0 {name=l85 sig_type=std_logic lab=ZB}
N 1120 -320 1160 -320 {lab=VDD}
C {lab_pin.sym} 1160 -320 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=MI2N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -190 1120 -220 {lab=Y}
C {lab_pin.sym} 1120 -220 3 0 {name=l87 sig_type=std_logic lab=Y}
N 1080 -160 1040 -160 {lab=ZB}
C {lab_pin.sym} 1040 -160 0 0 {name=l88 sig_type=std_logic lab=ZB}
N 1120 -130 1120 -100 {lab=VSS}
C {lab_pin.sym} 1120 -100 1 0 {name=l89 sig_type=std_logic lab=VSS}
N 1120 -160 1160 -160 {lab=VSS}
C {lab_pin.sym} 1160 -160 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MI2P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 -30 1120 -60 {lab=VDD}
C {lab_pin.sym} 1120 -60 3 0 {name=l91 sig_type=std_logic lab=VDD}
N 1080 0 1040 0 {lab=ZB}
C {lab_pin.sym} 1040 0 0 0 {name=l92 sig_type=std_logic lab=ZB}
N 1120 30 1120 60 {lab=Y}
C {lab_pin.sym} 1120 60 1 0 {name=l93 sig_type=std_logic lab=Y}
N 1120 0 1160 0 {lab=VDD}
C {lab_pin.sym} 1160 0 2 0 {name=l94 sig_type=std_logic lab=VDD}
