* title: cross-coupled latch, pull-downs 1.5x wider, output stage sized to the latch
* idea: the thick NMOS at a VDD gate is the weak device (about a quarter of a thick PMOS at
* idea: IOVDD per um): give it the width (3.0 um, two fingers), keep the latch PMOS at the
* idea: minimum (0.3 / 0.4 um: the cell still switches at VDD 0.90 V), and make the output
* idea: inverter small (0.7 / 0.7 um) so that XB, which both edges go through, stays light.
.subckt latch_wide A X VDD IOVDD VSS
XMNL AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPL AB A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMN1 XB A VSS VSS sg13_hv_nmos w=3.0u l=0.45u
XMN2 Y AB VSS VSS sg13_hv_nmos w=3.0u l=0.45u
XMP1 XB Y IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMP2 Y XB IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMPO X XB IOVDD IOVDD sg13_hv_pmos w=0.7u l=0.4u
XMNO X XB VSS VSS sg13_hv_nmos w=0.7u l=0.45u
.ends
