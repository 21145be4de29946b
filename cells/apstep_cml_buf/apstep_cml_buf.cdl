************************************************************************
* apstep_cml_buf - differential HBT current-mode logic (CML) buffer
* IHP SG13G2, CML supply = VDD (1.2 V), npn13G2 (emitter 0.07 x 0.90 um, Nx = 1).
* Hand-written LVS reference netlist (never derived from a layout).
* OUTP follows INP (OUTN follows INN). Each output swings from VDD down to
* VDD - IT * R: with IT = 1.5 mA and R = 199 ohm (rppd 1.0/0.5 um) the stated
* differential swing |V(OUTP) - V(OUTN)| = IT * R = 300 mV. IT is set by VBN,
* which a replica bias holds so that IT * R(rppd) = 300 mV at every corner.
* Q1/Q2: emitter-coupled pair. R1/R2: rppd loads. MNT: tail current source.
* Input levels: VDD (high) and VDD - 300 mV (low); the emitters sit about one
* VBE (0.9 V at tt) below the high input, which leaves the tail about 0.29 V.
************************************************************************
.SUBCKT apstep_cml_buf INP INN OUTP OUTN VBN VDD VSS
*.PININFO INP:I INN:I OUTP:O OUTN:O VBN:I VDD:B VSS:B
Q1 OUTN INP TAIL VSS npn13G2 le=0.9u we=0.07u m=1
Q2 OUTP INN TAIL VSS npn13G2 le=0.9u we=0.07u m=1
R1 VDD OUTN 199.2 $SUB=VSS $[rppd] w=1u l=0.5u b=0 m=1
R2 VDD OUTP 199.2 $SUB=VSS $[rppd] w=1u l=0.5u b=0 m=1
MNT TAIL VBN VSS VSS sg13_lv_nmos m=1 w=12u l=130n ng=6
.ENDS
