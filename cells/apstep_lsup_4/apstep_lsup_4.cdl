************************************************************************
* apstep_lsup_4 - 1.2 V -> 3.3 V up level shifter, standard-cell row cell
* (two rows), drive 4. IHP SG13G2. Hand-written LVS reference netlist (never
* derived from the layout) for the kit's KLayout LVS.
* A (0..VDD) -> X (0..IOVDD), non-inverting. Thin-oxide input inverter on
* VDD; thick-oxide cross-coupled latch and output inverter on IOVDD.
* Sizes (issue 17): the latch of apstep_lsup_2 with MN1 9.0 um (five fingers,
* three of 2.0 um and two of 1.5 um) and MP1 1.0 um: XB carries an output
* inverter of 2.8 / 3.6 um (MPO two fingers, MNO four) and MP1 must charge it
* for the falling edge. MNK holds Y low while XB is high: with VDD off the
* latch rests with XB high and X stays at 0 V. Faster than apstep_lsup_2 from
* 80 fF up (reports/cells.md, load sweep).
************************************************************************
.SUBCKT apstep_lsup_4 A X VDD IOVDD VSS
*.PININFO A:I X:O VDD:B IOVDD:B VSS:B
MNL AB A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPL AB A VDD VDD sg13_lv_pmos m=1 w=1.0u l=130n ng=1
MN1 XB A VSS VSS sg13_hv_nmos m=1 w=9.0u l=450n ng=5
MN2 Y AB VSS VSS sg13_hv_nmos m=1 w=3.0u l=450n ng=2
MP1 XB Y IOVDD IOVDD sg13_hv_pmos m=1 w=1.0u l=400n ng=1
MP2 Y XB IOVDD IOVDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MPO X XB IOVDD IOVDD sg13_hv_pmos m=1 w=2.8u l=400n ng=2
MNO X XB VSS VSS sg13_hv_nmos m=1 w=3.6u l=450n ng=4
MNK Y XB VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
.ENDS
