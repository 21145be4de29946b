************************************************************************
* apstep_lsdn_2 - 3.3 V -> 1.2 V down level shifter, standard-cell row cell, drive 2
* IHP SG13G2. Hand-written LVS reference netlist (never derived from the
* layout) for the kit's KLayout LVS. A swings 0..3.3 V; X swings 0..VDD.
* The input inverter is thick-oxide on VDD (its gates see 3.3 V); the output
* inverter is thin-oxide on VDD. No IOVDD pin.
************************************************************************
.SUBCKT apstep_lsdn_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 AB A VSS VSS sg13_hv_nmos m=1 w=400n l=450n ng=1
MP1 AB A VDD VDD sg13_hv_pmos m=1 w=800n l=400n ng=1
MN2 X AB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130n ng=2
MP2 X AB VDD VDD sg13_lv_pmos m=1 w=1.6u l=130n ng=2
.ENDS
