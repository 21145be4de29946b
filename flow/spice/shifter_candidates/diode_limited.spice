* title: diode-limited pull-ups (contention reduction by a diode-connected PMOS in each branch)
* idea: MD1 / MD2 in series with the latch PMOS take |VT| off the pull-up's drive, so the thick
* idea: pull-downs win sooner; the latch node then stops one |VT| below IOVDD and the output
* idea: inverter sees an incomplete high. Pull-downs and output stage as latch_wide.
.subckt diode_limited A X VDD IOVDD VSS
XMNL AB A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMPL AB A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMN1 XB A VSS VSS sg13_hv_nmos w=3.0u l=0.45u
XMN2 Y AB VSS VSS sg13_hv_nmos w=3.0u l=0.45u
XMD1 S1 S1 IOVDD IOVDD sg13_hv_pmos w=1.0u l=0.4u
XMD2 S2 S2 IOVDD IOVDD sg13_hv_pmos w=1.0u l=0.4u
XMP1 XB Y S1 IOVDD sg13_hv_pmos w=1.0u l=0.4u
XMP2 Y XB S2 IOVDD sg13_hv_pmos w=1.0u l=0.4u
XMPO X XB IOVDD IOVDD sg13_hv_pmos w=0.7u l=0.4u
XMNO X XB VSS VSS sg13_hv_nmos w=0.7u l=0.45u
.ends
