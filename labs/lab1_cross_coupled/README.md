# Lab 1 - The cross-coupled level shifter

> Handout. The circuit and the sizes are final. The **schematic-level** table
> was made with the project bench (`flow/spice/ls_bench.py`) and has no wiring
> parasitics. The **post-layout** numbers of the reference, which the grader
> compares your cell with, are in the generated section at the end.

## The task

Draw the layout of `apstep_ls_cc6t`, the circuit of this lab (its circuit section below, the
schematic `apstep_ls_cc6t.sch` and its netlist `apstep_ls_cc6t.cdl`), as one slice of the `slice80`
template: 80 x 18 um, the pad pitch of the kit's `sg13g2_io` ring, so that slices of
every lab sit side by side above a row of pads. Hand in its GDS. The grader checks it
with the kit's own DRC and LVS, extracts it with its parasitic capacitances,
simulates it, and compares it with the reference cell, which was drawn to the same
rules. Placement and routing are yours; the devices, their sizes and their connections
are the schematic's.

## What to draw

* One top cell named `apstep_ls_cc6t` (`--cell NAME` grades another name), nothing else at
  the top: a second top cell would never be checked, so the grader refuses it.
* Every device of `apstep_ls_cc6t.cdl` with its model, W, L and fingers (LVS compares models,
  W and L; see "Sizes" below for why they are what they are). Thick-oxide devices
  (`sg13_hv_*`: gate under ThickGateOx) wherever a terminal sees 3.3 V, thin ones
  (`sg13_lv_*`) only where all four terminals stay between VSS and VDD.
* The template's rails from edge to edge and the pins on their tracks (below), so
  that the slice abuts its neighbours.
