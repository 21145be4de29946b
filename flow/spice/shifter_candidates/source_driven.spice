* title: no input inverter: MN2's gate on VDD and its source on A (rejected)
* idea: Y is pulled down through A's own driver when A = 0 (MN2 off when A = VDD): no thin
* idea: PMOS, so no VDD NWell, whose 1.80 um NW_b1 keep-out from the IOVDD NWell sets most of
* idea: the row cells' width (about 13 sites would do). Rejected: A is no longer a CMOS gate
* idea: input; the driving cell sinks the latch current and the delay depends on it, which
* idea: a Liberty pin capacitance cannot state. The bench's ideal source hides that cost.
.subckt source_driven A X VDD IOVDD VSS
XMN1 XB A VSS VSS sg13_hv_nmos w=3.0u l=0.45u
XMN2 Y VDD A VSS sg13_hv_nmos w=3.0u l=0.45u
XMP1 XB Y IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMP2 Y XB IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.4u
XMPO X XB IOVDD IOVDD sg13_hv_pmos w=0.7u l=0.4u
XMNO X XB VSS VSS sg13_hv_nmos w=0.7u l=0.45u
.ends
