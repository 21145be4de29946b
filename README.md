# apstep

Graded lab kits of SG13G2 level shifters (1.2 V core to 3.3 V I/O) for a
transistor-level layout course. Each lab ships a reference cell built from a
symbolic source by apstep's own generator, maze router and GDSII writer, on a
slice 80 um wide (the sg13g2_io pad pitch); a hand-drawn xschem schematic and a
hand-written LVS netlist; a handout; and an auto-grader for student GDS.

| lab | cell | circuit |
|---|---|---|
| `lab1_cross_coupled` | `apstep_ls_cc6t` | cross-coupled 6T up-shifter |
| `lab2_diode_pullup` | `apstep_ls_diode` | diode-connected devices weakening the pull-up |
| `lab3_wilson_mirror` | `apstep_ls_wilson` | Wilson current mirror with output-feedback gating |
| `lab4_body_bias` | `apstep_ls_bodybias` | input PMOS in its own NWell, biased from a diode-NMOS tap of VDD |
| `lab5_isolation_clamp` | `apstep_ls_iso` | isolation input clamps X to 0 V and cuts the crowbar path |

Measured results of all five and of the kit's `sg13g2_LevelUp`: `reports/labs.md`
(`make reports` regenerates it).

Two further labs build on them:

| lab | what the student draws | graded by |
|---|---|---|
| `lab6_pad_segment` | a pad-ring segment: five of the kit's `sg13g2_io` pads (by reference) at the 80 um pitch, a lab slice on each, supply straps, one slice driving the analog pad | `apstep grade lab6_pad_segment`: kit DRC against the pads' own markers, kit LVS, the slice through the pad in ngspice |
| `lab7_current_mode` | an STSCL (subthreshold source-coupled logic) buffer and delay cell, row cells | its bench, `flow/spice/stscl.py` (swing, DC, restoration, delay, power) |

## Row cells: the level-shifter library

Standard-cell row cells on the kit's `CoreSite` (0.48 x 3.78 um), built from
their own sources by the same generator in the row frame
(`templates/row.tmpl`), placeable by OpenROAD beside the kit's cells:

| cell | function | size |
|---|---|---|
| `apstep_lsup_1`, `_2`, `_4` | 1.2 V -> 3.3 V, non-inverting, drives 1, 2, 4 | 24 / 28 / 32 sites, 2 rows |
| `apstep_lsupen_1` | the same with `ISO` (3.3 V domain): `ISO` = 1 holds X = 0 with no crowbar while VDD is off or ramping | 28 sites, 2 rows |
| `apstep_lsdn_1`, `_2` | 3.3 V -> 1.2 V (thick-oxide input stage on VDD), no IOVDD pin | 17 / 21 sites, 1 row |

Each folder `cells/<cell>/` holds the source (`.symlay`), the hand-written
CDL, the xschem schematic and symbol and the Verilog model. `make cells` (part
of `make`) builds each one and checks it with the kit's DRC alone and among the
kit's own cells (both sides, rows above and below, beside itself, mirrored and
flipped) and with the kit's LVS. `make cells-report` writes `reports/cells.md`:
each cell beside the kit's `sg13g2_LevelUp` on the lab bench, a
power-sequencing bench, and delay against load (10 to 160 fF) for each drive
family with the drive order checked (`apstep_lsup_2` faster than `_1` from
40 fF, `_4` faster than `_2` from 80 fF, `apstep_lsdn_2` faster than `_1` from
10 fF; test `integration.rowcell.drive_order`).

## Row cells in your own ORFS design

The row cells go into an OpenROAD-flow-scripts design on the ihp-sg13g2 platform (used
where it lies, `$FLOW_HOME/platforms/ihp-sg13g2`) by one include in the design's
`config.mk`, after `PLATFORM` and `DESIGN_NAME`:

```make
APSTEP_ROOT    ?= /path/to/apstep
APSTEP_GDS_DIR ?= $(APSTEP_ROOT)/build/gds
include $(APSTEP_ROOT)/flow/openroad/apstep.mk
```

(`APSTEP_ROOT` is this repository, `APSTEP_GDS_DIR` a folder with the cells' GDS, which
`make cells` or `make block` builds.) Instance the cells by name in your Verilog; leave the
die room for a third ring (25 um between core and die edge). `flow/openroad/apstep.mk` sets:

