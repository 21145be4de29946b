************************************************************************
* apstep_lsupen_1 - 1.2 V -> 3.3 V up level shifter with isolation,
* standard-cell row cell (two rows), drive 1. IHP SG13G2. Hand-written LVS
* reference netlist (never derived from the layout).
* ISO = 0: X = A (0..IOVDD). ISO = 1: X = 0 with no IOVDD-to-VSS path,
* whatever VDD does: MNC holds Y low, so MP1 holds XB at IOVDD and the
* output inverter holds X at 0; MNE (gate ISOB = not ISO, an inverter on
* IOVDD) cuts MN1's path, so A cannot pull XB against MP1. Every node is
* driven in every input state (issue 17: the latch supply of issue 8's
* circuit floated with ISO = 1). Latch and output stage as apstep_lsup_1
* (MN1 / MN2 3.0 um, MP1 / MP2 0.3 / 0.4 um, output 0.7 / 0.7 um), MNE 3.0 um
* under MN1 (its source side: MN1 keeps its full gate drive), MNK holds Y
* low while XB is high (with VDD off the latch rests with X = 0).
************************************************************************
.SUBCKT apstep_lsupen_1 A ISO X VDD IOVDD VSS
*.PININFO A:I ISO:I X:O VDD:B IOVDD:B VSS:B
MNL AB A VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPL AB A VDD VDD sg13_lv_pmos m=1 w=1.0u l=130n ng=1
MN1 XB A N1 VSS sg13_hv_nmos m=1 w=3.0u l=450n ng=2
MNE N1 ISOB VSS VSS sg13_hv_nmos m=1 w=3.0u l=450n ng=2
MN2 Y AB VSS VSS sg13_hv_nmos m=1 w=3.0u l=450n ng=2
MNC Y ISO VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MNK Y XB VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MP1 XB Y IOVDD IOVDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MP2 Y XB IOVDD IOVDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MPS ISOB ISO IOVDD IOVDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MNS ISOB ISO VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MPO X XB IOVDD IOVDD sg13_hv_pmos m=1 w=700n l=400n ng=1
MNO X XB VSS VSS sg13_hv_nmos m=1 w=700n l=450n ng=1
.ENDS
