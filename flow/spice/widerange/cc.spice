* Conventional cross-coupled shifter, thin oxide: input inverter on VDDL (own NWell),
* NMOS pull-downs gated by A and AB, cross-coupled PMOS on VDD weakened by length
* (the NMOS at VGS = VDDL = 0.4 V is subthreshold), output inverter on VDD.
*.sweep wn=0.5u,1u,2u lp=1u,2u,4u
.subckt wr_cc A X VDD VDDL VSS
XMPI AB A VDDL VDDL sg13_lv_pmos w={wpi} l=0.13u
XMNI AB A VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XMN1 XB A VSS VSS sg13_lv_nmos w={wn} l=0.5u
XMN2 Y AB VSS VSS sg13_lv_nmos w={wn} l=0.5u
XMP1 XB Y VDD VDD sg13_lv_pmos w=0.15u l={lp}
XMP2 Y XB VDD VDD sg13_lv_pmos w=0.15u l={lp}
XMNO X XB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPO X XB VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.param wpi=0.5u wn=1u lp=2u
