* Current-mirror shifter with output-feedback enable and a diode keeper (the simple-
* mirror form of the Wilson-mirror shifters in the literature), drawn as apstep_lswr_1.
* When A falls, AB (VDDL domain) pulls the diode MPD through MN1 and the enable MNE
* (gate X) while X is still high; the mirror MPM lifts Z and X = not Z falls, which
* opens MNE. When A rises, MN2 pulls Z down against only the keeper, MPK (gate X) in
* series with the diode MPKD, weak because the diode is barely on. Thin oxide; MPI
* sits in an NWell on VDDL (its bulk), every other PMOS in the VDD well. Sizes as
* drawn: MPI's width is what the VDDL well's window in the row holds (0.40 um), the
* keeper's L what the finger pitch holds (0.56 um).
*.variant bulk_vdd bpi=VDD wpi=2u
.subckt wr_cmfb A X VDD VDDL VSS
XMPI AB A VDDL {bpi} sg13_lv_pmos w={wpi} l=0.3u
XMNI AB A VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XMN1 N1 AB VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XMNE D X N1 VSS sg13_lv_nmos w=0.3u l=0.3u
XMPD D D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPM Z D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN2 Z A VSS VSS sg13_lv_nmos w=1u l=0.3u
XMPK K X VDD VDD sg13_lv_pmos w=0.3u l=0.56u
XMPKD Z Z K VDD sg13_lv_pmos w=0.3u l=0.56u
XMNO X Z VSS VSS sg13_lv_nmos w={wno} l=0.13u
XMPO X Z VDD VDD sg13_lv_pmos w={wpo} l=0.13u
.ends
.param wpi=0.4u wno=0.3u wpo=0.3u bpi=VDDL
