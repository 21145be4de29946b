* title: output-feedback gating: strong pull-ups that a later stage switches off
* idea: each latch node has a strong pull-up (1.0 um PMOS pair in series) that is enabled only
* idea: while the node is low and cut once the stage after it has switched (XB's by W = not X,
* idea: Y's by X), so a pull-down meets only a weak keeper (0.3 / 1.0 um). Four devices more.
.subckt feedback_gated A X VDD IOVDD VSS
XMNL AB A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMPL AB A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMN1 XB A VSS VSS sg13_hv_nmos w=3.0u l=0.45u
XMN2 Y AB VSS VSS sg13_hv_nmos w=3.0u l=0.45u
XMP1 M1 Y IOVDD IOVDD sg13_hv_pmos w=1.0u l=0.4u
XMF1 XB W M1 IOVDD sg13_hv_pmos w=1.0u l=0.4u
XMK1 XB Y IOVDD IOVDD sg13_hv_pmos w=0.3u l=1.0u
XMP2 M2 XB IOVDD IOVDD sg13_hv_pmos w=1.0u l=0.4u
XMF2 Y X M2 IOVDD sg13_hv_pmos w=1.0u l=0.4u
XMK2 Y XB IOVDD IOVDD sg13_hv_pmos w=0.3u l=1.0u
XMPW W X IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMNW W X VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMPO X XB IOVDD IOVDD sg13_hv_pmos w=0.7u l=0.4u
XMNO X XB VSS VSS sg13_hv_nmos w=0.7u l=0.45u
.ends
