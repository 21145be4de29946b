* apstep_ls_wilson - Wilson current-mirror up-shifter with output-feedback gating,
* 1.2 V -> 3.3 V (SG13G2)
* Plain SPICE (ngspice) version of apstep_ls_wilson.cdl: kit devices are subckts, so X-lines.
* w = total width, ng = number of fingers (as in the kit's own netlists).
* Needs: .lib cornerMOSlv.lib mos_<c> and .lib cornerMOShv.lib mos_<c>
*  A     1.2 V input          X     3.3 V output (non-inverting)
*  VDD   1.2 V core supply    IOVDD 3.3 V I/O supply     VSS ground
.subckt apstep_ls_wilson A X VDD IOVDD VSS
* input inverter (core domain, thin oxide)
XMN0 AB A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP0 AB A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
* input leg: MN1 (driven by A) in series with MN3, gated by XB = NOT X (feedback)
XMN1 N1 A  VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
XMN3 NI XB N1  VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
* Wilson mirror: MPA diode, MPB feedback to the input node NI, MPC output device
XMPA NA NA IOVDD IOVDD sg13_hv_pmos w=6.0u l=0.40u ng=2 m=1
XMPB NI NA IOVDD IOVDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
XMPC X  NI NA    IOVDD sg13_hv_pmos w=6.0u l=0.40u ng=2 m=1
* reset of NI once X is high (gated by XB): turns MPC off, no static current
XMPR NI XB IOVDD IOVDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
* output pull-down
XMN2 X  AB VSS VSS sg13_hv_nmos w=6.0u l=0.45u ng=2 m=1
* output sense inverter (XB) and weak keeper holding X high after the mirror is cut
XMN4 XB X  VSS   VSS   sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP4 XB X  IOVDD IOVDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
XMP5 X  XB IOVDD IOVDD sg13_hv_pmos w=0.5u l=0.60u ng=1 m=1
.ends apstep_ls_wilson