* Draw it however you like: by hand in KLayout with the kit's technology, or as a
  symbolic source built by the project's generator (`build/cmake/apstep-build
  SOURCE.symlay --templates templates --gds OUT.gds`); `apstep_ls_cc6t.symlay` is the
  reference's source and may be your starting point.

### The template numbers you must respect

`templates/slice80.tmpl` (see `docs/slice-template.md`); `apstep-build
SOURCE.symlay --templates templates --gds OUT.gds --template-report` prints
them.

| number | value |
|---|---|
| slice | 80.0 x 18.0 um (the sg13g2_io pad pitch), routing grid 0.5 um (160 columns x 36 rows) |
| routing layers | Metal1 horizontal, Metal2 vertical, Metal3 horizontal |
| keep-out | 2.0 um at each side edge: only the rails reach the edges |
| VSS rail | Metal1, y 0.5-1.5 um centre lines (rows 1-3), full width |
| VDD rail (1.2 V) | Metal1, y 8.0-9.0 um (rows 16-18), full width |
| IOVDD rail (3.3 V) | Metal3, y 16.0-17.0 um (rows 32-34), full width |
| thick-oxide edge | y = 9.5 um: ThickGateOx covers the full width above it. Thick-oxide (`sg13_hv_*`) devices above it (TGO_c 0.34 um), thin ones below it |
| input track `in` | Metal2, x = 32.0 um (column 64), from the bottom edge, 2.5 um long: pin A |
| output track `out` | Metal2, x = 48.0 um (column 96), from the top edge, 2.5 um long: pin X |

Kit rules this lab runs into: the NWell of a thick-oxide PMOS needs an enclosure
of NW_c1 = 0.62 um; the 1.2 V NWell (MP0, tied to VDD) and the IOVDD NWell
(MP1/MP2) are different nets and must be NW_b1 = 1.8 um apart. The rails are
drawn from x = 0 to x = 80 um exactly so that they continue across every shared
edge of a row of slices.

## The pins

<!-- BEGIN pins: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
| pin | what it is |
|---|---|
| `A` | input, 1.2 V domain |
| `X` | output, 3.3 V domain, non-inverting |
| `VDD` | 1.2 V core supply |
| `IOVDD` | 3.3 V I/O supply |
| `VSS` | ground |

A pin is a text label with exactly the pin's name on the text layer of the metal it sits on (`<metal>/25`, e.g. Metal2 10/25), over a wire of that net; LVS compares the labels with the schematic's pins (`apstep_ls_cc6t.cdl`).
<!-- END pins -->

## Pass criteria

Stage by stage; a failed stage stops the later ones (the points and corners are in the
next section).

1. **Input**: a readable GDSII file whose only top cell is `apstep_ls_cc6t` and is not empty.
2. **DRC**: the kit's `run_drc.py` with its extra rules (thick oxide TGO.*, Gat.a3/a4,
   NW.c1 ...), no density rules, on your cell: **0 violations**. The same stage checks
   that the slice **abuts**: its bounding box is exactly 80.0 um wide, the template's
   rails (VSS and VDD on Metal1, IOVDD on Metal3) reach both side edges, and a row of 4
   copies of your cell at x = 0, 80, 160, 240 um, checked by the same kit DRC, has no
   violation that the cell alone does not have (e.g. a rail stopping 0.1 um short of
   the edge: M1.b against the neighbour's rail, reported next to the shared edge).
3. **LVS**: the kit's `run_lvs.py` against `apstep_ls_cc6t.cdl`: **match** (devices, models,
   W, L, nets and the pin labels).
4. **Extraction**: Magic, `ext2spice lvs` + `ext2spice cthresh 0` (all parasitic
   capacitances, no resistances), on a flattened copy.
5. **Simulation**: `flow/spice/ls_bench.py` on the extracted netlist at every graded
   corner: X switches on every input edge with both delays below a quarter period and
   reaches both rails within 5 % of IOVDD (DC sweeps and the settled transient). Then
   the check `thick_oxide_on_3v3_side`: from the extracted netlist and one more
   transient, each transistor's largest |Vgs|, |Vgd|, |Vds|; any `sg13_lv_*` device
   above 1.2 V x 1.1 fails the stage, whatever its name.

## Graded corners and points

<!-- BEGIN grading policy: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
**100 points in all**: 50 for the stages passed, 50 for performance against the reference cell (measured on the same bench, in the same conditions).

| corner | temperature | VDD | IOVDD | your cell must work here | performance points here |
|---|---|---|---|---|---:|
| tt | 25 C | 1.20 V | 3.30 V | yes | 35 |
| ss | 125 C | 1.08 V | 3.00 V | yes | 15 |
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
| delay A->X, rising X (50 %) | tt | 7 | yours / reference <= 1.10 | >= 2.00 |
| delay A->X, falling X (50 %) | tt | 7 | yours / reference <= 1.10 | >= 2.00 |
| delay A->X, rising X (50 %) | ss | 6 | yours / reference <= 1.10 | >= 2.00 |
| delay A->X, falling X (50 %) | ss | 6 | yours / reference <= 1.10 | >= 2.00 |
| energy per rising X, both supplies | tt | 5 | yours / reference <= 1.10 | >= 1.60 |
| energy per falling X, both supplies | tt | 5 | yours / reference <= 1.10 | >= 1.60 |
| static current from VDD, A=0 | tt | 2 | yours / reference <= 1.50 (below 1 nA counted as 1 nA) | >= 10.00 |
| static current from VDD, A=1 | tt | 2 | yours / reference <= 1.50 (below 1 nA counted as 1 nA) | >= 10.00 |
| static current from IOVDD, A=0 | tt | 2 | yours / reference <= 1.50 (below 1 nA counted as 1 nA) | >= 10.00 |
| static current from IOVDD, A=1 | tt | 2 | yours / reference <= 1.50 (below 1 nA counted as 1 nA) | >= 10.00 |
| X duty cycle (input 50 %) | tt | 3 | within 0.02 of 0.5 | 0.10 or more off |
| X duty cycle (input 50 %) | ss | 3 | within 0.02 of 0.5 | 0.10 or more off |

Points are linear between full and none; performance points only when the simulation stage passed. The kit's `sg13g2_LevelUp` is measured on the same bench and shown beside yours, not graded against.

## How to submit

Hand in one GDSII file (`.gds`, not OASIS, not gzipped) whose only top cell is `apstep_ls_cc6t`. To grade it yourself, exactly as the course does, from the repository's top folder:

```
./apstep grade lab1_cross_coupled apstep_ls_cc6t.gds
```

Exit status 0: every stage passed; 1: a stage failed (the report says which and why); 2: the file could not be graded (unreadable, truncated, empty, another top cell: the message says which, with a code such as `[APS-INP-004]`). A folder of files is graded as a batch: `./apstep grade lab1_cross_coupled submissions/ -j 4 --csv grades.csv`.

## Where the grade and pictures land

In `build/grader/lab1_cross_coupled/<your file's name>/` (or `--out DIR`):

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

