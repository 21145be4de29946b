* apstep_ls_iso - isolation-clamped cross-coupled up level shifter, 1.2 V -> 3.3 V (SG13G2)
* Plain SPICE (ngspice) version of apstep_ls_iso.cdl: kit devices are subckts, so X-lines.
* w = total width, ng = number of fingers (as in the kit's own netlists).
* Needs: .lib cornerMOSlv.lib mos_<c> and .lib cornerMOShv.lib mos_<c>
*  A     1.2 V input          X     3.3 V output (non-inverting; 0 V while ISO = 1)
*  ISO   3.3 V isolation input (1 = isolate: X clamped to 0 V, no path from IOVDD)
*  VDD   1.2 V core supply    IOVDD 3.3 V I/O supply     VSS ground
.subckt apstep_ls_iso A X ISO VDD IOVDD VSS
* input inverter (core domain, thin oxide)
XMN0 AB A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP0 AB A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
* pull-downs (thick oxide), 2 fingers x 3.0 um (as lab 1)
XMN1 XB A  VSS VSS sg13_hv_nmos w=6.0u l=0.45u ng=2 m=1
XMN2 X  AB VSS VSS sg13_hv_nmos w=6.0u l=0.45u ng=2 m=1
* cross-coupled pair (thick oxide), deliberately weak; sources on the switched supply VH
XMP1 XB X  VH IOVDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
XMP2 X  XB VH IOVDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
* isolation: header cuts IOVDD from the latch, clamp pulls X to VSS (ISO = 1)
XMPH VH ISO IOVDD IOVDD sg13_hv_pmos w=4.0u l=0.40u ng=2 m=1
XMNC X  ISO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends apstep_ls_iso
