************************************************************************
* apstep_ls_cc6t - conventional cross-coupled 6T up level shifter
* 1.2 V core -> 3.3 V I/O, IHP SG13G2.  Hand-written LVS reference netlist
* for the kit's KLayout LVS (libs.tech/klayout/tech/lvs/run_lvs.py).
*
* Multi-finger devices: one M line per device with w = TOTAL width and
* ng = number of fingers, m=1 (the kit's own CDL style).  The kit's reader
* compares W*m (in um) and L only; ng is not a compared parameter.  The
* layout's nf gate stripes are extracted as nf devices of w = Wf each and
* merged by netlist.simplify (combine_devices, on by default): parallel
* devices with the same L and same nets add their W.  So the layout of
* 2 x 3.0 um matches w=6u (and would match w=3u m=2 too).
* NMOS bulk on VSS: the cell carries no Substrate marker / ptap1 device.
************************************************************************
.SUBCKT apstep_ls_cc6t A X VDD IOVDD VSS
*.PININFO A:I X:O VDD:B IOVDD:B VSS:B
MN0 AB A VSS VSS sg13_lv_nmos m=1 w=1.0u l=130n ng=1
MP0 AB A VDD VDD sg13_lv_pmos m=1 w=2.0u l=130n ng=1
MN1 XB A VSS VSS sg13_hv_nmos m=1 w=6.0u l=450n ng=2
MN2 X AB VSS VSS sg13_hv_nmos m=1 w=6.0u l=450n ng=2
MP1 XB X IOVDD IOVDD sg13_hv_pmos m=1 w=500n l=400n ng=1
MP2 X XB IOVDD IOVDD sg13_hv_pmos m=1 w=500n l=400n ng=1
.ENDS