The lab's reference layout, built from its own source in `labs/lab1_cross_coupled` by the project's generator, passes every stage:

```
./apstep grade lab1_cross_coupled --reference-gds try.gds
./apstep grade lab1_cross_coupled try.gds
```

Damage a copy to see the grader find the fault, e.g. a Metal1 gap below the rule (`/usr/bin/python3 tests/cases/damage/spacing_cut.py try.gds bad.gds --cell apstep_ls_cc6t --layer Metal1`) or a pin label removed (`tests/cases/damage/label_remove.py ... --label X`).

<!-- END grading policy -->

## What you learn

`apstep_ls_cc6t` moves a logic signal from the 1.2 V core domain (VDD) to the
3.3 V I/O domain (IOVDD). It is the conventional six-transistor cross-coupled
up-shifter, the starting point of every later lab. After this lab you can:

* explain how a cross-coupled PMOS pair turns a 1.2 V input swing into a full
  3.3 V swing with no static current;
* explain **contention**: why the 1.2 V-driven pull-downs have to overpower the
  PMOS, and size the cell so that they do in every corner;
* tell which devices need thick oxide (`sg13_hv_*`) and which may be thin
  (`sg13_lv_*`), and why the grader checks this from voltages, not from names;
* lay out a cell in the `slice80` template so that it passes the kit's DRC and
  LVS, abuts its neighbours, and is graded against the reference.

## The circuit

```
        VDD                      IOVDD ----+--------------+
         |                                 |              |
       [MP0]                   X ---|[MP1]      [MP2]|--- XB
   A --+   +-- AB                          |              |
       [MN0]                               XB             X ---> X (output)
         |                                 |              |
        VSS                     A ---|[MN1]      [MN2]|--- AB
                                           |              |
                                          VSS            VSS
```

Pins, in this order: `A X VDD IOVDD VSS`. `X` follows `A` (non-inverting):
A = 1 turns MN2 off (AB = 0) and MN1 on, XB falls, MP2 turns on and pulls X to
IOVDD.

* **MN0/MP0** (thin oxide, `sg13_lv_*`, VDD domain): the input inverter. It
  makes `AB`, the inverse of `A`, so the two pull-downs get complementary
  1.2 V gate signals.
* **MN1/MN2** (thick oxide, `sg13_hv_nmos`): the pull-downs. They pull `XB` or
  `X` to ground.
* **MP1/MP2** (thick oxide, `sg13_hv_pmos`): the cross-coupled loads. The side
  that is pulled low turns on the PMOS of the other side, which pulls that side
  up to IOVDD and turns its own PMOS off. Once the cell has switched, one
  branch has its NMOS off and the other its PMOS off, so no static current
  flows.

**Why the pull-downs must win.** When `A` rises, MN1 has to pull `XB` down
while MP1 is still fully on (its gate `X` is at 0 V, so |Vgs| = 3.3 V). MN1
only gets Vgs = 1.2 V (1.08 V in the slow corner), which is close to the
thick-oxide threshold voltage. Until XB falls below the switching point of the
other side, nothing helps MN1: MP2 does not turn on and MP1 does not turn off.
So the NMOS must be much stronger than the PMOS, or the latch never flips. But
the same weak PMOS is also what charges the output load, so making it too weak
makes the rising edge slow. This trade-off sets the sizes below.

**Why thick oxide on the 3.3 V side.** A thin-oxide (`sg13_lv_*`) device is
rated for 1.2 V between its terminals. MP1/MP2 have their source and bulk on
IOVDD and their gate and drain on X/XB, which swing 0 to 3.3 V. MN1/MN2 have
gates that only ever see 1.2 V, but their drains see 3.3 V, so |Vgd| and |Vds|
reach 3.3 V. All four must be `sg13_hv_*` devices. Only MN0/MP0, whose four
terminals all stay between VSS and VDD, may be thin oxide. In the layout this
means: the 3.3 V devices stand above the thick-oxide edge of the template
(under ThickGateOx), the thin ones below it.

