# Lab 8 - a row-cell level shifter on the kit's CoreSite row

> Handout. Labs 1-5 drew level shifters in an 80 um slice above the pad ring. A digital
> block needs them inside its rows instead, beside the kit's own standard cells, placed
> and routed by a flow that knows the cell only by its LEF abstract. In this lab you draw
> a 1.2 V -> 3.3 V up-shifter as a standard-cell row cell. Your cell is measured beside
> the reference, the project library's own `apstep_lsup_1` and the kit's
> `sg13g2_LevelUp`.

## The task

Draw the layout of `apstep_ls_row`, a non-inverting 1.2 V -> 3.3 V level shifter (the
circuit below, the schematic `cells/apstep_ls_row/apstep_ls_row.sch` and its netlist
`apstep_ls_row.cdl`), as a row cell two CoreSite rows high that abuts the kit's
`sg13g2_stdcell` cells on both sides and under and over rows of either orientation, and
that matches the lab's LEF abstract (`cells/apstep_ls_row/apstep_ls_row.lef`). Hand in
its GDS. The grader checks it with the kit's DRC alone and in a row among the kit's
cells, checks its wells against the neighbours' and its outline and pins against the
LEF, runs the kit's LVS, extracts it and simulates it, and compares its delay, energy
and area with the reference's (graded), with `apstep_lsup_1` and with the kit's
`sg13g2_LevelUp` (shown beside).

## What to draw

* One top cell `apstep_ls_row`, nothing else at the top, with every device of
  `apstep_ls_row.cdl` (models, W, L): a thin-oxide input inverter on VDD, two thick-oxide
  pull-downs and two thick-oxide cross-coupled PMOS on IOVDD. X is the latch node.
* **The frame**: the kit's site is `CoreSite`, 0.48 x 3.78 um. The outline (prBoundary,
  189/4) starts at (0, 0), is a whole number of sites wide and two rows (7.56 um) high.
  The reference is 22 sites (10.56 um); the LEF says that size, so the cell must be it.
* **The rails**, as the kit's cells draw them: Metal1, 0.44 um wide, centred on each row
  edge, from edge to edge: VSS at y = 0 and 7.56 um, VDD at y = 3.78 um. Each rail is a
  pin (Metal1.pin 8/2 under the full rail, a Metal1.text 8/25 label with its name).
* **The pins A, X (Metal1) and IOVDD (Metal2)** exactly where the LEF puts them: a pin
  shape (`<metal>/2`) of the LEF's rectangle, with the pin's name as a `<metal>/25` label
  inside it, over the wire of that net.
* **The wells**: a kit neighbour's VDD NWell reaches 0.30 um past its side edge into your
  cell and 2.19 um from the VDD rail into each row (the row frame `templates/row.tmpl`,
  `nwell_band`); your IOVDD well keeps NW.b1 = 1.80 um from all of that, and from your
  own VDD well. Thick-oxide N+ Activ keeps NW.d1 = 0.62 um from every NWell.
* **ThickGateOx** over every 3.3 V device, kept TGO.d from the side edges (the kit's
  cells draw none: yours must not reach theirs) and TGO.b / TGO.d from the thin inverter.
