************************************************************************
* apstep_lsup_1 - 1.2 V -> 3.3 V up level shifter, standard-cell row cell
* (two rows), drive 1. IHP SG13G2. Hand-written LVS reference netlist (never
* derived from the layout) for the kit's KLayout LVS.
* A (0..VDD) -> X (0..IOVDD), non-inverting. Thin-oxide input inverter on
* VDD; thick-oxide cross-coupled latch and output inverter on IOVDD.
* Sizes (issue 17, reports/shifter_study.md, candidate latch_wide): the thick
* pull-downs, gated from the 1.2 V domain, are the weak devices: 3.0 um each
* (two 1.5 um fingers); the latch PMOS stay at 0.3 / 0.4 um so that the cell
* still switches at VDD 0.90 V; the output inverter (0.7 / 0.7 um) keeps XB,
* through which both output edges pass, light.
************************************************************************
.SUBCKT apstep_lsup_1 A X VDD IOVDD VSS
*.PININFO A:I X:O VDD:B IOVDD:B VSS:B
MNL AB A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPL AB A VDD VDD sg13_lv_pmos m=1 w=1.0u l=130n ng=1
MN1 XB A VSS VSS sg13_hv_nmos m=1 w=3.0u l=450n ng=2
MN2 Y AB VSS VSS sg13_hv_nmos m=1 w=3.0u l=450n ng=2
MP1 XB Y IOVDD IOVDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MP2 Y XB IOVDD IOVDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MPO X XB IOVDD IOVDD sg13_hv_pmos m=1 w=700n l=400n ng=1
MNO X XB VSS VSS sg13_hv_nmos m=1 w=700n l=450n ng=1
.ENDS
