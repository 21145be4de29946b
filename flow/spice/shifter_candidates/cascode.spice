* title: thin-oxide pull-downs shielded by thick cascodes whose gate sits on VDD
* idea: MN1 / MN2 are thin (strong at 1.2 V) and drive only thin gates from A / AB; the thick
* idea: cascodes MC1 / MC2 (gate VDD) keep their drains below VDD - VT(hv), so no thin device
* idea: sees more than about VDD. Latch and output stage as latch_wide.
.subckt cascode A X VDD IOVDD VSS
XMNL AB A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMPL AB A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMN1 N1 A VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMC1 XB VDD N1 VSS sg13_hv_nmos w=3.0u l=0.45u
XMN2 N2 AB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMC2 Y VDD N2 VSS sg13_hv_nmos w=3.0u l=0.45u
XMP1 XB Y IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMP2 Y XB IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMPO X XB IOVDD IOVDD sg13_hv_pmos w=0.7u l=0.4u
XMNO X XB VSS VSS sg13_hv_nmos w=0.7u l=0.45u
.ends
