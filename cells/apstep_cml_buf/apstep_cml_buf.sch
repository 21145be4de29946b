v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {apstep_cml_buf: HBT CML buffer, CML supply VDD (1.2 V); OUTP follows INP} -400 -560 0 0 0.4 0.4 {}
T {loads: rppd 1.0/0.5 um (199 ohm); swing = IT x R = 300 mV below VDD} 60 -520 0 0 0.3 0.3 {}
T {pair: npn13G2, emitter 0.07 x 0.90 um, Nx = 1; substrate on VSS} 60 -330 0 0 0.3 0.3 {}
T {tail: sg13_lv_nmos 12/0.13 (6 fingers), gate VBN from a replica bias: IT = 1.5 mA at tt} 60 -30 0 0 0.3 0.3 {}
C {ipin.sym} -380 -480 0 0 {name=p1 lab=INP}
N -380 -480 -340 -480 {lab=INP}
C {lab_pin.sym} -340 -480 2 0 {name=l1 sig_type=std_logic lab=INP}
C {ipin.sym} -380 -440 0 0 {name=p2 lab=INN}
N -380 -440 -340 -440 {lab=INN}
C {lab_pin.sym} -340 -440 2 0 {name=l2 sig_type=std_logic lab=INN}
C {ipin.sym} -380 -400 0 0 {name=p3 lab=VBN}
N -380 -400 -340 -400 {lab=VBN}
C {lab_pin.sym} -340 -400 2 0 {name=l3 sig_type=std_logic lab=VBN}
C {opin.sym} -220 -480 0 0 {name=p4 lab=OUTP}
N -220 -480 -260 -480 {lab=OUTP}
C {lab_pin.sym} -260 -480 0 0 {name=l4 sig_type=std_logic lab=OUTP}
C {opin.sym} -220 -440 0 0 {name=p5 lab=OUTN}
N -220 -440 -260 -440 {lab=OUTN}
C {lab_pin.sym} -260 -440 0 0 {name=l5 sig_type=std_logic lab=OUTN}
C {iopin.sym} -380 -340 0 1 {name=p6 lab=VDD}
N -380 -340 -340 -340 {lab=VDD}
C {lab_pin.sym} -340 -340 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {iopin.sym} -380 -300 0 1 {name=p7 lab=VSS}
N -380 -300 -340 -300 {lab=VSS}
C {lab_pin.sym} -340 -300 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -420 0 0 {name=R1
w=1e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 100 -450 100 -480 {lab=VDD}
C {lab_pin.sym} 100 -480 3 0 {name=l8 sig_type=std_logic lab=VDD}
N 100 -390 100 -360 {lab=OUTN}
C {lab_pin.sym} 100 -360 1 0 {name=l9 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 340 -420 0 0 {name=R2
w=1e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 340 -450 340 -480 {lab=VDD}
C {lab_pin.sym} 340 -480 3 0 {name=l10 sig_type=std_logic lab=VDD}
N 340 -390 340 -360 {lab=OUTP}
C {lab_pin.sym} 340 -360 1 0 {name=l11 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/npn13G2.sym} 100 -240 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
N 120 -270 120 -300 {lab=OUTN}
C {lab_pin.sym} 120 -300 3 0 {name=l12 sig_type=std_logic lab=OUTN}
N 80 -240 40 -240 {lab=INP}
C {lab_pin.sym} 40 -240 0 0 {name=l13 sig_type=std_logic lab=INP}
N 120 -210 120 -180 {lab=TAIL}
C {lab_pin.sym} 120 -180 1 0 {name=l14 sig_type=std_logic lab=TAIL}
N 120 -240 160 -240 {lab=VSS}
C {lab_pin.sym} 160 -240 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 340 -240 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
N 360 -270 360 -300 {lab=OUTP}
C {lab_pin.sym} 360 -300 3 0 {name=l16 sig_type=std_logic lab=OUTP}
N 320 -240 280 -240 {lab=INN}
C {lab_pin.sym} 280 -240 0 0 {name=l17 sig_type=std_logic lab=INN}
N 360 -210 360 -180 {lab=TAIL}
C {lab_pin.sym} 360 -180 1 0 {name=l18 sig_type=std_logic lab=TAIL}
N 360 -240 400 -240 {lab=VSS}
C {lab_pin.sym} 400 -240 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -80 0 0 {name=MNT
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 240 -110 240 -140 {lab=TAIL}
C {lab_pin.sym} 240 -140 3 0 {name=l20 sig_type=std_logic lab=TAIL}
N 200 -80 160 -80 {lab=VBN}
C {lab_pin.sym} 160 -80 0 0 {name=l21 sig_type=std_logic lab=VBN}
N 240 -50 240 -20 {lab=VSS}
C {lab_pin.sym} 240 -20 1 0 {name=l22 sig_type=std_logic lab=VSS}
N 240 -80 280 -80 {lab=VSS}
C {lab_pin.sym} 280 -80 2 0 {name=l23 sig_type=std_logic lab=VSS}