* Draw it however you like: by hand in KLayout, or as a symbolic source built by the
  project's generator (`build/cmake/apstep-build SOURCE.symlay --templates templates
  --gds OUT.gds`); `cells/apstep_ls_row/apstep_ls_row.symlay` is the reference's source.

## The pins

<!-- BEGIN pins: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
| pin | what it is |
|---|---|
| `A` | input, 1.2 V domain (Metal1, as the LEF places it) |
| `X` | output, 3.3 V domain, non-inverting (Metal1, as the LEF places it) |
| `VDD` | 1.2 V core supply: the Metal1 rail in the middle of the cell (y = 3.78 um) |
| `IOVDD` | 3.3 V I/O supply: a Metal2 pin inside the cell, as the LEF places it |
| `VSS` | ground: the Metal1 rails at the bottom and top edges (y = 0 and 7.56 um) |

A pin is a text label with exactly the pin's name on the text layer of the metal it sits on (`<metal>/25`, e.g. Metal2 10/25), over a wire of that net; LVS compares the labels with the schematic's pins (`cells/apstep_ls_row/apstep_ls_row.cdl`).
<!-- END pins -->

## Pass criteria

Stage by stage; a failed stage stops the later ones (points and corners in the next
section).

1. **Input**: a readable GDSII file whose only top cell is `apstep_ls_row` and is not
   empty.
2. **DRC**: the kit's `run_drc.py` with its extra rules, no density rules, on your cell:
   **0 violations**. The same stage checks that the cell **abuts the kit's cells**:
   * its outline at (0, 0), a whole number of sites wide;
   * a row arrangement (`flow/klayout/row_abutment.py`): four copies, one mirrored, between
     `sg13g2_inv_1` and `sg13g2_nand2_1`, under and over full rows of kit cells, upright
     and flipped, checked by the same kit DRC: no violation the cell alone does not have
     (a rail that stops short of the edge: M1.b against the neighbour's rail)
     [APS-ABT-013];
   * every NWell of another net than VDD keeps NW.b1 from where a neighbour's VDD well may
     be [APS-ABT-014] (measured: the kit's DRC of the row arrangement passes an IOVDD well
     0.9 um from the neighbour's VDD well, so the grader checks this on your cell);
   * it **matches the lab's LEF**: SIZE and SITE, the rails, and every pin rectangle of the
     LEF a labelled pin shape of your cell and the other way round, the pin directions
     those of the schematic [APS-ABT-020].
3. **LVS**: the kit's `run_lvs.py` against `apstep_ls_row.cdl`: **match** (a device
   without ThickGateOx is an `sg13_lv_*` device where the schematic says `sg13_hv_*`).
4. **Extraction**: Magic, `ext2spice lvs` + `ext2spice cthresh 0` (all parasitic
   capacitances, no resistances).
5. **Simulation**: `flow/spice/ls_bench.py` on the extracted netlist at every graded
   corner: X switches on every input edge with both delays below a quarter period and
   reaches both rails within 5 % of IOVDD; then `thick_oxide_on_3v3_side`: any
   `sg13_lv_*` device above 1.2 V x 1.1 between two terminals fails the stage.

The report's measurement table puts your cell beside the reference, the library's
`apstep_lsup_1` (built from `cells/apstep_lsup_1/` when you grade, so a redesign of it is
what you are compared with) and the kit's `sg13g2_LevelUp`: delays, edges, energies,
static currents and the area (the outline: prBoundary, else the drawn extent).

## Graded corners and points

<!-- BEGIN grading policy: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
**100 points in all**: 50 for the stages passed, 50 for performance against the reference cell (measured on the same bench, in the same conditions).

| corner | temperature | VDD | IOVDD | your cell must work here | performance points here |
|---|---|---|---|---|---:|
| tt | 25 C | 1.20 V | 3.30 V | yes | 38 |
| ss | 125 C | 1.08 V | 3.00 V | yes | 12 |
| ff | -40 C | 1.32 V | 3.60 V | yes | 0 |

Load 10 fF on X, input edges 50 ps (10-90 %), period 20 ns. A cell that fails at **any** of these corners (X does not switch on every edge, misses a rail by more than 5 % of IOVDD, or a delay exceeds a quarter period) fails the simulation stage: that costs the stage's 15 points and all 50 performance points, at whichever corner it failed.

The simulation stage also runs the check `thick_oxide_on_3v3_side` (a thin-oxide device, sg13_lv_nmos or sg13_lv_pmos, that sees more than 1.32 V = 1.2 V x 1.10 between any two terminals fails the stage).

| stage | points | a failure here |
|---|---:|---|
| input | 0 | the file is not graded (exit 2); fix it and submit again |
| drc | 10 | stops the grading: later stages earn nothing |
| lvs | 20 | stops the grading: later stages earn nothing |
| extraction | 5 | stops the grading: later stages earn nothing |
| simulation | 15 | stops the grading: later stages earn nothing |

| performance metric | corner | points | full points | no points |
|---|---|---:|---|---|
| delay A->X, rising X (50 %) | tt | 6 | yours / reference <= 1.10 | >= 2.00 |
| delay A->X, falling X (50 %) | tt | 6 | yours / reference <= 1.10 | >= 2.00 |
| delay A->X, rising X (50 %) | ss | 5 | yours / reference <= 1.10 | >= 2.00 |
| delay A->X, falling X (50 %) | ss | 5 | yours / reference <= 1.10 | >= 2.00 |
| energy per rising X, both supplies | tt | 5 | yours / reference <= 1.10 | >= 1.60 |
| energy per falling X, both supplies | tt | 5 | yours / reference <= 1.10 | >= 1.60 |
| static current from VDD, A=0 | tt | 2 | yours / reference <= 1.50 (below 1 nA counted as 1 nA) | >= 10.00 |
| static current from VDD, A=1 | tt | 2 | yours / reference <= 1.50 (below 1 nA counted as 1 nA) | >= 10.00 |
| static current from IOVDD, A=0 | tt | 2 | yours / reference <= 1.50 (below 1 nA counted as 1 nA) | >= 10.00 |
| static current from IOVDD, A=1 | tt | 2 | yours / reference <= 1.50 (below 1 nA counted as 1 nA) | >= 10.00 |
| X duty cycle (input 50 %) | tt | 2 | within 0.02 of 0.5 | 0.10 or more off |
| X duty cycle (input 50 %) | ss | 2 | within 0.02 of 0.5 | 0.10 or more off |
| cell area (outline: prBoundary, else extent) | tt | 6 | yours / reference <= 1.00 | >= 1.50 |

Points are linear between full and none; performance points only when the simulation stage passed. The kit's `sg13g2_LevelUp` is measured on the same bench and shown beside yours, not graded against.

## How to submit

Hand in one GDSII file (`.gds`, not OASIS, not gzipped) whose only top cell is `apstep_ls_row`. To grade it yourself, exactly as the course does, from the repository's top folder:

```
./apstep grade lab8_row_shifter apstep_ls_row.gds
```

Exit status 0: every stage passed; 1: a stage failed (the report says which and why); 2: the file could not be graded (unreadable, truncated, empty, another top cell: the message says which, with a code such as `[APS-INP-004]`). A folder of files is graded as a batch: `./apstep grade lab8_row_shifter submissions/ -j 4 --csv grades.csv`.

## Where the grade and pictures land

In `build/grader/lab8_row_shifter/<your file's name>/` (or `--out DIR`):

