************************************************************************
* apstep_lsdn_1 - 3.3 V -> 1.2 V down level shifter, standard-cell row cell
* IHP SG13G2. Hand-written LVS reference netlist (never derived from the
* layout) for the kit's KLayout LVS. A swings 0..3.3 V; X swings 0..VDD.
* The input inverter is thick-oxide on VDD (its gates see 3.3 V); the output
* inverter is thin-oxide on VDD. No IOVDD pin.
* Sizes: the fall edge of X (AB rising) is pulled up by MP1 alone, a thick
* PMOS with only VDD of gate drive (about 16 uA/um at tt, the thick NMOS with
* 3.3 V on its gate about 320 uA/um), after A's fall has kicked AB below VSS:
* MP1 is 1.37 um (0.8 before: fall 532 -> 375 ps, tt 10 fF); the output inverter is skewed to its NMOS.
************************************************************************
.SUBCKT apstep_lsdn_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 AB A VSS VSS sg13_hv_nmos m=1 w=400n l=450n ng=1
MP1 AB A VDD VDD sg13_hv_pmos m=1 w=1.37u l=400n ng=1
MN2 X AB VSS VSS sg13_lv_nmos m=1 w=600n l=130n ng=1
MP2 X AB VDD VDD sg13_lv_pmos m=1 w=700n l=130n ng=1
.ENDS