## Sizes

| Device   | Model          | W total | fingers x Wf | L       | Role              |
|----------|----------------|---------|--------------|---------|-------------------|
| MN0      | sg13_lv_nmos   | 1.0 um  | 1 x 1.0 um   | 0.13 um | input inverter    |
| MP0      | sg13_lv_pmos   | 2.0 um  | 1 x 2.0 um   | 0.13 um | input inverter    |
| MN1, MN2 | sg13_hv_nmos   | 6.0 um  | 2 x 3.0 um   | 0.45 um | pull-downs        |
| MP1, MP2 | sg13_hv_pmos   | 0.5 um  | 1 x 0.5 um   | 0.40 um | cross-coupled pair |

Why these sizes (sweep: `sizing_sweep.py`, W_N 1 to 8 um, W_P 0.3 to 2 um):

* **Minimum lengths everywhere.** All lengths are the minimum the layout
  generator allows for each device type (hv NMOS 0.45, hv PMOS 0.40,
  lv 0.13 um). The pull-downs need all the drive they can get. The PMOS are
  made weak by keeping them narrow, not by making them longer: a longer PMOS
  adds gate load on X/XB and gains nothing.
* **W_N / W_P = 12.** With W_N = 1 um the cell fails even at tt once
  W_P >= 0.5 um. With W_N = 4 um it fails at ss once W_P = 1.2 um. At
  6 / 0.5 the latch still flips in a stress point beyond the required
  corners: sf models, VDD = 1.08 V, IOVDD = 3.6 V, at -40 C and at 125 C.
  It also keeps working down to about VDD = 0.9 V at nominal IOVDD in tt,
  ss, sf and fs (1.0 V for sf with IOVDD = 3.6 V).
* **W_P = 0.5 um balances the two edges.** The rising edge of X is set by the
  0.5 um PMOS charging 10 fF; the falling edge by MN2 against that PMOS.
  0.3 um makes the rise slower (tt 411 ps), and 0.7 to 0.8 um loses contention
  margin (the ss delays roughly double at W_N = 4 um). A wider W_N (8 um)
  helps only a little and costs area.
* **6 um as 2 x 3.0 um.** This fits the generator limit of Wf <= 4.0 um and
  gives a compact, symmetric pull-down.
* **The input inverter** (1.0/2.0 um) drives only the gate of MN2. Doubling it
  gains only about 20 ps of tpd fall at tt.

## Schematic-level results (pre-layout)

Bench: `flow/spice/ls_bench.py` (ngspice 45, kit PSP models).
Conditions: 10 fF load on X, ideal input source with a 50 ps 10-90 % edge,
50 % duty at 50 MHz (20 ns period). Delays are measured from A at 50 % of
VDD to X at 50 % of IOVDD.

| Corner | Conditions           | tpd rise | tpd fall | tr / tf (X, 10-90 %) | duty X | E per rising X | E per falling X | I static VDD (A=0 / A=1) | I static IOVDD |
|--------|----------------------|---------:|---------:|---------------------:|-------:|--------:|--------:|----------------:|------:|
| tt     | 27 C, 1.20 / 3.30 V  | 297 ps   | 157 ps   | 388 / 189 ps         | 49.3 % | 245 fJ  | 150 fJ  | 60 / 80 pA      | 1 pA  |
| ss     | 125 C, 1.08 / 3.00 V | 508 ps   | 329 ps   | 633 / 457 ps         | 49.1 % | 211 fJ  | 138 fJ  | 187 / 765 pA    | 63 pA |
| ff     | -40 C, 1.32 / 3.60 V | 201 ps   | 91 ps    | 263 / 92 ps          | 49.4 % | 288 fJ  | 166 fJ  | 104 / 32 pA     | 1 pA  |

* The energies are the sum from both supplies, counted over the half period
  after the input edge. They include the load: C·IOVDD² = 109 fJ at tt for
  each rising X. Almost all of the energy comes from IOVDD. The VDD part is
  about 28 fJ on a falling X and about -2 fJ on a rising X: the ideal input
  source pushes charge back into VDD through the gate of MP0.