| variable | value | why |
|---|---|---|
| `ADDITIONAL_LEFS`, `ADDITIONAL_GDS` | `views/lef/<cell>.lef`, `<cell>.gds` | abstracts; layout merged into the final GDS |
| `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS`, `ADDITIONAL_FAST_LIBS` | `views/lib/<cell>_{tt,ss,ff}.lib` | Yosys and OpenSTA see the cells (`ADDITIONAL_LIBS` alone stops synthesis) |
| `DONT_USE_CELLS` | the six cells | never inferred as buffers |
| `PRE_FLOORPLAN_TCL` | `apstep_floorplan.tcl` | the 3.3 V nets (up shifter X, ISO, down shifter A) dont_touch: no 1.2 V port buffer or repair buffer on them |
| `PDN_TCL` | `apstep_pdn.tcl` | IOVDD as secondary power: its own TopMetal1/2 ring, one IOVDD Metal3 stripe per row pair 1.89 um above each VSS rail, stacks to the ring; no TopMetal stripes over the core |
| `POST_DETAIL_PLACE_TCL` | `apstep_rows.tcl` | two-row cells onto VSS-bottom rows, no two apstep cells across one rail, one free site right of each down shifter; all locked, then the detailed placer again |
| `PRE_GLOBAL_ROUTE_TCL` | `apstep_iovdd.tcl` | two Via2 cuts where each IOVDD stripe crosses a cell's IOVDD bar; `check_power_grid` on VDD, VSS and IOVDD |
| `POST_FILLCELL_TCL` | `apstep_fill.tcl` | no fill in the free site beside a down shifter |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | the kit's decap cells fail M1.b |

