************************************************************************
* apstep_cml2cmos - CML (300 mV differential, levels VDD and VDD - 0.3 V)
* to 1.2 V CMOS, one supply (VDD). IHP SG13G2, sg13_lv devices only: the
* HBT stage is the driving apstep_cml_buf; this cell moves the CML levels
* down, amplifies them and turns the difference into one CMOS output.
* Hand-written LVS reference netlist (never derived from a layout).
* Y follows INP (Y = 1 when V(INP) > V(INN)).
* 1. MSFP/MSFN: NMOS source followers, CML levels 0.9 / 1.2 V -> about
*    0.3 / 0.5 V (an N-type stage on the CML common mode of 1.05 V cannot
*    pull its output below about 0.6 V; a PMOS pair on the lowered levels
*    can). MSBP/MSBN: their bias currents, gate VBN (the CML tail bias).
* 2. MNB/MPB: VBP for the PMOS tail MPT, from VBN. MPP/MPN: PMOS pair;
*    MLA/MLB diode and MXA/MXB cross-coupled NMOS loads: OA/OB swing about
*    0.04 .. 0.8 V.
* 3. MC1/MC2 NMOS pair on OA/OB (tail MCT, gate VBN) with the PMOS mirror
*    MCP1/MCP2: M switches where OA and OB cross, so the duty cycle does not
*    hang on OA's level against an inverter threshold (which moved it
*    from 70 % at ss to 31 % at ff).
* 4. MI1 (PMOS/NMOS 1.5, threshold set for the mirror's slower rising
*    edge) and the output inverter MI2.
* Static current (schematic, input steady): 1.1 mA at tt.
************************************************************************
.SUBCKT apstep_cml2cmos INP INN Y VBN VDD VSS
*.PININFO INP:I INN:I Y:O VBN:I VDD:B VSS:B
MSFP VDD INP SP VSS sg13_lv_nmos m=1 w=8u l=130n ng=2
MSFN VDD INN SN VSS sg13_lv_nmos m=1 w=8u l=130n ng=2
MSBP SP VBN VSS VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
MSBN SN VBN VSS VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
MNB VBP VBN VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MPB VBP VBP VDD VDD sg13_lv_pmos m=1 w=2u l=130n ng=1
MPT PT VBP VDD VDD sg13_lv_pmos m=1 w=16u l=130n ng=2
MPP OB SP PT VDD sg13_lv_pmos m=1 w=12u l=130n ng=2
MPN OA SN PT VDD sg13_lv_pmos m=1 w=12u l=130n ng=2
MLA OA OA VSS VSS sg13_lv_nmos m=1 w=2.5u l=130n ng=1
MLB OB OB VSS VSS sg13_lv_nmos m=1 w=2.5u l=130n ng=1
MXA OA OB VSS VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
MXB OB OA VSS VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
MC1 MD OA CS VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MC2 M OB CS VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MCT CS VBN VSS VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MCP1 MD MD VDD VDD sg13_lv_pmos m=1 w=8u l=130n ng=1
MCP2 M MD VDD VDD sg13_lv_pmos m=1 w=8u l=130n ng=1
MI1N ZB M VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MI1P ZB M VDD VDD sg13_lv_pmos m=1 w=1.5u l=130n ng=1
MI2N Y ZB VSS VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
MI2P Y ZB VDD VDD sg13_lv_pmos m=1 w=4u l=130n ng=1
.ENDS
