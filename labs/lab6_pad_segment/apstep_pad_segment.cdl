************************************************************************
* apstep_pad_segment - lab 6 reference: a short pad-ring segment.
* Hand-written LVS netlist of the top cell. The pads are the kit's own
* sg13g2_io cells, instanced by their CDL subcircuits (port order of
* libs.ref/sg13g2_io/cdl/sg13g2_io.cdl: iovdd iovss [signal pins] vdd vss);
* flow/klayout/pad_segment.py puts the kit's subcircuits and the slices'
* CDLs in front of this file at build time (nothing of the kit is kept here).
*
* Pad i at x = 80 i; slice i on its core side:
*   0 sg13g2_IOPadIOVss   apstep_ls_diode    A0 -> X0 (open)
*   1 sg13g2_IOPadIOVdd   apstep_ls_wilson   A1 -> X1 (open)
*   2 sg13g2_IOPadVdd     apstep_ls_cc6t     A2 -> X2 (open)
*   3 sg13g2_IOPadAnalog  apstep_ls_cc6t     A3 -> pad (the analog pad's node itself)
*   4 sg13g2_IOPadVss     apstep_ls_bodybias A4 -> X4 (open)
* Every slice's VDD, VSS and IOVDD are the pads' vdd, vss and iovdd rails.
************************************************************************
.SUBCKT apstep_pad_segment A0 A1 A2 A3 A4 X0 X1 X2 X4 pad padres vdd vss iovdd iovss
XP0 iovdd iovss vdd vss sg13g2_IOPadIOVss
XP1 iovdd iovss vdd vss sg13g2_IOPadIOVdd
XP2 iovdd iovss vdd vss sg13g2_IOPadVdd
XP3 iovdd iovss pad padres vdd vss sg13g2_IOPadAnalog
XP4 iovdd iovss vdd vss sg13g2_IOPadVss
XS0 A0 X0 vdd iovdd vss apstep_ls_diode
XS1 A1 X1 vdd iovdd vss apstep_ls_wilson
XS2 A2 X2 vdd iovdd vss apstep_ls_cc6t
XS3 A3 pad vdd iovdd vss apstep_ls_cc6t
XS4 A4 X4 vdd iovdd vss apstep_ls_bodybias
.ENDS
