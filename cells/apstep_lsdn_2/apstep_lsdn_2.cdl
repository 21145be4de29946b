************************************************************************
* apstep_lsdn_2 - 3.3 V -> 1.2 V down level shifter, standard-cell row cell, drive 2
* IHP SG13G2. Hand-written LVS reference netlist (never derived from the
* layout) for the kit's KLayout LVS. A swings 0..3.3 V; X swings 0..VDD.
* The input inverter is thick-oxide on VDD (its gates see 3.3 V); the output
* inverter is thin-oxide on VDD. No IOVDD pin.
* Sizes: the fall edge of X (AB rising) is pulled up by MP1 alone, a thick
* PMOS with only VDD of gate drive (about 16 uA/um at tt, the thick NMOS with
* 3.3 V on its gate about 320 uA/um), after A's fall has kicked AB below VSS:
* MP1 is 2 x 1.37 um (0.8 before), twice drive 1's, so drive 2 is faster
* than drive 1 from 10 fF (old: only at 160 fF); the output inverter is
* skewed to its NMOS.
************************************************************************
.SUBCKT apstep_lsdn_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 AB A VSS VSS sg13_hv_nmos m=1 w=400n l=450n ng=1
MP1 AB A VDD VDD sg13_hv_pmos m=1 w=2.74u l=400n ng=2
MN2 X AB VSS VSS sg13_lv_nmos m=1 w=1.2u l=130n ng=2
MP2 X AB VDD VDD sg13_lv_pmos m=1 w=1.6u l=130n ng=2
.ENDS
