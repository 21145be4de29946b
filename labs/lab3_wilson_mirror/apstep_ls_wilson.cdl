************************************************************************
* apstep_ls_wilson - Wilson current-mirror up level shifter with
* output-feedback gating, 1.2 V core -> 3.3 V I/O, IHP SG13G2.
* Hand-written LVS reference netlist for the kit's KLayout LVS
* (libs.tech/klayout/tech/lvs/run_lvs.py).
*
* Same conventions as lab 1 (labs/lab1_cross_coupled/apstep_ls_cc6t.cdl):
* one M line per device, w = TOTAL width, ng = number of fingers, m=1.
* The kit's LVS merges the nf extracted gate stripes of a device (same
* nets, same L) by adding their widths (2 x 3.0 um matches w=6.0u ng=2).
* NMOS bulk on VSS: the cell carries no Substrate marker / ptap1 device.
* All thick-oxide PMOS sit in one NWell tied to IOVDD: bulk IOVDD, also for
* MPC whose source is the diode node NA.
************************************************************************
.SUBCKT apstep_ls_wilson A X VDD IOVDD VSS
*.PININFO A:I X:O VDD:B IOVDD:B VSS:B
MN0 AB A VSS VSS sg13_lv_nmos m=1 w=1.0u l=130n ng=1
MP0 AB A VDD VDD sg13_lv_pmos m=1 w=2.0u l=130n ng=1
MN1 N1 A VSS VSS sg13_hv_nmos m=1 w=4.0u l=450n ng=2
MN3 NI XB N1 VSS sg13_hv_nmos m=1 w=4.0u l=450n ng=2
MPA NA NA IOVDD IOVDD sg13_hv_pmos m=1 w=6.0u l=400n ng=2
MPB NI NA IOVDD IOVDD sg13_hv_pmos m=1 w=500n l=400n ng=1
MPC X NI NA IOVDD sg13_hv_pmos m=1 w=6.0u l=400n ng=2
MPR NI XB IOVDD IOVDD sg13_hv_pmos m=1 w=500n l=400n ng=1
MN2 X AB VSS VSS sg13_hv_nmos m=1 w=6.0u l=450n ng=2
MN4 XB X VSS VSS sg13_hv_nmos m=1 w=500n l=450n ng=1
MP4 XB X IOVDD IOVDD sg13_hv_pmos m=1 w=500n l=400n ng=1
MP5 X XB IOVDD IOVDD sg13_hv_pmos m=1 w=500n l=600n ng=1
.ENDS
