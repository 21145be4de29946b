************************************************************************
* apstep_lsup_2 - 1.2 V -> 3.3 V up level shifter, standard-cell row cell
* (two rows), drive 2. IHP SG13G2. Hand-written LVS reference netlist (never
* derived from the layout) for the kit's KLayout LVS.
* A (0..VDD) -> X (0..IOVDD), non-inverting. Thin-oxide input inverter on
* VDD; thick-oxide cross-coupled latch, buffer inverter (Y -> YB) and output
* inverter (YB -> X) on IOVDD.
* Sizes: the latch pull-downs are twice drive 1's (MN1 4.0 um, MN2 4.05 um:
* the latch, not the output stage, limits the delay) and the latch PMOS
* 0.45 um (one chain: MP1 and MP2 share their IOVDD diffusion); the latch
* node Y drives only the buffer (0.8 / 0.5 um), which drives the output
* inverter (2.0 / 2.0 um). Faster than apstep_lsup_1 from 10 fF up
* (reports/cells.md, load sweep).
************************************************************************
.SUBCKT apstep_lsup_2 A X VDD IOVDD VSS
*.PININFO A:I X:O VDD:B IOVDD:B VSS:B
MNL AB A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPL AB A VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN1 XB A VSS VSS sg13_hv_nmos m=1 w=4.0u l=450n ng=2
MN2 Y AB VSS VSS sg13_hv_nmos m=1 w=4.05u l=450n ng=3
MP1 XB Y IOVDD IOVDD sg13_hv_pmos m=1 w=450n l=400n ng=1
MP2 Y XB IOVDD IOVDD sg13_hv_pmos m=1 w=450n l=400n ng=1
MPB YB Y IOVDD IOVDD sg13_hv_pmos m=1 w=800n l=400n ng=1
MNB YB Y VSS VSS sg13_hv_nmos m=1 w=500n l=450n ng=1
MPO X YB IOVDD IOVDD sg13_hv_pmos m=1 w=2.0u l=400n ng=2
MNO X YB VSS VSS sg13_hv_nmos m=1 w=2.0u l=450n ng=2
.ENDS
