************************************************************************
* apstep_stscl_dly - STSCL delay element with one control voltage
* IHP SG13G2, 1.2 V, sg13_lv devices. Hand-written LVS reference netlist
* (never derived from the layout) for the kit's KLayout LVS.
* X follows A (XN follows AN). VC sets the tail current (MNT) and, through
* MNB (a copy of the tail) and MPB (a copy of a load, tied as a diode with
* its bulk on its drain), the load bias VBP: delay ~ VSW * C / ISS.
* MP1/MP2/MPB: bulk tied to drain (each in its own NWell).
************************************************************************
.SUBCKT apstep_stscl_dly A AN X XN VC VDD VSS
*.PININFO A:I AN:I X:O XN:O VC:I VDD:B VSS:B
MNT TAIL VC VSS VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN1 XN A TAIL VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN2 X AN TAIL VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MNB VBP VC VSS VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MP1 XN VBP VDD XN sg13_lv_pmos m=1 w=500n l=500n ng=1
MP2 X VBP VDD X sg13_lv_pmos m=1 w=500n l=500n ng=1
MPB VBP VBP VDD VBP sg13_lv_pmos m=1 w=500n l=500n ng=1
.ENDS
