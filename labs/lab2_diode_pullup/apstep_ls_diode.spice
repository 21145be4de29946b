* apstep_ls_diode - cross-coupled up-shifter with diode-connected pull-up weakening
* and a restoring output inverter, 1.2 V -> 3.3 V (SG13G2)
* Plain SPICE (ngspice) version of apstep_ls_diode.cdl: kit devices are subckts, so X-lines.
* w = total width, ng = number of fingers (as in the kit's own netlists).
* Needs: .lib cornerMOSlv.lib mos_<c> and .lib cornerMOShv.lib mos_<c>
*  A     1.2 V input          X     3.3 V output (non-inverting)
*  VDD   1.2 V core supply    IOVDD 3.3 V I/O supply     VSS ground
.subckt apstep_ls_diode A X VDD IOVDD VSS
* input inverter (core domain, thin oxide)
XMN0 AB A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP0 AB A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
* pull-downs (thick oxide), 2 fingers x 3.0 um
XMN1 YB A  VSS VSS sg13_hv_nmos w=6.0u l=0.45u ng=2 m=1
XMN2 Y  AB VSS VSS sg13_hv_nmos w=6.0u l=0.45u ng=2 m=1
* diode-connected loads in series with the cross-coupled pair, 2 fingers x 3.0 um
XMD1 S1 S1 IOVDD IOVDD sg13_hv_pmos w=6.0u l=0.40u ng=2 m=1
XMD2 S2 S2 IOVDD IOVDD sg13_hv_pmos w=6.0u l=0.40u ng=2 m=1
* cross-coupled pair, sources on the diode nodes, bulk on IOVDD (one well)
XMP1 YB Y  S1 IOVDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
XMP2 Y  YB S2 IOVDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
* output inverter: restores the full IOVDD swing, X = NOT YB (follows A)
XMN3 X YB VSS   VSS   sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP3 X YB IOVDD IOVDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
.ends apstep_ls_diode
