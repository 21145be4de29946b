************************************************************************
* apstep_ls_row - lab 8 reference: 1.2 V -> 3.3 V up level shifter as a
* standard-cell row cell (two CoreSite rows). IHP SG13G2. Hand-written LVS
* reference netlist (never derived from the layout) for the kit's KLayout LVS.
* A (0..VDD) -> X (0..IOVDD), non-inverting: a thin-oxide input inverter on
* VDD, thick-oxide pull-downs and cross-coupled PMOS on IOVDD; X is the latch
* node (lab 1's circuit, no output stage).
************************************************************************
.SUBCKT apstep_ls_row A X VDD IOVDD VSS
*.PININFO A:I X:O VDD:B IOVDD:B VSS:B
MNL AB A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPL AB A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN1 XB A VSS VSS sg13_hv_nmos m=1 w=2.0u l=450n ng=1
MN2 X AB VSS VSS sg13_hv_nmos m=1 w=2.0u l=450n ng=1
MP1 XB X IOVDD IOVDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MP2 X XB IOVDD IOVDD sg13_hv_pmos m=1 w=300n l=400n ng=1
.ENDS
