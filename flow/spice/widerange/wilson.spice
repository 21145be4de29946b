* Wilson current-mirror shifter with output-feedback gating (after
* labs/lab3_wilson_mirror), thin oxide, input inverter on VDDL.
*.sweep wn=0.5u,1u,2u wpi=0.5u,1u
.subckt wr_wilson A X VDD VDDL VSS
XMN0 AB A VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XMP0 AB A VDDL VDDL sg13_lv_pmos w={wpi} l=0.13u
XMN1 N1 A VSS VSS sg13_lv_nmos w={wn} l=0.5u
XMN3 NI XB N1 VSS sg13_lv_nmos w={wn} l=0.5u
XMPA NA NA VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPB NI NA VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPC X NI NA VDD sg13_lv_pmos w=1u l=0.13u
XMPR NI XB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMN2 X AB VSS VSS sg13_lv_nmos w={wn} l=0.5u
XMN4 XB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP4 XB X VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMP5 X XB VDD VDD sg13_lv_pmos w=0.15u l=2u
.ends
.param wpi=0.5u wn=1u
