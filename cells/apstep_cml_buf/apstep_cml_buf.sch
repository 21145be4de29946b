v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_cml_buf: HBT CML buffer on VDD (1.2 V); OUTP follows INP} -400 -640 0 0 0.4 0.4 {}
T {R1, R2: rppd 1.0/0.5 um, 199 ohm; swing IT x R = 300 mV below VDD} 600 -480 0 0 0.3 0.3 {}
T {Q1, Q2: npn13G2, emitter 0.07 x 0.90 um, Nx = 1, substrate on VSS} 600 -260 0 0 0.3 0.3 {}
T {MNT: sg13_lv_nmos 12/0.13 um (6 fingers); VBN from a replica bias, IT = 1.5 mA at tt} 600 -100 0 0 0.3 0.3 {}
C {ipin.sym} -380 -560 0 0 {name=p1 lab=INP}
N -380 -560 -340 -560 {lab=INP}
C {lab_pin.sym} -340 -560 2 0 {name=l1 sig_type=std_logic lab=INP}
C {ipin.sym} -380 -520 0 0 {name=p2 lab=INN}
N -380 -520 -340 -520 {lab=INN}
C {lab_pin.sym} -340 -520 2 0 {name=l2 sig_type=std_logic lab=INN}
C {ipin.sym} -380 -480 0 0 {name=p3 lab=VBN}
N -380 -480 -340 -480 {lab=VBN}
C {lab_pin.sym} -340 -480 2 0 {name=l3 sig_type=std_logic lab=VBN}
C {opin.sym} -140 -560 0 0 {name=p4 lab=OUTP}
N -140 -560 -180 -560 {lab=OUTP}
C {lab_pin.sym} -180 -560 0 0 {name=l4 sig_type=std_logic lab=OUTP}
C {opin.sym} -140 -520 0 0 {name=p5 lab=OUTN}
N -140 -520 -180 -520 {lab=OUTN}
C {lab_pin.sym} -180 -520 0 0 {name=l5 sig_type=std_logic lab=OUTN}
C {iopin.sym} -380 -420 0 1 {name=p6 lab=VDD}
N -380 -420 -340 -420 {lab=VDD}
C {lab_pin.sym} -340 -420 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {iopin.sym} -380 -380 0 1 {name=p7 lab=VSS}
N -380 -380 -340 -380 {lab=VSS}
C {lab_pin.sym} -340 -380 2 0 {name=l7 sig_type=std_logic lab=VSS}
N 100 -520 420 -520 {lab=VDD}
C {lab_pin.sym} 100 -520 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 100 -440 0 0 {name=R1
w=1e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 100 -520 100 -470 {lab=VDD}
C {sg13g2_pr/npn13G2.sym} 80 -300 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
N 100 -410 100 -370 {lab=OUTN}
N 100 -370 100 -330 {lab=OUTN}
N 100 -370 40 -370 {lab=OUTN}
C {lab_pin.sym} 40 -370 0 0 {name=l9 sig_type=std_logic lab=OUTN}
N 60 -300 20 -300 {lab=INP}
C {lab_pin.sym} 20 -300 0 0 {name=l10 sig_type=std_logic lab=INP}
N 100 -300 140 -300 {lab=VSS}
C {lab_pin.sym} 140 -300 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 100 -270 100 -220 {lab=TAIL}
C {sg13g2_pr/rppd.sym} 420 -440 0 0 {name=R2
w=1e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 420 -520 420 -470 {lab=VDD}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
N 420 -410 420 -370 {lab=OUTP}
N 420 -370 420 -330 {lab=OUTP}
N 420 -370 480 -370 {lab=OUTP}
C {lab_pin.sym} 480 -370 2 0 {name=l12 sig_type=std_logic lab=OUTP}
N 380 -300 340 -300 {lab=INN}
C {lab_pin.sym} 340 -300 0 0 {name=l13 sig_type=std_logic lab=INN}
N 420 -300 460 -300 {lab=VSS}
C {lab_pin.sym} 460 -300 2 0 {name=l14 sig_type=std_logic lab=VSS}
N 420 -270 420 -220 {lab=TAIL}
N 100 -220 260 -220 {lab=TAIL}
N 260 -220 420 -220 {lab=TAIL}
N 420 -220 470 -220 {lab=TAIL}
C {lab_pin.sym} 470 -220 2 0 {name=l15 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -140 0 0 {name=MNT
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 -170 260 -220 {lab=TAIL}
N 220 -140 170 -140 {lab=VBN}
C {lab_pin.sym} 170 -140 0 0 {name=l16 sig_type=std_logic lab=VBN}
N 260 -140 300 -140 {lab=VSS}
C {lab_pin.sym} 300 -140 2 0 {name=l17 sig_type=std_logic lab=VSS}
N 260 -110 260 -70 {lab=VSS}
C {lab_pin.sym} 260 -70 2 0 {name=l18 sig_type=std_logic lab=VSS}