* X reaches both rails, within 5 % of them, in every corner, in both the
  DC and the transient checks.
* For comparison, the kit's own `sg13g2_LevelUp` on the same bench at tt:
  544 / 634 ps. It has a 0.3/0.45 PMOS latch, 1.9 um pull-downs and an output
  inverter.

Reproduce:

```
python3 -m flow.spice.ls_bench labs/lab1_cross_coupled/apstep_ls_cc6t.spice \
        --subckt apstep_ls_cc6t --corner tt      # or ss, ff; --json for JSON
```

## Files

* `apstep_ls_cc6t.symlay` - symbolic source of the reference layout (built by
  `apstep-build`).
* `apstep_ls_cc6t.sch` / `.sym` - xschem schematic (kit symbols) and symbol.
* `apstep_ls_cc6t.cdl` - hand-written LVS reference for the kit's KLayout LVS.
* `apstep_ls_cc6t.spice` - the same circuit for ngspice (kit devices are
  subckts, so X lines).
* `grading.json` - the grader's data for this lab (cell, CDL, pins, bench,
  points).
* `sizing_sweep.py` - the sizing sweep behind the table.

## Note for layout: multi-finger devices and LVS

The kit's LVS (`libs.tech/klayout/tech/lvs`) reads an M line's `W` times `m`
and `L`; it does not compare `ng`. By default it runs `netlist.simplify`,
which merges parallel devices with the same model, L and nets by adding
their widths. The two 3.0 um gate stripes of MN1 are therefore extracted as
two devices and merged into one 6.0 um device, which matches
`w=6.0u ng=2` in the CDL. Widths must match exactly: 2 x 2.995 um against
6.0 um fails, as does any stripe drawn without ThickGateOx (it turns into
an lv device).

## Measured results (generated)

<!-- BEGIN measured results: generated by `make reports` (grader/labs_report.py); do not edit -->

The reference cell `apstep_ls_cc6t` as the grader measures it (and grades every submission against it): kit DRC and LVS pass, Magic extraction with all parasitic C, `ls_bench.py` at tt 25 C 1.20/3.30 V, ss 125 C 1.08/3.00 V, ff -40 C 1.32/3.60 V; 10 fF load, 50 ps edges, 20 ns period. Regenerate with `make reports` (summary of all labs: `reports/labs.md`).

| corner | tpd rise | tpd fall | tr / tf (X) | duty X | E rise X | E fall X | I static VDD (A=0 / A=1) | I static IOVDD (A=0 / A=1) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 398 ps | 205 ps | 511 / 253 ps | 49.0 % | 322 fJ | 242 fJ | 57 pA / 72 pA | 1 pA / 1 pA |
| ss | 707 ps | 439 ps | 839 / 635 ps | 48.7 % | 282 fJ | 223 fJ | 187 pA / 765 pA | 63 pA / 63 pA |
| ff | 265 ps | 116 ps | 347 / 122 ps | 49.3 % | 374 fJ | 267 fJ | 104 pA / 32 pA | 1 pA / 1 pA |
| tt (kit `sg13g2_LevelUp`) | 659 ps | 779 ps | 243 / 236 ps | 50.6 % | 549 fJ | 442 fJ | 170 pA / 154 pA | 1 pA / 1 pA |
| ss (kit `sg13g2_LevelUp`) | 1684 ps | 1612 ps | 468 / 362 ps | 49.6 % | 561 fJ | 378 fJ | 713 pA / 1.8 nA | 92 pA / 41 pA |
| ff (kit `sg13g2_LevelUp`) | 332 ps | 498 ps | 138 / 176 ps | 50.8 % | 578 fJ | 564 fJ | 261 pA / 63 pA | 7 pA / 1 pA |

Area: slice 80.00 x 18.00 um = 1440 um^2; drawn devices (Activ of the transistors) 19.0 um^2; the kit's cell: 4.75 x 20.04 um, devices 16.9 um^2.
Checks: thick_oxide_on_3v3_side passed.

<!-- END measured results -->
