************************************************************************
* apstep_stscl_dly - STSCL delay element with one control voltage
* IHP SG13G2, 1.2 V, sg13_lv devices. Hand-written LVS reference netlist
* (never derived from the layout) for the kit's KLayout LVS.
* X follows A (XN follows AN). VC sets the tail current (MNT1..6, six in
* series) and, through MNB1..6 (a copy of the tail) and MPB (seven fingers of a
* load's size, tied as a diode, bulk on VDD), the load bias VBP:
* delay ~ VSW * C / ISS. Pair: MN1A+MN1B / MN2A+MN2B, two in series a side.
* MP1/MP2: bulk tied to drain (each in its own NWell). MPB: bulk on VDD (a VDD NWell island):
* the swing is then UT n/(n-1) ln 7, nearly independent of ISS.
************************************************************************
.SUBCKT apstep_stscl_dly A AN X XN VC VDD VSS
*.PININFO A:I AN:I X:O XN:O VC:I VDD:B VSS:B
MNT1 T1 VC VSS VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNT2 T2 VC T1 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNT3 T3 VC T2 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNT4 T4 VC T3 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNT5 T5 VC T4 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNT6 TAIL VC T5 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN1A M1 A TAIL VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN1B XN A M1 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN2A M2 AN TAIL VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MN2B X AN M2 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNB1 B1 VC VSS VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNB2 B2 VC B1 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNB3 B3 VC B2 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNB4 B4 VC B3 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNB5 B5 VC B4 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNB6 VBP VC B5 VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MP1 XN VBP VDD XN sg13_lv_pmos m=1 w=300n l=500n ng=1
MP2 X VBP VDD X sg13_lv_pmos m=1 w=300n l=500n ng=1
MPB VBP VBP VDD VDD sg13_lv_pmos m=1 w=2.1u l=500n ng=7
.ENDS
