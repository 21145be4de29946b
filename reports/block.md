# apstep_edge: the apstep row cells in an OpenROAD block

A small chip-edge block on the installed ihp-sg13g2 platform of OpenROAD-flow-scripts (`blocks/apstep_edge/`, issue 9): 1.2 V core logic of kit cells (a 24-bit LFSR, a 12-bit counter, a comparator, synchronisers) whose outputs leave at 3.3 V through apstep_lsup_* and apstep_lsupen_1, whose 3.3 V inputs come in through apstep_lsdn_* and whose inputs from a low-voltage domain (VDDL, 0.4 to 1.32 V, a supply pin of the block; issue 20) come in through apstep_lswr_1 and apstep_lswr_2. Regenerate with `make block-report` (runs `make block` and `make block-check` first when needed).

## Cells and area

| | count |
|---|---|
| kit cells (logic, flops, buffers, ties) | 458 |
| of which flip-flops | 59 |
| apstep row cells | 16 |
| fill cells | 1538 |

| apstep cell | instances | rows |
|---|---|---|
| `apstep_lsup_1` | 3 | 2 |
| `apstep_lsup_2` | 2 | 2 |
| `apstep_lsup_4` | 2 | 2 |
| `apstep_lsupen_1` | 2 | 2 |
| `apstep_lsdn_1` | 3 | 1 |
| `apstep_lsdn_2` | 2 | 1 |
| `apstep_lswr_1` | 1 | 1 |
| `apstep_lswr_2` | 1 | 1 |

Die 170.00 x 170.00 um, core 114.72 x 117.18 um (13443 um2). Cell area (without fill) 8147 um2, of which the apstep cells 1276 um2; utilization 60.6 %.

## How IOVDD and VDDL are delivered

