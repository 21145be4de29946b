# apstep_edge: the apstep row cells in an OpenROAD block

A small chip-edge block on the installed ihp-sg13g2 platform of OpenROAD-flow-scripts (`blocks/apstep_edge/`, issue 9): 1.2 V core logic of kit cells (a 24-bit LFSR, a 12-bit counter, a comparator, synchronisers) whose outputs leave at 3.3 V through apstep_lsup_* and apstep_lsupen_1 and whose 3.3 V inputs come in through apstep_lsdn_*. Regenerate with `make block-report` (runs `make block` and `make block-check` first when needed).

## Cells and area

| | count |
|---|---|
| kit cells (logic, flops, buffers, ties) | 441 |
| of which flip-flops | 55 |
| apstep row cells | 14 |
| fill cells | 1696 |

| apstep cell | instances | rows |
|---|---|---|
| `apstep_lsup_1` | 3 | 2 |
| `apstep_lsup_2` | 2 | 2 |
| `apstep_lsup_4` | 2 | 2 |
| `apstep_lsupen_1` | 2 | 2 |
| `apstep_lsdn_1` | 3 | 1 |
| `apstep_lsdn_2` | 2 | 1 |

Die 170.00 x 170.00 um, core 114.72 x 117.18 um (13443 um2). Cell area (without fill) 7521 um2, of which the apstep cells 1069 um2; utilization 55.9 %.

## How IOVDD is delivered

IOVDD is the voltage domain's secondary supply (`flow/openroad/apstep_pdn.tcl`): a third ring on TopMetal1/TopMetal2 beside VDD and VSS, and one IOVDD Metal3 stripe (0.8 um) per pair of rows, centred 1.89 um above each VSS followpin, reaching the ring through Metal3-TopMetal1 via stacks. A two-row apstep cell sits on a VSS rail, so its IOVDD pin (a vertical Metal2 bar 1.205..6.355 um above its bottom edge) is crossed by a stripe wherever the placer puts it. Before global routing `flow/openroad/apstep_iovdd.tcl` drops two Via2 cuts at each crossing into the IOVDD special net and locks the cell. No TopMetal stripes cross the core (their Metal1-TopMetal1 stacks would put Metal2 on the apstep cells' Metal2); VDD and VSS enter the followpins from the ring.

What the detailed placer does not know about the apstep cells is done by `flow/openroad/apstep_rows.tcl` after detailed placement: two-row cells go onto VSS-bottom rows (dpl also puts them on odd rows, flipped, VSS onto the VDD followpins); no two apstep cells face each other across one rail within 1 um sideways (their rail taps and pSD stop short of their edges: Act.b, pSD.k); one site right of each down shifter stays empty under a placement blockage (its NWell steps in: NW.b) and the cells are never mirrored in x; no apstep cell one site from the core's side (a lone fill_1: pSD.k). The cells are moved to the nearest free spot, locked, and the detailed placer legalizes everything else again. The 3.3 V nets are dont_touch from the floorplan on (`apstep_floorplan.tcl`), so no 1.2 V buffer lands on them.

Here: 9 cells with an IOVDD pin, 18 Via2 cuts, every cell on a VSS-bottom row: yes.
3.3 V nets (up shifter X, ISO, down shifter A): 16, reaching kit cells: 0.
OpenROAD check_power_grid: VDD connected, VSS connected, IOVDD connected.

## Timing (OpenSTA: kit Liberty and apstep Liberty of each corner, SPEF of the routed block)

| corner | worst setup slack (ns) | worst hold slack (ns) |
|---|---|---|
| tt | 5.526 | 0.093 |
| ss | 5.327 | 0.203 |

Clock 10 ns; 3.3 V inputs and outputs 2 ns of it outside the block. The worst setup path through each level shifter (OpenSTA: every path group's worst path through the cell's X, which every path through its A or ISO crosses; the smallest slack kept), the pin it enters by and the cell's own delay on it (arrival at X minus arrival at that pin), ns:

