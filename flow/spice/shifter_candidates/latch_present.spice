* title: cross-coupled latch as drawn before issue 17 (apstep_lsup_1 of issue 8)
* idea: thin input inverter; thick NMOS pull-downs (2.0 um) on A and AB fight a weak
* idea: cross-coupled thick PMOS pair (0.3 / 0.4 um); thick output inverter (1.0 / 1.0 um) on XB.
.subckt latch_present A X VDD IOVDD VSS
XMNL AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPL AB A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN1 XB A VSS VSS sg13_hv_nmos w=2.0u l=0.45u
XMN2 Y AB VSS VSS sg13_hv_nmos w=2.0u l=0.45u
XMP1 XB Y IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMP2 Y XB IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMPO X XB IOVDD IOVDD sg13_hv_pmos w=1.0u l=0.4u
XMNO X XB VSS VSS sg13_hv_nmos w=1.0u l=0.45u
.ends
