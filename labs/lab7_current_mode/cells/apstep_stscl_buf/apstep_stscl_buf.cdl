************************************************************************
* apstep_stscl_buf - subthreshold source-coupled logic (STSCL) buffer
* IHP SG13G2, 1.2 V, sg13_lv devices. Hand-written LVS reference netlist
* (never derived from the layout) for the kit's KLayout LVS.
* X follows A (XN follows AN); output swing VSW = ISS * R(load) below VDD.
* MNT: tail current source, gate VBN. MN1/MN2: differential pair.
* MP1/MP2: load PMOS, gate VBP, bulk tied to drain (own NWell on X / XN).
************************************************************************
.SUBCKT apstep_stscl_buf A AN X XN VBN VBP VDD VSS
*.PININFO A:I AN:I X:O XN:O VBN:I VBP:I VDD:B VSS:B
MNT TAIL VBN VSS VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN1 XN A TAIL VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN2 X AN TAIL VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MP1 XN VBP VDD XN sg13_lv_pmos m=1 w=500n l=500n ng=1
MP2 X VBP VDD X sg13_lv_pmos m=1 w=500n l=500n ng=1
.ENDS
