************************************************************************
* apstep_lswr_2 - wide-range core level shifter, VDDL -> VDD, drive 2,
* standard-cell row cell, IHP SG13G2, thin oxide only. Hand-written LVS
* reference netlist (never derived from the layout) for the kit's KLayout LVS.
* A swings 0..VDDL (0.4 .. 1.32 V); X swings 0..VDD (non-inverting).
* Circuit (reports/widerange_study.md): the input inverter MPI/MNI on VDDL
* makes AB; while X is high, AB pulls the diode MPD through MN1 and the
* enable MNE (gate X), the mirror MPM lifts Z and X = not Z falls, which
* opens MNE. A pulls Z down through MN2 against only the keeper, MPK (gate
* X) in series with the diode MPKD, which holds Z high while A = 0.
* MPI sits in its own NWell on VDDL (its bulk); every other PMOS in the
* VDD well. NMOS bulk on VSS (no Substrate marker). Drive 2: the output inverter
* MPO / MNO twice as wide as apstep_lswr_1's (0.6 um each).
************************************************************************
.SUBCKT apstep_lswr_2 A X VDD VDDL VSS
*.PININFO A:I X:O VDD:B VDDL:B VSS:B
MPI AB A VDDL VDDL sg13_lv_pmos m=1 w=400n l=300n ng=1
MNI AB A VSS VSS sg13_lv_nmos m=1 w=300n l=300n ng=1
MN1 N1 AB VSS VSS sg13_lv_nmos m=1 w=300n l=300n ng=1
MNE D X N1 VSS sg13_lv_nmos m=1 w=300n l=300n ng=1
MPD D D VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MPM Z D VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
MN2 Z A VSS VSS sg13_lv_nmos m=1 w=1u l=300n ng=1
MPK K X VDD VDD sg13_lv_pmos m=1 w=300n l=560n ng=1
MPKD Z Z K VDD sg13_lv_pmos m=1 w=300n l=560n ng=1
MNO X Z VSS VSS sg13_lv_nmos m=1 w=600n l=130n ng=1
MPO X Z VDD VDD sg13_lv_pmos m=1 w=600n l=130n ng=1
.ENDS
