* apstep_ls_bodybias - body-biased up level shifter (after LSBB), 1.2 V -> 3.3 V (SG13G2)
* Plain SPICE (ngspice) version of apstep_ls_bodybias.cdl: kit devices are subckts, so X-lines.
* w = total width, ng = number of fingers (as in the kit's own netlists).
* Needs: .lib cornerMOSlv.lib mos_<c> and .lib cornerMOShv.lib mos_<c>
*  A     1.2 V input          X     3.3 V output (non-inverting)
*  VDD   1.2 V core supply    IOVDD 3.3 V I/O supply     VSS ground
.subckt apstep_ls_bodybias A X VDD IOVDD VSS
* body-bias divider (core domain, thin oxide): NB = VDD - VGS(MB1), about 0.76 V at tt
XMB1 VDD VDD NB  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB2 NB  NB  NBL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB3 NBL NBL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* input inverter; MPI sits in its own NWell, net NB
XMPI AB A VDD NB  sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMNI AB A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
* current mirror (thick oxide) enabled by X (feedback) and AB (inverted input)
XMP1 G G IOVDD IOVDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
XMP2 P G IOVDD IOVDD sg13_hv_pmos w=4.0u l=0.40u ng=4 m=1
XMNF G X  E   VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
XMNE E AB VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
* pull-up gate P: weak keeper, direct pull-down, two diode-connected PMOS down to N
XMPK P X IOVDD IOVDD sg13_hv_pmos w=0.3u l=0.40u ng=1 m=1
XMNP P A VSS   VSS   sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
XMPB P M M IOVDD sg13_hv_pmos w=4.0u l=0.40u ng=4 m=1
XMPC M N N IOVDD sg13_hv_pmos w=4.0u l=0.40u ng=4 m=1
XMNA N A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
* M would float between two off diodes while A = 1: a small pull-down keeps it defined
XMNM M A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
* output stage
XMPU X P IOVDD IOVDD sg13_hv_pmos w=2.0u l=0.40u ng=2 m=1
XMND X N VSS   VSS   sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
.ends apstep_ls_bodybias
