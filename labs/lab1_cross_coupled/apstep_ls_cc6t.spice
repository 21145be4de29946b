* apstep_ls_cc6t - conventional cross-coupled 6T up level shifter, 1.2 V -> 3.3 V (SG13G2)
* Plain SPICE (ngspice) version of apstep_ls_cc6t.cdl: kit devices are subckts, so X-lines.
* w = total width, ng = number of fingers (as in the kit's own netlists).
* Needs: .lib cornerMOSlv.lib mos_<c> and .lib cornerMOShv.lib mos_<c>
*  A     1.2 V input          X     3.3 V output (non-inverting)
*  VDD   1.2 V core supply    IOVDD 3.3 V I/O supply     VSS ground
.subckt apstep_ls_cc6t A X VDD IOVDD VSS
* input inverter (core domain, thin oxide)
XMN0 AB A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP0 AB A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
* pull-downs (thick oxide), 2 fingers x 3.0 um
XMN1 XB A  VSS VSS sg13_hv_nmos w=6.0u l=0.45u ng=2 m=1
XMN2 X  AB VSS VSS sg13_hv_nmos w=6.0u l=0.45u ng=2 m=1
* cross-coupled pair (thick oxide), deliberately weak
XMP1 XB X  IOVDD IOVDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
XMP2 X  XB IOVDD IOVDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
.ends apstep_ls_cc6t
