************************************************************************
* apstep_lsupen_1 - 1.2 V -> 3.3 V up level shifter with isolation,
* standard-cell row cell (two rows), drive 1. IHP SG13G2. Hand-written LVS
* reference netlist (never derived from the layout).
* ISO = 0: X = A (0..IOVDD). ISO = 1: X = 0 with no IOVDD-to-VSS path,
* whatever VDD does: MPH cuts the latch supply VH, MPI cuts the output
* pull-up, MNI holds X low. PMOS bulks are IOVDD (one NWell).
************************************************************************
.SUBCKT apstep_lsupen_1 A ISO X VDD IOVDD VSS
*.PININFO A:I ISO:I X:O VDD:B IOVDD:B VSS:B
MNL AB A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPL AB A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN1 XB A VSS VSS sg13_hv_nmos m=1 w=2.0u l=450n ng=1
MN2 Y AB VSS VSS sg13_hv_nmos m=1 w=2.0u l=450n ng=1
MP1 XB Y VH IOVDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MP2 Y XB VH IOVDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MPH VH ISO IOVDD IOVDD sg13_hv_pmos m=1 w=1.0u l=400n ng=1
MPI XI ISO IOVDD IOVDD sg13_hv_pmos m=1 w=1.0u l=400n ng=1
MPO X XB XI IOVDD sg13_hv_pmos m=1 w=1.0u l=400n ng=1
MNO X XB VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNI X ISO VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
.ENDS
