* title: source-driven input, no input inverter
* idea: MN1 (gate A) pulls XB down; MN2's gate sits on VDD and its source on A, so when A
* idea: falls it pulls Y down into A's driver with Vgs = VDD, and when A = VDD it is off
* idea: (Vgs = 0); when A rises the driver also lifts Y towards VDD - VT through MN2, which
* idea: lets MP2 be weak (two 0.3/0.45 um in series, the most a 0.48 um grid's finger holds is
* idea: L 0.58) so MN2 wins the fall edge at VDD 0.90 V through a real driver. No thin device
* idea: and no VDD NWell in the cell: only the IOVDD NWell must keep NW.b1 from a neighbour's
* idea: VDD well. A is a source, not only a gate: its driver sinks Y's charge and the latch's
* idea: contention current (the fair bench measures what that costs).
.subckt source_driven A X VDD IOVDD VSS
XMN1 XB A VSS VSS sg13_hv_nmos w=3.0u l=0.45u
XMN2 Y VDD A VSS sg13_hv_nmos w=3.0u l=0.45u
XMP1 XB Y IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMP2A M2 XB IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.45u
XMP2B Y XB M2 IOVDD sg13_hv_pmos w=0.3u l=0.45u
XMPO X XB IOVDD IOVDD sg13_hv_pmos w=0.7u l=0.4u
XMNO X XB VSS VSS sg13_hv_nmos w=0.7u l=0.45u
.ends
