************************************************************************
* apstep_ls_iso - isolation-clamped cross-coupled up level shifter
* 1.2 V core -> 3.3 V I/O, IHP SG13G2.  Hand-written LVS reference netlist
* for the kit's KLayout LVS (libs.tech/klayout/tech/lvs/run_lvs.py).
*
* Lab 1 conventions: one M line per device, w = TOTAL width, ng = number
* of fingers, m=1 (the layout's fingers are merged by netlist.simplify).
* NMOS bulk on VSS (no Substrate marker); PMOS bulk = the net of the NWell
* it sits in: MP1/MP2 have their sources on VH but sit in the IOVDD well.
* ISO = 1 (3.3 V): MPH cuts IOVDD from the latch, MNC clamps X to VSS.
************************************************************************
.SUBCKT apstep_ls_iso A X ISO VDD IOVDD VSS
*.PININFO A:I X:O ISO:I VDD:B IOVDD:B VSS:B
MN0 AB A VSS VSS sg13_lv_nmos m=1 w=1.0u l=130n ng=1
MP0 AB A VDD VDD sg13_lv_pmos m=1 w=2.0u l=130n ng=1
MN1 XB A VSS VSS sg13_hv_nmos m=1 w=6.0u l=450n ng=2
MN2 X AB VSS VSS sg13_hv_nmos m=1 w=6.0u l=450n ng=2
MNC X ISO VSS VSS sg13_hv_nmos m=1 w=500n l=450n ng=1
MP1 XB X VH IOVDD sg13_hv_pmos m=1 w=500n l=400n ng=1
MP2 X XB VH IOVDD sg13_hv_pmos m=1 w=500n l=400n ng=1
MPH VH ISO IOVDD IOVDD sg13_hv_pmos m=1 w=4.0u l=400n ng=4
.ENDS