| instance | cell | tt slack | tt: enters by, cell delay | ss slack | ss: enters by, cell delay | worst path at ss (start -> end) |
|---|---|---|---|---|---|---|
| `u_dn_en` | `apstep_lsdn_1` | 7.603 | A, 0.415 | 7.471 | A, 0.605 | `en_hv` -> `s1[1]$_DFF_P_/D` |
| `u_dn_load` | `apstep_lsdn_1` | 7.602 | A, 0.414 | 7.471 | A, 0.605 | `load_hv` -> `s1[2]$_DFF_P_/D` |
| `u_dn_rst` | `apstep_lsdn_1` | 7.605 | A, 0.413 | 7.474 | A, 0.603 | `rst_n_hv` -> `s1[0]$_DFF_P_/D` |
| `u_dn_seed0` | `apstep_lsdn_2` | 7.645 | A, 0.374 | 7.553 | A, 0.529 | `seed_hv[0]` -> `s1[3]$_DFF_P_/D` |
| `u_dn_seed1` | `apstep_lsdn_2` | 7.642 | A, 0.374 | 7.548 | A, 0.528 | `seed_hv[1]` -> `s1[4]$_DFF_P_/D` |
| `u_up1_0` | `apstep_lsup_1` | 6.769 | A, 0.708 | 5.632 | A, 1.598 | `q[0]$_SDFF_PN0_/Q` -> `out_hv[0]` |
| `u_up1_1` | `apstep_lsup_1` | 6.768 | A, 0.710 | 5.631 | A, 1.603 | `q[1]$_SDFF_PN0_/Q` -> `out_hv[1]` |
| `u_up1_2` | `apstep_lsup_1` | 6.761 | A, 0.716 | 5.620 | A, 1.611 | `q[2]$_SDFF_PN0_/Q` -> `out_hv[2]` |
| `u_up2_0` | `apstep_lsup_2` | 6.822 | A, 0.617 | 6.031 | A, 1.158 | `q[3]$_SDFF_PN0_/Q` -> `out_hv[3]` |
| `u_up2_1` | `apstep_lsup_2` | 6.826 | A, 0.614 | 6.035 | A, 1.155 | `q[4]$_SDFF_PN0_/Q` -> `out_hv[4]` |
| `u_up4_0` | `apstep_lsup_4` | 6.782 | A, 0.656 | 5.964 | A, 1.225 | `q[5]$_SDFF_PN0_/Q` -> `out_hv[5]` |
| `u_up4_1` | `apstep_lsup_4` | 6.788 | A, 0.655 | 5.971 | A, 1.223 | `q[6]$_SDFF_PN0_/Q` -> `out_hv[6]` |
| `u_upen_0` | `apstep_lsupen_1` | 5.536 | ISO, 0.363 | 5.331 | A, 1.897 | `q[7]$_SDFF_PN0_/Q` -> `out_hv[7]` |
| `u_upen_1` | `apstep_lsupen_1` | 5.526 | ISO, 0.372 | 5.327 | A, 1.902 | `q[8]$_SDFF_PN0_/Q` -> `out_hv[8]` |

Per cell, the worst of its instances (slack, ns):

| cell | instances | tt | ss |
|---|---|---|---|
| `apstep_lsup_1` | 3 | 6.761 | 5.620 |
| `apstep_lsup_2` | 2 | 6.822 | 6.031 |
| `apstep_lsup_4` | 2 | 6.782 | 5.964 |
| `apstep_lsupen_1` | 2 | 5.526 | 5.327 |
| `apstep_lsdn_1` | 3 | 7.602 | 7.471 |
| `apstep_lsdn_2` | 2 | 7.642 | 7.548 |

Warnings about the apstep libraries: 0 (of 0 warnings in all).

## DRC and LVS of the merged GDS

| check | result | time |
|---|---|---|
| kit `run_drc.py --no_density` (extra rules on) | 0 violations | 240.09 s |
| kit `run_lvs.py --run_mode=deep` against OpenROAD's `write_cdl` + kit and apstep CDL | match | 20.25 s |

Damaged copies (tests `integration.block.damage_*`): one up shifter's IOVDD bar joined to its VDD rail instead of the IOVDD stripe (layout), and one level shifter's A and X exchanged (netlist); the kit's LVS must report a mismatch for each.

## Flow time

ORFS from Verilog to the merged GDS: 640.7 s wall, 557.3 s CPU, NUM_CORES 2 on a 8-core machine (shared with other jobs while measured). Checks (DRC, LVS, STA, supplies, picture): 241.0 s. Scaled x3 for CI's 2 cores: about 44 minutes in all.

## The routed block

![apstep_edge, merged GDS](block.png)

Result: every check passes.
