************************************************************************
* apstep_stscl_buf - subthreshold source-coupled logic (STSCL) buffer
* IHP SG13G2, 1.2 V, sg13_lv devices. Hand-written LVS reference netlist
* (never derived from the layout) for the kit's KLayout LVS.
* X follows A (XN follows AN); output swing VSW = ISS * R(load) below VDD.
* MNT1..6: tail current source, six devices in series, gate VBN. MN1A+MN1B / MN2A+MN2B: differential pair,
* two gates in series each side.
* MP1/MP2: load PMOS, gate VBP, bulk tied to drain (own NWell on X / XN).
************************************************************************
.SUBCKT apstep_stscl_buf A AN X XN VBN VBP VDD VSS
*.PININFO A:I AN:I X:O XN:O VBN:I VBP:I VDD:B VSS:B
MNT1 T1 VBN VSS VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNT2 T2 VBN T1 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNT3 T3 VBN T2 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNT4 T4 VBN T3 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNT5 T5 VBN T4 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNT6 TAIL VBN T5 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN1A M1 A TAIL VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN1B XN A M1 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN2A M2 AN TAIL VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN2B X AN M2 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MP1 XN VBP VDD XN sg13_lv_pmos m=1 w=300n l=500n ng=1
MP2 X VBP VDD X sg13_lv_pmos m=1 w=300n l=500n ng=1
.ENDS