`make lvs` of the flow fails as installed (the platform has no LVS deck); check the merged
GDS with `flow/openroad/block_check.py` (write_cdl with the kit's and the apstep CDL, the
kit's run_lvs.py --run_mode=deep and run_drc.py, check_power_grid, OpenSTA at tt and ss).
The example is `blocks/apstep_edge/`: `make block` (ORFS, Verilog to merged GDS in
`build/block/`), `make block-check`, `make block-report` (`reports/block.md`); tests
`integration.block.*` build it, check it, catch two damaged copies by LVS and check that
its `config.mk` uses this recipe line for line.

## Set-up on a fresh machine

```
make          # build the tools, build every lab slice and row cell from source, check them with the kit's DRC and LVS, print the tables
make test     # the test suite (ctest: unit tests, lab slices, row cells, damaged copies, grader, views, studies, labs 6-7, the block)
```

Both need the machine image's EDA tools (KLayout, Magic, ngspice, xschem) and
the IHP kit in `$PDK_ROOT/ihp-sg13g2`. Both first run the dependency step
(`.ci/deps`): it installs the Debian packages apstep needs besides them (cmake,
g++, Boost and those in `.ci/packages.txt`, such as python3-matplotlib for the
grader's waveform plot; as root, or with `sudo -n`), stops when a required piece
is missing, and says a missing optional one on the console. It runs once
(`build/deps.stamp`), again only when `.ci/deps` or the list changes; `make deps`
runs it on demand. `.ci/run` (CI) runs `.ci/deps` and `make test`.

The main job prints, for each lab's reference slice

```
cell                DRC  DRC x4 array  LVS    result
----------------------------------------------------
apstep_ls_cc6t      0    0             match  pass
apstep_ls_diode     0    0             match  pass
apstep_ls_wilson    0    0             match  pass
apstep_ls_bodybias  0    0             match  pass
apstep_ls_iso       0    0             match  pass

DRC of apstep_row (every lab slice abutted side by side): 0

cell             DRC  DRC among kit cells  LVS    result
--------------------------------------------------------
apstep_lsdn_1    0    0                    match  pass
apstep_lsdn_2    0    0                    match  pass
apstep_lsup_1    0    0                    match  pass
apstep_lsup_2    0    0                    match  pass
apstep_lsup_4    0    0                    match  pass
apstep_lsupen_1  0    0                    match  pass
```

and then the same for every row cell (`make cells`).

DRC is the kit's `run_drc.py --no_density` with its extra rules (thick-oxide
rules included), counted from its report database; LVS is the kit's
`run_lvs.py` against the lab's hand-written CDL, read from its cross reference.

## Grading a submission

```
./apstep grade lab1_cross_coupled student.gds              # one submission: exit 0 pass, 1 failed a stage, 2 bad input
./apstep grade lab1_cross_coupled submissions/ -j 4 --csv grades.csv   # a folder, in parallel
./apstep grade --kit lab1_cross_coupled                    # the same bench on the kit's sg13g2_LevelUp
./apstep grade lab6_pad_segment segment.gds                # a pad-ring segment (labs/lab6_pad_segment/README.md)
```

Stages, in order: kit DRC, kit LVS against the lab's hand-written netlist,
Magic extraction with parasitics, ngspice at tt and ss on the extracted netlist
(delays, energy, duty cycle, static currents, rails, a thin-oxide voltage
check), each compared with the reference cell and the kit's LevelUp. The
policy is data in `labs/<lab>/grading.json`; the report (Markdown and JSON,
with a layout picture and a waveform plot) lands in `build/grader/`. See
`grader/README.md`.

## Library views

`views/lef/<cell>.lef` and `views/lib/<cell>_{tt,ss,ff}.lib` are committed and
regenerated byte for byte by `make views` (LEF from the C++ core, Liberty
characterized with ngspice on the extracted netlist at tt, ss and ff); the
Verilog models are `labs/<lab>/<cell>.v` and `cells/<cell>/<cell>.v`. Row cells'
LEF is CLASS CORE on SITE CoreSite with the rails as SHAPE ABUTMENT pins; their
Liberty carries pg_pins, `is_level_shifter`, `level_shifter_type` (LH / HL),
`input_signal_level` and `power_down_function`. `make check-views` runs their checks (see
`flow/views/README.md`). After changing a source, the template or the
generator, run `make views` and commit `views/` with the change.

## Layout of the repository

| folder | what |
|---|---|
| `core/` | the C++17 core: `geom` (layout model), `tech` (kit rule values and layer map, read at run time), `symbolic` (the `.symlay` format), `devices` (MOS and tap generators), `router` (Lee / maze router), `gds` (GDSII writer), `slice` (frames and cell builder), `tools` (`apstep-build`) |
| `templates/` | the cell frames as data: the 80 um slice (`slice80.tmpl`) and the standard-cell row (`row.tmpl`) |
| `cells/` | one folder a library row cell: source, CDL, schematic, Verilog model |
| `labs/` | one folder a lab: symbolic source, schematic, LVS netlist, handout |
| `measure/` | measurements and studies on the tools: one metrics module, the cells report, the VDDL sweep, Monte Carlo, drive sweeps (`make cells-report`, `make sweep`, `make montecarlo`) |
| `grader/` | the auto-grader (`./apstep grade`), one module a stage |
| `views/` | committed LEF and Liberty |
| `flow/` | tool glue, one package per tool, imported as `flow.<tool>.<module>`: KLayout Python (`klayout/`: kit DRC and LVS drivers, the pad segment, snapshots), Magic (`magic/`), netgen (`netgen/`), klayout-pex (`kpex/`), SPICE benches (`spice/`, with the kit model errata), view generation and checks (`views/`), OpenROAD (`openroad/`); the kit's description (`kit.py`), coded faults (`errors.py`), one logger per module (`log.py`) |
| `reports/` | short committed reports (`labs.md`, `cells.md`) |
| `tests/` | `unit/` (C++), `integration/` (Python), `cases/` (inputs the project wrote), `fixtures/` (inputs from elsewhere) |
| `docs/` | the format, the template's numbers, the flow; `layers.json`, the layers of the Python (below) |

The Python is a stack of layers, each importing only those below it (`docs/layers.json`,
checked by the test `integration.layers.imports`): the kit (`flow/kit.py`, with
`flow/log.py` and `flow/errors.py`), the tools (`flow/<tool>/`), measurements and studies
(`measure/`), the grader (`grader/`, the `apstep` command) on top. The modules run from
the repository's root as `python3 -m flow.klayout.drc ...` (as the Makefile does) or after
`pip install -e .` (`pyproject.toml`); no module changes `sys.path` (only `./apstep` and the
tests' bootstrap put the repository on it).

Build one cell by hand:

```
build/cmake/apstep-build labs/lab1_cross_coupled/apstep_ls_cc6t.symlay --templates templates \
    --gds build/gds/apstep_ls_cc6t.gds --array 4 --array-gds build/gds/apstep_ls_cc6t_x4.gds --template-report
```

Everything built goes to `build/` (GDS in `build/gds/<cell>.gds`); nothing
there is committed.
