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
| `lab7_current_mode` | an STSCL (subthreshold source-coupled logic) buffer, a row cell (the delay cell is a worked example) | its bench, `flow/spice/stscl.py` (swing, DC, restoration, delay, power) |
| `lab8_row_shifter` | a 1.2 V -> 3.3 V level shifter as a two-row `CoreSite` cell that matches the lab's LEF | kit DRC alone and among the kit's cells, the wells against the neighbours', the LEF, kit LVS, the level-shifter bench; delay, energy and area beside the library's `apstep_lsup_1` (built from source when grading) and the kit's `sg13g2_LevelUp` |

Every lab's handout (`labs/<lab>/README.md`) has the same sections: the task, what to draw,
the pins, the pass criteria, the graded corners and points, how to submit, where the grade
and its pictures land, and how to get a reference to try the grader on
(`./apstep grade LAB --reference-gds try.gds`); the pins and the policy are written from
the lab's `grading.json` (`make handouts`, test `integration.handouts`). A lab is data: a
folder under `labs/` with its `grading.json` (its kind, its cell, its bench and policy).

## Row cells: the level-shifter library

Standard-cell row cells on the kit's `CoreSite` (0.48 x 3.78 um), built from
their own sources by the same generator in the row frame
(`templates/row.tmpl`), placeable by OpenROAD beside the kit's cells:

| cell | function | size |
|---|---|---|
| `apstep_lsup_1`, `_2`, `_4` | 1.2 V -> 3.3 V, non-inverting, drives 1, 2, 4 | 26 / 30 / 36 sites, 2 rows |
| `apstep_lsupen_1` | the same with `ISO` (3.3 V domain): `ISO` = 1 holds X = 0 with no crowbar while VDD is off or ramping | 32 sites, 2 rows |
| `apstep_lsdn_1`, `_2` | 3.3 V -> 1.2 V (thick-oxide input stage on VDD), no IOVDD pin | 17 / 21 sites, 1 row |
| `apstep_lswr_1`, `_2` | wide-range core shifter: A in a VDDL domain (0.4 .. 1.32 V, second supply pin `VDDL`, USE POWER, Metal2) -> X in VDD, thin oxide only, drives 1 and 2 | 31 sites, 1 row |

HBT current-mode cells (issue 23, `cells/apstep_cml_buf/`: an npn13G2 CML buffer) exist
as hand-written CDL, xschem schematic and a schematic bench only: apstep cannot yet draw a
working npn13G2 (the kit withholds its layout rules), see `reports/hbt.md`.

Each folder `cells/<cell>/` holds the source (`.symlay`), the hand-written
CDL, the xschem schematic and symbol and the Verilog model. `make cells` (part
of `make`) builds each one and checks it with the kit's DRC alone and among the
kit's own cells (both sides, rows above and below, beside itself, mirrored and
flipped) and with the kit's LVS. `make widerange-study` writes `reports/widerange_study.md` and
`reports/targets/widerange.json`: the study that chose the wide-range cells' circuit (a
current mirror with output-feedback enable and a diode keeper, against the cross-coupled,
the reference paper's body-biased LSBB and the Wilson-mirror shifters) and the drawn cells
extracted at VDDL 0.4 V, over VDDL 0.4 .. 1.32 V at tt/ss/ff of the kit's 1.2 V and 1.5 V
families, Monte Carlo and power sequencing, beside the paper's Table 2. `make cells-report` writes `reports/cells.md`:
each cell beside its kit counterpart on the lab bench (`sg13g2_LevelUp` for an up
shifter, `sg13g2_LevelDown`, cut out of the kit's sg13g2_io at run time, for a down
shifter), a
power-sequencing bench, and delay against load (10 to 160 fF) for each drive
family with the drive order checked (`apstep_lsup_2` faster than `_1` from
40 fF, `_4` faster than `_2` from 80 fF, `apstep_lsdn_2` faster than `_1` from
10 fF; test `integration.rowcell.drive_order`). `make stress-report` writes
`reports/stress.md`: every device of every cell on every terminal pair against
its oxide's limit (thin 1.32 V, thick 3.63 V) over the same benches at ff
(`flow/spice/stress.py`; test `integration.rowcell.stress`). The cells report also
checks the up shifters' power-down (X stays at 0 V while VDD is off or floating; test
`integration.rowcell.power_seq`) and writes issue 17's targets
(`reports/targets/upshift.json`). `make shifter-study`
writes `reports/shifter_study.md`: the up-shifter circuits considered, at
schematic level beside the kit's cell, why the drawn one was chosen and what
limits the targets not met.

