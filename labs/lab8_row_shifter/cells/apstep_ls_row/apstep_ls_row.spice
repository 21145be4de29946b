* apstep_ls_row - lab 8 reference, schematic level for ngspice (kit devices
* are subcircuits: X lines). Same circuit as apstep_ls_row.cdl.
.subckt apstep_ls_row A X VDD IOVDD VSS
XMNL AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPL AB A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN1 XB A  VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
XMN2 X  AB VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
XMP1 XB X  IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.40u ng=1 m=1
XMP2 X  XB IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.40u ng=1 m=1
.ends apstep_ls_row
