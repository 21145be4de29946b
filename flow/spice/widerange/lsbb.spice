* The paper's LSBB in thin oxide (after labs/lab4_body_bias, the paper's Fig. 2 as
* rebuilt there): a diode-NMOS divider from VDDL biases the input PMOS's own NWell
* (NB = VDDL - VGS, forward body bias), a current mirror enabled by X and AB lifts P,
* the diodes MPB/MPC drop P to the pull-down gate N, keeper MPK, output MPU/MND.
*.sweep wn=0.5u,1u,2u wpi=0.5u,1u
.subckt wr_lsbb A X VDD VDDL VSS
XMB1 VDDL VDDL NB VSS sg13_lv_nmos w=0.3u l=0.13u
XMB2 NB NB NBL VSS sg13_lv_nmos w=0.3u l=0.13u
XMB3 NBL NBL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPI AB A VDDL NB sg13_lv_pmos w={wpi} l=0.13u
XMNI AB A VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XMP1 G G VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMP2 P G VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMNF G X E VSS sg13_lv_nmos w=1u l=0.5u
XMNE E AB VSS VSS sg13_lv_nmos w=1u l=0.5u
XMPK P X VDD VDD sg13_lv_pmos w=0.15u l=2u
XMNP P A VSS VSS sg13_lv_nmos w={wn} l=0.5u
XMPB P M M VDD sg13_lv_pmos w=1u l=0.13u
XMPC M N N VDD sg13_lv_pmos w=1u l=0.13u
XMNA N A VSS VSS sg13_lv_nmos w=1u l=0.5u
XMNM M A VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMPU X P VDD VDD sg13_lv_pmos w=1u l=0.13u
XMND X N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.param wpi=0.5u wn=1u