The apstep cells' secondary supplies are one list of data, `flow/openroad/apstep_supplies.txt` (net, pin, Metal3 stripe width and offsets), read by every step below; each supply a cell of the design has a pin of becomes a secondary power of the voltage domain (`flow/openroad/apstep_pdn.tcl`): a ring of its own on TopMetal1/TopMetal2 beside VDD and VSS (with a block pin on it), and Metal3 stripes across the core every two rows (7.56 um), reaching the ring through Metal3-TopMetal1 via stacks. The rings share the space between core and die edge (here VDD 3.70 um, VSS 3.70 um, IOVDD 3.70 um, VDDL 3.70 um; 5 um wide when it holds them, narrower when not). Before global routing `flow/openroad/apstep_iovdd.tcl` drops Via2 cuts where a stripe crosses a cell's supply bar (one procedure for every supply), locks the cell, and runs check_power_grid on VDD, VSS and each secondary supply. No TopMetal stripes cross the core (their Metal1-TopMetal1 stacks would put Metal2 on the apstep cells' Metal2); VDD and VSS enter the followpins from the ring.

- IOVDD: one 0.80 um stripe per row pair (offset 1.89 um). A two-row apstep cell sits on a VSS rail, so its IOVDD pin (a vertical Metal2 bar 1.205..6.355 um above its bottom edge) is crossed by a stripe wherever the placer puts it: two Via2 cuts per cell.
- VDDL: two 0.38 um stripes per row pair (offsets 0.80, 6.56 um). An apstep_lswr_* is one row high; its VDDL pin is a Metal2 bar 0.665..1.495 um above its VSS edge, so in an R0 (even) row it lies 0.665..1.495 um above the pair's bottom and in an MX (odd) row 6.065..6.895 um: one stripe crosses each, 0.50 um clear of the IOVDD stripe (pdngen silently dropped a set of VDDL stripes 0.40 um or less from it): one Via2 cut per cell (two do not fit beside the IOVDD stripe in an R0 row; the cell draws nanoamperes from VDDL).

What the detailed placer does not know about the apstep cells is done by `flow/openroad/apstep_rows.tcl` after detailed placement: two-row cells go onto VSS-bottom rows (dpl also puts them on odd rows, flipped, VSS onto the VDD followpins); no two apstep cells face each other across one rail within 1 um sideways (their rail taps and pSD stop short of their edges: Act.b, pSD.k); one site right of each down shifter stays empty under a placement blockage (its NWell steps in: NW.b) and the cells are never mirrored in x; no apstep cell one site from the core's side (a lone fill_1: pSD.k). The cells are moved to the nearest free spot, locked, and the detailed placer legalizes everything else again. The 3.3 V and VDDL nets are dont_touch from the floorplan on (`apstep_floorplan.tcl`), so no 1.2 V buffer lands on them.

Here: 9 cells with the IOVDD pin (every two-row cell on a VSS-bottom row: yes), 18 Via2 cuts on their bars, each cell with at least one: yes.
Here: 2 cells with the VDDL pin (u_wr1_0 MX row 1, u_wr2_0 MX row 3), 2 Via2 cuts on their bars, each cell with at least one: yes.

Nets of another domain (up shifter X, ISO, down shifter A at 3.3 V; wide-range shifter A at VDDL): 18, reaching kit cells: 0.
OpenROAD check_power_grid: VDD connected, VSS connected, IOVDD connected, VDDL connected.

## Timing (OpenSTA: kit Liberty and apstep Liberty of each corner, SPEF of the routed block)

| corner | worst setup slack (ns) | worst hold slack (ns) |
|---|---|---|
| tt | 4.959 | 0.091 |
| ss | 3.894 | 0.201 |

The apstep_lswr_* Liberty in each slot (`flow/openroad/apstep.mk`): tt and ss at VDDL 0.6 V (the slower input: setup), ff at VDDL 0.9 V (hold).

Clock 10 ns; 3.3 V and VDDL inputs and 3.3 V outputs 2 ns of it outside the block. The worst setup path through each level shifter (OpenSTA: every path group's worst path through the cell's X, which every path through its A or ISO crosses; the smallest slack kept), the pin it enters by and the cell's own delay on it (arrival at X minus arrival at that pin), ns:

| instance | cell | tt slack | tt: enters by, cell delay | ss slack | ss: enters by, cell delay | worst path at ss (start -> end) |
|---|---|---|---|---|---|---|
| `u_dn_en` | `apstep_lsdn_1` | 7.711 | A, 0.404 | 7.627 | A, 0.586 | `en_hv` -> `s1[1]$_DFF_P_/D` |
| `u_dn_load` | `apstep_lsdn_1` | 7.712 | A, 0.404 | 7.628 | A, 0.585 | `load_hv` -> `s1[2]$_DFF_P_/D` |
| `u_dn_rst` | `apstep_lsdn_1` | 7.706 | A, 0.403 | 7.625 | A, 0.583 | `rst_n_hv` -> `s1[0]$_DFF_P_/D` |
| `u_dn_seed0` | `apstep_lsdn_2` | 7.744 | A, 0.369 | 7.695 | A, 0.519 | `seed_hv[0]` -> `s1[3]$_DFF_P_/D` |
| `u_dn_seed1` | `apstep_lsdn_2` | 7.741 | A, 0.370 | 7.691 | A, 0.521 | `seed_hv[1]` -> `s1[4]$_DFF_P_/D` |
| `u_up1_0` | `apstep_lsup_1` | 6.715 | A, 0.661 | 5.826 | A, 1.253 | `q[0]$_SDFF_PN0_/Q` -> `out_hv[0]` |
| `u_up1_1` | `apstep_lsup_1` | 6.727 | A, 0.654 | 5.843 | A, 1.244 | `q[1]$_SDFF_PN0_/Q` -> `out_hv[1]` |
| `u_up1_2` | `apstep_lsup_1` | 6.711 | A, 0.655 | 5.825 | A, 1.245 | `q[2]$_SDFF_PN0_/Q` -> `out_hv[2]` |
| `u_up2_0` | `apstep_lsup_2` | 6.730 | A, 0.625 | 5.815 | A, 1.233 | `q[3]$_SDFF_PN0_/Q` -> `out_hv[3]` |
| `u_up2_1` | `apstep_lsup_2` | 6.728 | A, 0.627 | 5.810 | A, 1.236 | `q[4]$_SDFF_PN0_/Q` -> `out_hv[4]` |
| `u_up4_0` | `apstep_lsup_4` | 6.731 | A, 0.599 | 5.830 | A, 1.178 | `q[5]$_SDFF_PN0_/Q` -> `out_hv[5]` |
| `u_up4_1` | `apstep_lsup_4` | 6.729 | A, 0.598 | 5.828 | A, 1.176 | `q[6]$_SDFF_PN0_/Q` -> `out_hv[6]` |
| `u_upen_0` | `apstep_lsupen_1` | 4.992 | ISO, 0.907 | 3.948 | ISO, 1.951 | `iso_hv[0]` -> `out_hv[7]` |
| `u_upen_1` | `apstep_lsupen_1` | 4.959 | ISO, 0.940 | 3.894 | ISO, 2.004 | `iso_hv[1]` -> `out_hv[8]` |
| `u_wr1_0` | `apstep_lswr_1` | 6.799 | A, 1.287 | 6.531 | A, 1.642 | `tap_lv[0]` -> `s1[5]$_DFF_P_/D` |
| `u_wr2_0` | `apstep_lswr_2` | 6.806 | A, 1.288 | 6.555 | A, 1.629 | `tap_lv[1]` -> `s1[6]$_DFF_P_/D` |

Per cell, the worst of its instances (slack, ns):

| cell | instances | tt | ss |
|---|---|---|---|
| `apstep_lsup_1` | 3 | 6.711 | 5.825 |
| `apstep_lsup_2` | 2 | 6.728 | 5.810 |
| `apstep_lsup_4` | 2 | 6.729 | 5.828 |
| `apstep_lsupen_1` | 2 | 4.959 | 3.894 |
| `apstep_lsdn_1` | 3 | 7.706 | 7.625 |
| `apstep_lsdn_2` | 2 | 7.741 | 7.691 |
| `apstep_lswr_1` | 1 | 6.799 | 6.531 |
| `apstep_lswr_2` | 1 | 6.806 | 6.555 |

Warnings about the apstep libraries: 0 (of 0 warnings in all).

## DRC and LVS of the merged GDS

| check | result | time |
|---|---|---|
| kit `run_drc.py --no_density` (extra rules on) | 0 violations | 143.29 s |
| kit `run_lvs.py --run_mode=deep` against OpenROAD's `write_cdl` + kit and apstep CDL | match | 15.28 s |

Damaged copies (tests `integration.block.damage_*`): one up shifter's IOVDD bar joined to its VDD rail instead of the IOVDD stripe (layout), one wide-range shifter's VDDL bar joined to its VDD rail instead of the VDDL stripe (layout), and one level shifter's A and X exchanged (netlist); the kit's LVS must report a mismatch for each. A missing VDDL drop (the Via2 cut of one wide-range shifter taken out of the routed database) must fail check_power_grid -net VDDL and the cut count. The placer put the wide-range shifters in MX rows here; test `integration.block.supplies_mx` runs the flow's PRE_GLOBAL_ROUTE_TCL on this block's pre-route database with one of them flipped into an odd row (MX): its Via2 drops on the MX stripe and check_power_grid passes (and without the MX stripes the hook stops, naming the cell); `integration.block.supplies` checks from the LEF that the stripes of `apstep_supplies.txt` cross every supply bar in every row a cell can take.

## Flow time

ORFS from Verilog to the merged GDS: 1912.3 s wall, 788.9 s CPU, NUM_CORES 2 on a 8-core machine (shared with other jobs while measured). Checks (DRC, LVS, STA, supplies, picture): 144.5 s. Scaled x3 for CI's 2 cores: about 103 minutes in all.

## The routed block

![apstep_edge, merged GDS](block.png)

Result: every check passes.