| file | what |
|---|---|
| `report.md` | the grade, each stage with what to fix, the measurements beside the reference's, the points item by item |
| `grade.json` | everything in the report, for scripts |
| `layout.png` | your cell zoomed to its devices, with a scale bar, the kit's layer legend and the pin names; every DRC marker in a red frame numbered as the report lists the rules; after an LVS failure the nets the report names, in colour, and the devices it places, framed |
| `drc.lyrdb` | the kit DRC's markers: `klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp submitted.gds -m drc.lyrdb` opens them in KLayout's marker browser |
| `waveform.png` | X of your cell against the reference's and the kit's, tt corner |
| `submitted.gds` | the bytes that were graded (your own file is never written to) |

A second grade into the same folder keeps the first as `report.md.~1~`, `grade.json.~1~`, `layout.~1~.png`, `drc.lyrdb.~1~`.

## A reference to try the grader on

The lab's reference layout, built from its own source in `labs/lab8_row_shifter` by the project's generator, passes every stage:

```
./apstep grade lab8_row_shifter --reference-gds try.gds
./apstep grade lab8_row_shifter try.gds
```

Damage a copy to see the grader find the fault, e.g. a Metal1 gap below the rule (`/usr/bin/python3 tests/cases/damage/spacing_cut.py try.gds bad.gds --cell apstep_ls_row --layer Metal1`) or a pin label removed (`tests/cases/damage/label_remove.py ... --label X`).

<!-- END grading policy -->

## What you learn

* What a row cell owes its neighbours: the site grid, the rails, the wells and implants
  the kit's cells draw up to their edges, and why a 3.3 V well needs room that a 1.2 V
  cell never does (NW.b1 = 1.80 um against the kit cells' VDD wells, which reach past
  their own edges).
* What a placer and router know of a cell: its LEF abstract. A pin 1 um away from where
  the LEF says is a pin the router never reaches, whatever LVS says.
* The cost of an up-shifter in a row: area against the kit's I/O-ring `sg13g2_LevelUp`
  (about 95 um^2 of drawn extent, not a row cell at all) and the library's
  `apstep_lsup_1`; and what an output inverter buys (X is the latch node here, loaded by
  the next cell and the cross-coupled gate; `apstep_lsup_1` drives X from an inverter).

## The circuit

Pins, in this order: `A X VDD IOVDD VSS`. `X` follows `A` (non-inverting). It is lab 1's
cross-coupled circuit, sized to fit a row:

| device | model | W / L (um) | role |
|---|---|---|---|
| MNL, MPL | sg13_lv_nmos, sg13_lv_pmos | 0.50 / 0.13, 0.60 / 0.13 | input inverter on VDD: AB |
| MN1, MN2 | sg13_hv_nmos | 2.0 / 0.45 | pull-downs of XB (gate A) and X (gate AB) |
| MP1, MP2 | sg13_hv_pmos | 0.30 / 0.40 | cross-coupled pair on IOVDD |

