* Cross-coupled shifter with diode-connected PMOS in series with each pull-up
* (after lab 2): the diodes drop the pull-up's gate-source voltage during the
* contention; thin oxide, input inverter on VDDL, output inverter on VDD.
*.sweep wn=0.5u,1u,2u lp=0.5u,1u,2u
.subckt wr_cc_diode A X VDD VDDL VSS
XMPI AB A VDDL VDDL sg13_lv_pmos w={wpi} l=0.13u
XMNI AB A VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XMN1 XB A VSS VSS sg13_lv_nmos w={wn} l=0.5u
XMN2 Y AB VSS VSS sg13_lv_nmos w={wn} l=0.5u
XMD1 S1 S1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD2 S2 S2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMP1 XB Y S1 VDD sg13_lv_pmos w=0.15u l={lp}
XMP2 Y XB S2 VDD sg13_lv_pmos w=0.15u l={lp}
XMNO X XB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPO X XB VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.param wpi=0.5u wn=1u lp=0.5u
