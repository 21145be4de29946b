************************************************************************
* apstep_ls_diode - cross-coupled up level shifter with diode-connected
* pull-up weakening and a restoring output inverter
* 1.2 V core -> 3.3 V I/O, IHP SG13G2.  Hand-written LVS reference netlist
* for the kit's KLayout LVS (libs.tech/klayout/tech/lvs/run_lvs.py).
*
* Same conventions as lab 1 (labs/lab1_cross_coupled/apstep_ls_cc6t.cdl):
* one M line per device, w = TOTAL width, ng = number of fingers, m=1.
* The kit's LVS merges the nf extracted gate stripes of a device (same
* nets, same L) by adding their widths, so 2 x 3.0 um matches w=6.0u ng=2.
* NMOS bulk on VSS: the cell carries no Substrate marker / ptap1 device.
* All thick-oxide PMOS sit in one NWell tied to IOVDD: bulk IOVDD, also for
* MP1/MP2 whose sources are the diode nodes S1/S2.
************************************************************************
.SUBCKT apstep_ls_diode A X VDD IOVDD VSS
*.PININFO A:I X:O VDD:B IOVDD:B VSS:B
MN0 AB A VSS VSS sg13_lv_nmos m=1 w=1.0u l=130n ng=1
MP0 AB A VDD VDD sg13_lv_pmos m=1 w=2.0u l=130n ng=1
MN1 YB A VSS VSS sg13_hv_nmos m=1 w=6.0u l=450n ng=2
MN2 Y AB VSS VSS sg13_hv_nmos m=1 w=6.0u l=450n ng=2
MD1 S1 S1 IOVDD IOVDD sg13_hv_pmos m=1 w=6.0u l=400n ng=2
MD2 S2 S2 IOVDD IOVDD sg13_hv_pmos m=1 w=6.0u l=400n ng=2
MP1 YB Y S1 IOVDD sg13_hv_pmos m=1 w=1.0u l=400n ng=1
MP2 Y YB S2 IOVDD sg13_hv_pmos m=1 w=1.0u l=400n ng=1
MN3 X YB VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MP3 X YB IOVDD IOVDD sg13_hv_pmos m=1 w=1.0u l=400n ng=1
.ENDS