Why these sizes: a row is 3.78 um, so a pull-down finger of about 2 um is what one row
holds beside its contacts; the latch flips when the pull-downs overpower the PMOS at
1.08 V gate drive (ss), hence the narrowest HV PMOS (0.30 um, the kit's minimum) and
W_N / W_P = 6.7 (lab 1: 12 with 0.5 um PMOS). Schematic level
(`python3 -m flow.spice.ls_bench labs/lab8_row_shifter/cells/apstep_ls_row/apstep_ls_row.spice
--subckt apstep_ls_row --corner tt`, from the repository's root): tt 431 / 405 ps, ss 963 /
1112 ps, ff 277 / 194 ps (rise / fall, 10 fF).

## The reference and its floorplan

`cells/apstep_ls_row/apstep_ls_row.symlay`, 22 sites x 2 rows, left to right: the thin
input inverter (its VDD well along the middle rail, from the left edge), the thick NMOS
MN1 (lower row) and MN2 (upper row), the IOVDD well with MP1, its tie and MP2 (the VDD
rail crosses it on Metal1), the IOVDD (Metal2) and X (Metal1) pins. 22 sites and not 21:
at 21 the IOVDD well comes 1.57 um from the right neighbour's VDD band, below NW.b1. The
kit's DRC passes it alone and in the row arrangement, LVS matches.

The LEF (`apstep_ls_row.lef`) is the project's LEF writer's abstract of the reference
(`build/cmake/apstep-views cells/apstep_ls_row/apstep_ls_row.symlay --templates templates
--lef OUT.lef`, from the repository's top folder with this folder's path; CLASS CORE, SITE
CoreSite, SYMMETRY X Y, rails SHAPE ABUTMENT, IOVDD USE POWER); `integration.lab8`
checks that the committed file is what the writer makes.

## Files

* `cells/apstep_ls_row/apstep_ls_row.symlay` - symbolic source of the reference (built by
  `apstep-build`, template `row`).
* `cells/apstep_ls_row/apstep_ls_row.cdl` - hand-written LVS netlist.
* `cells/apstep_ls_row/apstep_ls_row.spice` - the same circuit for ngspice (X lines).
* `cells/apstep_ls_row/apstep_ls_row.sch` / `.sym` - xschem schematic (kit symbols) and
  symbol; `xschem -n -s -q -x` netlists it equal to the CDL
  (`flow/spice/compare_netlists.py`).
* `cells/apstep_ls_row/apstep_ls_row.lef` - the LEF abstract your cell must match.
* `grading.json` - the grader's data (cell, pins, bench, the row frame and the LEF, the
  library cell shown beside, points).

## Measured results (generated)

<!-- BEGIN measured results: generated by `make reports` (grader/labs_report.py); do not edit -->

The reference cell `apstep_ls_row` as the grader measures it (and grades every submission against it): kit DRC and LVS pass, Magic extraction with all parasitic C, `ls_bench.py` at tt 25 C 1.20/3.30 V, ss 125 C 1.08/3.00 V, ff -40 C 1.32/3.60 V; 10 fF load, 50 ps edges, 20 ns period. Regenerate with `make reports` (summary of all labs: `reports/labs.md`).

| corner | tpd rise | tpd fall | tr / tf (X) | duty X | E rise X | E fall X | I static VDD (A=0 / A=1) | I static IOVDD (A=0 / A=1) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 634 ps | 521 ps | 682 / 744 ps | 49.4 % | 291 fJ | 214 fJ | 19 pA / 27 pA | 0 pA / 0 pA |
| ss | 1539 ps | 1589 ps | 1272 / 2046 ps | 50.3 % | 289 fJ | 229 fJ | 71 pA / 231 pA | 28 pA / 28 pA |
| ff | 385 ps | 242 ps | 459 / 340 ps | 49.3 % | 326 fJ | 212 fJ | 29 pA / 16 pA | 1 pA / 1 pA |
| tt (kit `sg13g2_LevelUp`) | 659 ps | 779 ps | 243 / 236 ps | 50.6 % | 549 fJ | 442 fJ | 170 pA / 154 pA | 1 pA / 1 pA |
| ss (kit `sg13g2_LevelUp`) | 1684 ps | 1612 ps | 468 / 362 ps | 49.6 % | 561 fJ | 378 fJ | 713 pA / 1.8 nA | 92 pA / 41 pA |
| ff (kit `sg13g2_LevelUp`) | 332 ps | 498 ps | 138 / 176 ps | 50.8 % | 578 fJ | 564 fJ | 261 pA / 63 pA | 7 pA / 1 pA |

Area: outline 10.56 x 7.56 um = 80 um^2; drawn devices (Activ of the transistors) 7.2 um^2; the kit's cell: 4.75 x 20.04 um, devices 16.9 um^2.
Checks: thick_oxide_on_3v3_side passed.

<!-- END measured results -->