## Row cells in your own ORFS design

The row cells go into an OpenROAD-flow-scripts design on the ihp-sg13g2 platform (used
where it lies, `$FLOW_HOME/platforms/ihp-sg13g2`) by one include in the design's
`config.mk`, after `PLATFORM` and `DESIGN_NAME`:

```make
APSTEP_ROOT    ?= /path/to/apstep
APSTEP_GDS_DIR ?= $(APSTEP_ROOT)/build/gds
include $(APSTEP_ROOT)/flow/openroad/apstep.mk
```

(`APSTEP_ROOT` is this repository; `APSTEP_GDS_DIR` a folder with the cells' GDS:
`make row-gds` in this repository writes them to `build/gds`, the folder the recipe names,
and nothing else; `make cells` writes the same files and also runs every DRC and LVS, and
`make block` builds its own copy in `build/block/gds` for the example block.) Instance the
cells by name in your Verilog. Leave room for the supply rings, 25 um between core and die
edge: with `DIE_AREA`/`CORE_AREA` draw the core 25 um inside the die; a design sized by
`CORE_UTILIZATION` sets `export CORE_MARGIN = 25` (the platform's default is 17.5). Each
secondary supply a cell of your design has a pin of (`flow/openroad/apstep_supplies.txt`:
IOVDD for the up shifters, VDDL for the wide-range shifters `apstep_lswr_*`) gets a ring and
a block supply pin beside VDD and VSS; the rings are 5 um wide where they fit, narrower when
not (four rings in 25 um: 3.35 um each; the flow stops below 2 um).

The wide-range shifters have Liberty per VDDL operating point (at the kit's three 1.2 V
corners); each of the flow's corner slots takes one:
`APSTEP_VDDL_POINT_TYP ?= $(APSTEP_TYP)_VDDL0p6V`, `APSTEP_VDDL_POINT_SLOW ?= $(APSTEP_SLOW)_VDDL0p6V`
(the slower input: setup), `APSTEP_VDDL_POINT_FAST ?= $(APSTEP_FAST)_VDDL0p9V` (the faster
input: hold). A design whose VDDL is 0.9 V sets the first two to the `_VDDL0p9V` points
before the include.

Include the recipe after your own settings. It composes with them: a hook your design sets
itself (`PRE_FLOORPLAN_TCL`, `PRE_GLOBAL_ROUTE_TCL`, `POST_DETAIL_PLACE_TCL`,
`POST_FILLCELL_TCL`) is kept as `APSTEP_USER_PRE_FLOORPLAN_TCL`,
`APSTEP_USER_PRE_GLOBAL_ROUTE_TCL`, `APSTEP_USER_POST_DETAIL_PLACE_TCL`,
`APSTEP_USER_POST_FILLCELL_TCL` and runs right after apstep's hook of that step (the example
block has one: `blocks/apstep_edge/edge_fill_note.tcl`); a `PDN_TCL` of your own stops
`make` with a message, because the cells need the IOVDD and VDDL grid of `apstep_pdn.tcl`: build
your grid on that file and name it in `APSTEP_PDN_TCL`; your `FILL_CELLS` is kept (with a
warning when it holds the kit's decap cells). `flow/openroad/apstep.mk` sets:

| variable | value | why |
|---|---|---|
| `ADDITIONAL_LEFS`, `ADDITIONAL_GDS` | `views/lef/<cell>.lef`, `<cell>.gds` | abstracts; layout merged into the final GDS |
| `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS`, `ADDITIONAL_FAST_LIBS` | `views/lib/<cell>_$(APSTEP_TYP).lib`, `_$(APSTEP_SLOW).lib`, `_$(APSTEP_FAST).lib`: the kit's corners `typ_1p2V_3p3V_25C`, `slow_1p08V_3p0V_125C`, `fast_1p32V_3p6V_m40C` (the platform's 1.2 V libraries); a 1.5 V core sets them to `typ_1p5V_3p3V_25C`, `slow_1p35V_3p0V_125C`, `fast_1p65V_3p6V_m40C`; for `apstep_lswr_*` (1.2 V corners only) `<cell>_$(APSTEP_VDDL_POINT_{TYP,SLOW,FAST}).lib`, VDDL 0.6 V at typ and slow, 0.9 V at fast | Yosys and OpenSTA see the cells (`ADDITIONAL_LIBS` alone stops synthesis) |
| `DONT_USE_CELLS` | the eight cells | never inferred as buffers |
| `PRE_FLOORPLAN_TCL` | `apstep_floorplan.tcl` | the 3.3 V nets (up shifter X, ISO, down shifter A) and the VDDL nets (wide-range shifter A) dont_touch: no 1.2 V port buffer or repair buffer on them |
| `PDN_TCL` | `apstep_pdn.tcl` (or your `APSTEP_PDN_TCL`) | IOVDD and VDDL (those the design's cells use) as secondary power: a TopMetal1/2 ring and a block pin each; Metal3 stripes every two rows where the cells' Metal2 supply bars sit (`apstep_supplies.txt`: IOVDD 0.80 um centred 1.89 um above each VSS-bottom row pair; VDDL 0.38 um centred 0.80 and 6.56 um, across an `apstep_lswr_*` bar in an R0 and in an MX row), stacks to the rings; no TopMetal stripes over the core |
| `POST_DETAIL_PLACE_TCL` | `apstep_rows.tcl` | two-row cells onto VSS-bottom rows, no two apstep cells across one rail, one free site right of each down shifter; all locked, then the detailed placer again |
| `PRE_GLOBAL_ROUTE_TCL` | `apstep_iovdd.tcl` | Via2 cuts where a supply's stripe crosses a cell's bar of that supply (one procedure for every supply: two on an IOVDD bar, one on a VDDL bar); `check_power_grid` on VDD, VSS, IOVDD and VDDL |
| `POST_FILLCELL_TCL` | `apstep_fill.tcl` | no fill in the free site beside a down shifter |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2`, unless your design sets its own | the kit's decap cells fail M1.b |

`make lvs` of the flow fails as installed (the platform has no LVS deck); check the merged
GDS with `flow/openroad/block_check.py` (write_cdl with the kit's and the apstep CDL, the
kit's run_lvs.py --run_mode=deep and run_drc.py, check_power_grid on every supply, OpenSTA at tt and ss),
run with the Python that has `klayout.db` (here `/usr/bin/python3`) and `FLOW_HOME` set to
the flow (default `/opt/orfs/flow`), after the flow's `make` finished:

```
FLOW_HOME=/opt/orfs/flow /usr/bin/python3 $APSTEP_ROOT/flow/openroad/block_check.py \
    --results <WORK_HOME>/results/ihp-sg13g2/<DESIGN_NICKNAME>/base --design <DESIGN_NAME> \
    --out check --json check/check.json
```

It exits 0 when every check passes, 1 when one fails (each printed as `FAIL ...`: a DRC
violation, an LVS mismatch, an unconnected supply, a negative setup or hold slack at tt or
ss, named with its worst path and each level shifter on a failing path), 2 when it could
not decide (the kit's DRC or LVS did not finish: the cause and the log are printed).
The example is `blocks/apstep_edge/`: `make block` (ORFS, Verilog to merged GDS in
`build/block/`), `make block-check`, `make block-report` (`reports/block.md`); tests
`integration.block.*` build it, check it, catch three damaged copies by LVS (an up
shifter's IOVDD or a wide-range shifter's VDDL tied to VDD, A and X swapped) and a missing
VDDL drop by the supply check, and check that its `config.mk` uses this recipe line for line.

## Set-up on a fresh machine

```
make          # build the tools, build every cell the project ships (lab slices, row cells, lab 7's cells, lab 6's segment) from source, check them with the kit's DRC and LVS, print the tables
make test     # the test suite (ctest: unit tests, lab slices, row cells, damaged copies, grader, views, studies, labs 6-7, the block), then the ten longest tests, the count and the stated targets not yet met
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
apstep_lswr_1    0    0                    match  pass
apstep_lswr_2    0    0                    match  pass
```

then the same table for lab 7's two STSCL cells (`labs/lab7_current_mode/cells/`, built in
the row frame and checked the same way), and one line for lab 6's reference pad-ring
segment (`make segment`: the kit DRC against the pads' own markers, the kit LVS in deep
mode):

```
lab 7's cells (labs/lab7_current_mode/cells):
cell              DRC  DRC among kit cells  LVS    result
---------------------------------------------------------
apstep_stscl_buf  0    0                    match  pass
apstep_stscl_dly  0    0                    match  pass

segment             DRC beyond the pads' own markers  LVS    result
-------------------------------------------------------------------
apstep_pad_segment  0                                 match  pass
```

DRC is the kit's `run_drc.py --no_density` with its extra rules (thick-oxide rules
included), counted from its report database; LVS is the kit's `run_lvs.py` against the
lab's hand-written CDL, read from its cross reference.

Every kit DRC and LVS run (the main job, the tests, the grader, the block check, the views,
labs 6 and 7) goes through one runner, `flow/klayout/drc.py` and `lvs.py`:

- KLayout 0.30.8 crashes now and then (signal 11) in a worker thread of the kit's
  sg13g2_maximal deck, whose thread count is the kit's `--density_thr` (default: every CPU).
  The runner passes `--density_thr=1` (`APSTEP_DRC_THREADS` sets another count); see
  `flow/klayout/README.md` for what it costs (`make bench-drc-threads`).
- A run in which KLayout crashed (its crash handler's lines in a log, or death by a signal)
  or hung (no end within `KIT_TIMEOUT`, 900 s in `make`; `APSTEP_KIT_TIMEOUT` elsewhere) gave
  no verdict: it is run again, twice at most (`APSTEP_KIT_RETRIES`). The new log's first
  lines say which attempt it is and why, the earlier logs are kept beside it
  (`kit_drc.log.attempt1`), and the result's JSON lists them under `retried`.
- A run that did not finish writes no result and caches none: `make` keeps
  `X.error.json` beside where `X.json` would be, its table prints the cause (the log's first
  error line) and the log's path, and the next `make` runs it again.

## Stated targets and releases

Every figure an issue states is one row of `reports/targets/<topic>.json` (issue, item,
limit, measured, met, what limits it), written by the script that measures it (`make
cells-report` writes `cells.json`); `make targets` writes `reports/targets.md` from them (a
malformed file stops it, named). `make test` and CI print the rows not yet met after the
pass/fail count, with the ten longest tests before it; a test that is skipped or cannot run
counts as failed. `make release` (`flow/release.py`; `RELEASE_VERSION=X.Y.Z` or the
`VERSION` file) refuses while the list holds a row not met, the work tree has uncommitted
changes or the tag exists; otherwise it tags `vX.Y.Z` and writes
`build/release/apstep-X.Y.Z.tar.gz`: the sources at the tag, LEF, Liberty, Verilog, CDL,
datasheets (when the repository has them) and a `MANIFEST.txt` of them.

## Grading a submission

```
./apstep grade lab1_cross_coupled student.gds              # one submission: exit 0 pass, 1 failed a stage, 2 bad input
./apstep grade lab1_cross_coupled submissions/ -j 4 --csv grades.csv   # a folder, in parallel
./apstep grade --kit lab1_cross_coupled                    # the same bench on the kit's sg13g2_LevelUp
./apstep grade lab6_pad_segment segment.gds                # a pad-ring segment (labs/lab6_pad_segment/README.md)
```

Stages, in order: kit DRC, kit LVS against the lab's hand-written netlist,
Magic extraction with parasitics, ngspice at every corner of the lab's bench on the extracted netlist
(delays, energy, duty cycle, static currents, rails, a thin-oxide voltage
check), each compared with the reference cell and the kit's LevelUp. The
policy is data in `labs/<lab>/grading.json`; the report (Markdown and JSON,
with a layout picture and a waveform plot) lands in `build/grader/`. See
`grader/README.md`.

## Library views

`views/lef/<cell>.lef` and `views/lib/<cell>_<corner>.lib` are committed and
regenerated byte for byte by `make views` (LEF from the C++ core, Liberty
characterized with ngspice on the extracted netlist); the Verilog models are
`labs/<lab>/<cell>.v` and `cells/<cell>/<cell>.v` (`-DUSE_POWER_PINS` or
`-DAPSTEP_POWER_PINS` for the supply ports). The corners are the kit's own, named and
conditioned as its Liberty, in one registry (`flow/corners.json`, read by `flow/kit.py`):

| corner | process | temperature | VDD | IOVDD |
|---|---|---:|---:|---:|
| `typ_1p2V_3p3V_25C` | tt | 25 C | 1.20 V | 3.30 V |
| `slow_1p08V_3p0V_125C` | ss | 125 C | 1.08 V | 3.00 V |
| `fast_1p32V_3p6V_m40C` | ff | -40 C | 1.32 V | 3.60 V |
| `typ_1p5V_3p3V_25C` | tt | 25 C | 1.50 V | 3.30 V |
| `slow_1p35V_3p0V_125C` | ss | 125 C | 1.35 V | 3.00 V |
| `fast_1p65V_3p6V_m40C` | ff | -40 C | 1.65 V | 3.60 V |

Every row cell has Liberty at all six, the lab slices at the three 1.2 V ones; the
benches, the grader's labs and the reports use the short names tt, ss, ff for the
1.2 V typ, slow and fast corners (tt is 25 C, the kit's). Tables are 7 x 7 over the
kit's own indices (input slew 0.0186-2.5074 ns, load 0.001-0.3 pF, capped where the
output transition would pass max_transition; `max_capacitance` then says so), with
`internal_power` per arc and pg pin, leakage per input state, `operating_conditions`
named as the kit's IO library of the corner, and the level-shifter and isolation
attributes OpenSTA reads. A cell with an input supply of its own (VDDL) is a data
entry there, not code. Row cells' LEF is CLASS CORE on SITE CoreSite with the rails
as SHAPE ABUTMENT pins. `make check-views` runs their checks, `make bench-views` times
the whole library's characterization on 2 workers, and `make datasheets` writes
`reports/datasheets/<cell>.md` (function, pins, size, the six corners, minimum VDD,
Monte Carlo spread, the kit counterpart, symbol and layout pictures); see
`flow/views/README.md`. After changing a source, the template or the generator, run
`make views` and commit `views/` with the change.

## Layout of the repository

| folder | what |
|---|---|
| `core/` | the C++17 core: `geom` (layout model), `tech` (kit rule values and layer map, read at run time), `symbolic` (the `.symlay` format), `devices` (MOS and tap generators), `router` (Lee / maze router), `gds` (GDSII writer), `slice` (frames and cell builder), `tools` (`apstep-build`) |
| `templates/` | the cell frames as data: the 80 um slice (`slice80.tmpl`) and the standard-cell row (`row.tmpl`) |
| `cells/` | one folder a library row cell: source, CDL, schematic, Verilog model |
| `labs/` | one folder a lab: symbolic source, schematic, LVS netlist, handout |
| `measure/` | measurements and studies on the tools: one metrics module, the cells report, the VDDL sweep, Monte Carlo, drive sweeps, the up-shifter and wide-range studies (`make cells-report`, `make sweep`, `make montecarlo`, `make shifter-study`, `make widerange-study`) |
| `grader/` | the auto-grader (`./apstep grade`), one module a stage |
| `views/` | committed LEF and Liberty |
| `flow/` | tool glue, one package per tool, imported as `flow.<tool>.<module>`: KLayout Python (`klayout/`: kit DRC and LVS drivers, the pad segment, snapshots), Magic (`magic/`), netgen (`netgen/`), klayout-pex (`kpex/`), SPICE benches (`spice/`: the level-shifter, power-sequencing, device-voltage (`stress.py`), STSCL and HBT current-mode benches, with the kit model errata), view generation and checks (`views/`), OpenROAD (`openroad/`); the kit's description and corner registry (`kit.py`, `corners.json`), coded faults (`errors.py`), one logger per module (`log.py`); the targets list and the release packer (`targets.py`, `release.py`) |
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
