************************************************************************
* apstep_ls_bodybias - body-biased up level shifter (after LSBB)
* 1.2 V core -> 3.3 V I/O, IHP SG13G2.  Hand-written LVS reference netlist
* for the kit's KLayout LVS (libs.tech/klayout/tech/lvs/run_lvs.py).
*
* Lab 1 conventions: one M line per device, w = TOTAL width, ng = number
* of fingers, m=1 (the layout's fingers are merged by netlist.simplify).
* NMOS bulk on VSS (no Substrate marker).  PMOS bulk = the net of the
* NWell it sits in: the input PMOS MPI sits in its own NWell, net NB, which
* is the divider node (source of MB1); every 3.3 V PMOS sits in the IOVDD
* well (MPB/MPC have their sources on P/M but their bulk on IOVDD).
************************************************************************
.SUBCKT apstep_ls_bodybias A X VDD IOVDD VSS
*.PININFO A:I X:O VDD:B IOVDD:B VSS:B
* body-bias divider (1.2 V, thin oxide): NB = VDD - VGS
MB1 VDD VDD NB VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MB2 NB NB NBL VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MB3 NBL NBL VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
* input inverter, PMOS body on NB
MPI AB A VDD NB sg13_lv_pmos m=1 w=1.0u l=130n ng=1
MNI AB A VSS VSS sg13_lv_nmos m=1 w=1.0u l=130n ng=1
* current mirror and its enables (thick oxide)
MP1 G G IOVDD IOVDD sg13_hv_pmos m=1 w=1.0u l=400n ng=1
MP2 P G IOVDD IOVDD sg13_hv_pmos m=1 w=4.0u l=400n ng=4
MNF G X E VSS sg13_hv_nmos m=1 w=4.0u l=450n ng=2
MNE E AB VSS VSS sg13_hv_nmos m=1 w=4.0u l=450n ng=2
* pull-up gate P: keeper, direct pull-down, diode drop to the pull-down gate N
MPK P X IOVDD IOVDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MNP P A VSS VSS sg13_hv_nmos m=1 w=4.0u l=450n ng=2
MPB P M M IOVDD sg13_hv_pmos m=1 w=4.0u l=400n ng=4
MPC M N N IOVDD sg13_hv_pmos m=1 w=4.0u l=400n ng=4
MNA N A VSS VSS sg13_hv_nmos m=1 w=2.0u l=450n ng=1
MNM M A VSS VSS sg13_hv_nmos m=1 w=500n l=450n ng=1
* output stage
MPU X P IOVDD IOVDD sg13_hv_pmos m=1 w=2.0u l=400n ng=2
MND X N VSS VSS sg13_hv_nmos m=1 w=2.0u l=450n ng=1
.ENDS
