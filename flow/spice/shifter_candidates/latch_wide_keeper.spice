* title: latch_wide with a keeper MNK (gate XB) holding Y low while XB is high
* idea: with VDD off both pull-downs are off and the latch can rest in either state (or
* idea: with both nodes near IOVDD - |VT|); MNK makes XB high / Y low the state it falls
* idea: into, so X stays at 0 V. The cost: on a rising input Y cannot rise until XB is
* idea: below VT, and at VDD 0.90 V the pull-down no longer wins. Used in apstep_lsup_2,
* idea: _4 and apstep_lsupen_1 (no 0.90 V target), not in apstep_lsup_1.
.subckt latch_wide_keeper A X VDD IOVDD VSS
XMNL AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPL AB A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN1 XB A VSS VSS sg13_hv_nmos w=3.0u l=0.45u
XMN2 Y AB VSS VSS sg13_hv_nmos w=3.0u l=0.45u
XMP1 XB Y IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMP2 Y XB IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMNK Y XB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMPO X XB IOVDD IOVDD sg13_hv_pmos w=0.7u l=0.4u
XMNO X XB VSS VSS sg13_hv_nmos w=0.7u l=0.45u
.ends
