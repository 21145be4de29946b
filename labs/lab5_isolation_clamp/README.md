# Lab 5 - the isolation-clamped level shifter

> Handout. Pre-layout numbers are schematic-level (no wiring parasitics).
> The post-layout numbers come from the reference layout extracted with Magic.
> Post-layout numbers for **your** layout are filled in by the grader.

## The task

Draw the layout of `apstep_ls_iso`, the circuit of this lab (its circuit section below, the
schematic `apstep_ls_iso.sch` and its netlist `apstep_ls_iso.cdl`), as one slice of the `slice80`
template: 80 x 18 um, the pad pitch of the kit's `sg13g2_io` ring, so that slices of
every lab sit side by side above a row of pads. Hand in its GDS. The grader checks it
with the kit's own DRC and LVS, extracts it with its parasitic capacitances,
simulates it, and compares it with the reference cell, which was drawn to the same
rules. Placement and routing are yours; the devices, their sizes and their connections
are the schematic's.

## What to draw

* One top cell named `apstep_ls_iso` (`--cell NAME` grades another name), nothing else at
  the top: a second top cell would never be checked, so the grader refuses it.
* Every device of `apstep_ls_iso.cdl` with its model, W, L and fingers (LVS compares models,
  W and L; see "Sizes" below for why they are what they are). Thick-oxide devices
  (`sg13_hv_*`: gate under ThickGateOx) wherever a terminal sees 3.3 V, thin ones
  (`sg13_lv_*`) only where all four terminals stay between VSS and VDD.
* The template's rails from edge to edge and the pins on their tracks (below), so
  that the slice abuts its neighbours.
* Draw it however you like: by hand in KLayout with the kit's technology, or as a
  symbolic source built by the project's generator (`build/cmake/apstep-build
  SOURCE.symlay --templates templates --gds OUT.gds`); `apstep_ls_iso.symlay` is the
  reference's source and may be your starting point.

### The template numbers you must respect

`templates/slice80.tmpl`, `apstep-build --template-report`:

| number | value |
|---|---|
| slice | 80.0 x 18.0 um, routing grid 0.5 um (160 columns x 36 rows), 2.0 um side keep-out (columns 4 .. 156 usable) |
| rails | VSS Metal1 rows 1-3, VDD Metal1 rows 16-18, IOVDD Metal3 rows 32-34; the Metal1 rows next to a Metal1 rail (0, 4, 15, 19) stay free |
| thick-oxide edge | y = 9.5 um (row 19): thin devices below by TGO_d 0.34 um, thick devices above by TGO_c 0.34 um |
| pins | A on track `in` (Metal2, column 64, from the bottom edge); X on track `out` (Metal2, column 96, from the top edge); **ISO on track `iso` (Metal2, column 104, x = 52 um, from the top edge, 2.5 um long)**: `pin ISO track=iso` |
| NWell | HV PMOS enclosure NW_c1 0.62 um, LV PMOS NW_c 0.31 um, ntap NW_e 0.24 / NW_e1 0.62 um; NWells of different nets at least NW_b1 = 1.8 um apart; **thick-oxide N+ Activ at least NW_d1 = 0.62 um from an NWell** |
| fingers | finger pitch 2 columns (1.0 um); W per finger a multiple of 5 nm, at least 0.30 um |

A trap met while building the reference: a `well` is one rectangle around every
device it covers. A PMOS placed one row lower than its neighbours pulls the whole
IOVDD well down over the 3 um NMOS fingers, and DRC reports NW.d1. Keep every PMOS of
one well on the same rows (the reference puts them all at row 30). MP1/MP2 have
their **source on VH but their bulk on IOVDD**: `b=IOVDD`, and the same in the CDL.

## The pins

<!-- BEGIN pins: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
| pin | what it is |
|---|---|
| `A` | input, 1.2 V domain |
| `X` | output, 3.3 V domain, non-inverting |
| `VDD` | 1.2 V core supply |
| `IOVDD` | 3.3 V I/O supply |
| `VSS` | ground |
| `ISO` | isolation input, 3.3 V domain: 1 clamps X to 0 V (held at VSS on the transient bench) |

On the transient bench: ISO held at VSS.

A pin is a text label with exactly the pin's name on the text layer of the metal it sits on (`<metal>/25`, e.g. Metal2 10/25), over a wire of that net; LVS compares the labels with the schematic's pins (`apstep_ls_iso.cdl`).
<!-- END pins -->

## Pass criteria

Stage by stage; a failed stage stops the later ones (the points and corners are in the
next section).

1. **Input**: a readable GDSII file whose only top cell is `apstep_ls_iso` and is not empty.
2. **DRC**: the kit's `run_drc.py` with its extra rules (thick oxide TGO.*, Gat.a3/a4,
   NW.c1 ...), no density rules, on your cell: **0 violations**. The same stage checks
   that the slice **abuts**: its bounding box is exactly 80.0 um wide, the template's
   rails (VSS and VDD on Metal1, IOVDD on Metal3) reach both side edges, and a row of 4
   copies of your cell at x = 0, 80, 160, 240 um, checked by the same kit DRC, has no
   violation that the cell alone does not have (e.g. a rail stopping 0.1 um short of
   the edge: M1.b against the neighbour's rail, reported next to the shared edge).
3. **LVS**: the kit's `run_lvs.py` against `apstep_ls_iso.cdl`: **match** (devices, models,
   W, L, nets and the pin labels).
4. **Extraction**: Magic, `ext2spice lvs` + `ext2spice cthresh 0` (all parasitic
   capacitances, no resistances), on a flattened copy.
5. **Simulation**: `flow/spice/ls_bench.py` on the extracted netlist at every graded
   corner: X switches on every input edge with both delays below a quarter period and
   reaches both rails within 5 % of IOVDD (DC sweeps and the settled transient). Then
   the check `thick_oxide_on_3v3_side`: from the extracted netlist and one more
   transient, each transistor's largest |Vgs|, |Vgd|, |Vds|; any `sg13_lv_*` device
   above 1.2 V x 1.1 fails the stage, whatever its name.

**The extra check of this lab** (`isolation_dc`, part of the simulation stage: it fails
that stage): `iso_dc_test.py` (its `run_case`) on your extracted netlist, at the
corners its entry in `grading.json` names (tt and ss: 12 DC runs). With ISO = IOVDD and
VDD at 0 V (A = 0, and A swept 0 .. VDD), floating (A swept) or ramping 0 .. VDD
(A = VDD / 2): **X <= 5 % of IOVDD and I(IOVDD) <= 1 nA**. With ISO = 0, X at the
right rail (within 5 %) for A = 0 and A = 1. The transient bench holds ISO at VSS.

## Graded corners and points

<!-- BEGIN grading policy: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
**100 points in all**: 50 for the stages passed, 50 for performance against the reference cell (measured on the same bench, in the same conditions).

| corner | temperature | VDD | IOVDD | your cell must work here | performance points here |
|---|---|---|---|---|---:|
| tt | 25 C | 1.20 V | 3.30 V | yes | 35 |
| ss | 125 C | 1.08 V | 3.00 V | yes | 15 |
| ff | -40 C | 1.32 V | 3.60 V | yes | 0 |

Load 10 fF on X, input edges 50 ps (10-90 %), period 20 ns. A cell that fails at **any** of these corners (X does not switch on every edge, misses a rail by more than 5 % of IOVDD, or a delay exceeds a quarter period) fails the simulation stage: that costs the stage's 15 points and all 50 performance points, at whichever corner it failed.

The simulation stage also runs the check `thick_oxide_on_3v3_side` (a thin-oxide device, sg13_lv_nmos or sg13_lv_pmos, that sees more than 1.32 V = 1.2 V x 1.10 between any two terminals fails the stage) and the lab's own check `isolation_dc`.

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
| X duty cycle (input 50 %) | tt | 3 | within 0.02 of 0.5 beyond the reference's own distance | 0.10 or more off beyond the reference's own distance |
| X duty cycle (input 50 %) | ss | 3 | within 0.02 of 0.5 beyond the reference's own distance | 0.10 or more off beyond the reference's own distance |

Points are linear between full and none; performance points only when the simulation stage passed. The kit's `sg13g2_LevelUp` is measured on the same bench and shown beside yours, not graded against.

## How to submit

Hand in one GDSII file (`.gds`, not OASIS, not gzipped) whose only top cell is `apstep_ls_iso`. To grade it yourself, exactly as the course does, from the repository's top folder:

```
./apstep grade lab5_isolation_clamp apstep_ls_iso.gds
```

Exit status 0: every stage passed; 1: a stage failed (the report says which and why); 2: the file could not be graded (unreadable, truncated, empty, another top cell: the message says which, with a code such as `[APS-INP-004]`). A folder of files is graded as a batch: `./apstep grade lab5_isolation_clamp submissions/ -j 4 --csv grades.csv`.

## Where the grade and pictures land

In `build/grader/lab5_isolation_clamp/<your file's name>/` (or `--out DIR`):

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

The lab's reference layout, built from its own source in `labs/lab5_isolation_clamp` by the project's generator, passes every stage:

```
./apstep grade lab5_isolation_clamp --reference-gds try.gds
./apstep grade lab5_isolation_clamp try.gds
```

Damage a copy to see the grader find the fault, e.g. a Metal1 gap below the rule (`/usr/bin/python3 tests/cases/damage/spacing_cut.py try.gds bad.gds --cell apstep_ls_iso --layer Metal1`) or a pin label removed (`tests/cases/damage/label_remove.py ... --label X`).

<!-- END grading policy -->

## What you learn

* What happens to an up-shifter when its low supply is off, floating or ramping. The
  pull-downs get undefined gate voltages, so the output is undefined and a crowbar
  path can draw current from the 3.3 V supply.
* How an isolation input in the *always-on* domain (ISO, 3.3 V) fixes this:
  * a **clamp** forces the output to a stated level (here X = 0 V);
  * a **cut-off** device removes every path from IOVDD, so nothing fights the clamp
    and no crowbar current flows, whatever A and VDD do.
* How to state a DC test for a power-down condition and check it in every corner.

## Circuit

Pins, in this order: `A X ISO VDD IOVDD VSS`. `X` follows `A` (non-inverting) while
ISO = 0. While ISO = 1 (= IOVDD), **X = 0 V**.

The cell is the lab 1 cross-coupled shifter plus two thick-oxide devices:

```
                      IOVDD
                        |
           ISO ---|  [MPH] header (cut-off), 4 x 1.0 um
                        |
                        VH ---------+--------------+
                        |           |              |
          VDD       X --|[MP1]  [MP2]|-- XB        |
           |            |              |
  A --+-[MP0]           XB             X ----------+---> X
      |    +-- AB       |              |           |
      +-[MN0]     A --|[MN1]  [MN2]|-- AB     ISO --|[MNC] clamp, 0.5 um
           |            |              |           |
          VSS          VSS            VSS         VSS
```

* **MN0/MP0, MN1/MN2, MP1/MP2**: exactly lab 1 (same sizes, same roles).
* **MPH** (`sg13_hv_pmos`, gate ISO): the latch's PMOS take their supply from VH,
  not from IOVDD. ISO = 0 turns MPH fully on (|Vgs| = IOVDD), and the cell works as
  lab 1. ISO = 1 turns it off, so **no path from IOVDD reaches X or XB**, whatever
  A, AB and VDD are.
* **MNC** (`sg13_hv_nmos`, gate ISO): ISO = 1 pulls X to VSS. MP2 is cut off by MPH,
  so the clamp has nothing to fight and can be small.
* Only 3.3 V signals drive ISO's devices, so no level shifting of ISO is needed: a
  3.3 V PMOS gated by a 3.3 V signal, and a 3.3 V NMOS.

Why a header and not another topology: a clamp on X alone (NMOS from X to VSS)
fights MP2 whenever XB is low, i.e. whenever the dead core leaves A high. That is
static current and a level that depends on a ratio. A footer on the pull-downs
cannot stop MP1/MP2. A single header cuts both PMOS legs in one device, and gives
zero contention and zero crowbar current.

**Oxides.** Thin oxide only for the core inverter MN0/MP0 (VDD domain). Every device
with a node at 3.3 V is thick-oxide: MN1, MN2, MP1, MP2, MPH, MNC.

## Sizes

| device | model | W total | fingers x Wf | L | role |
|---|---|---|---|---|---|
| MN0 | sg13_lv_nmos | 1.0 um | 1 x 1.0 | 0.13 um | input inverter |
| MP0 | sg13_lv_pmos | 2.0 um | 1 x 2.0 | 0.13 um | input inverter |
| MN1, MN2 | sg13_hv_nmos | 6.0 um | 2 x 3.0 | 0.45 um | pull-downs |
| MP1, MP2 | sg13_hv_pmos | 0.5 um | 1 x 0.5 | 0.40 um | cross-coupled pair (bulk IOVDD, source VH) |
| MPH | sg13_hv_pmos | 4.0 um | 4 x 1.0 | 0.40 um | header / cut-off (gate ISO) |
| MNC | sg13_hv_nmos | 0.5 um | 1 x 0.5 | 0.45 um | output clamp (gate ISO) |

Why:

* The latch keeps lab 1's sizes (W_N / W_P = 12, see lab 1's README). Only the two
  new devices were swept.
* **MPH** is in series with the deliberately weak 0.5 um PMOS, so it slows the rising
  edge. At tt / ss (MNC 0.5 um), header widths of 2 / 4 / 6 um give a rise of
  384 / 344 / 330 ps and 648 / 582 / 561 ps. Lab 1 without a header gives 297 and
  508 ps. 4 um takes most of the gain; 6 um costs one more finger for 14 ps. It is
  drawn as 4 x 1.0 um, so it fits in the PMOS row under the IOVDD rail, with its
  gate bar directly below the `iso` track.
* **MNC** only has to discharge X and hold it against leakage, since MPH has removed
  the pull-up. A wider clamp only adds drain capacitance on X: 1.0 um costs 5 to
  10 ps of rise against 0.5 um.

## Results, schematic level (pre-layout), normal operation (ISO = 0)

Bench: `flow/spice/ls_bench.py` with `--tie ISO=VSS`, 10 fF load, 50 ps input edges,
20 ns period. Delays are measured from A at 50 % of VDD to X at 50 % of IOVDD.

| corner | conditions | tpd rise | tpd fall | tr / tf (X) | duty X | E rise X | E fall X | I static VDD (A=0 / A=1) | I static IOVDD (A=0 / A=1) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 27 C, 1.20 / 3.30 V | 344 ps | 155 ps | 450 / 186 ps | 49.1 % | 245 fJ | 147 fJ | 60 / 80 pA | 1.0 / 1.1 pA |
| ss | 125 C, 1.08 / 3.00 V | 582 ps | 319 ps | 733 / 457 ps | 48.7 % | 210 fJ | 136 fJ | 187 / 765 pA | 63 / 68 pA |
| ff | -40 C, 1.32 / 3.60 V | 230 ps | 90 ps | 301 / 91 ps | 49.3 % | 288 fJ | 163 fJ | 104 / 32 pA | 0.9 / 0.9 pA |

It also works at the stress points: sf 1.08/3.6 V at -40 C 319 / 269 ps, at 125 C
460 / 374 ps; fs 1.08/3.0 V at 125 C 491 / 215 ps. Lab 1, for comparison:
297 / 157 ps (tt), 508 / 329 ps (ss). The isolation costs about 45 to 75 ps of
rise and nothing on the fall.

## The lab 5 DC isolation test

`iso_dc_test.py` writes and runs ngspice DC decks. It uses the corner conditions,
kit models, `.spiceinit` and port mapping of `flow/spice/ls_bench.py`, imported from
that module. The cases:

| case | ISO | VDD | A | checked |
|---|---|---|---|---|
| `iso_vdd0` | IOVDD | 0 V (driven) | 0 V | V(X), I(IOVDD) |
| `iso_vdd0_a` | IOVDD | 0 V | swept 0 .. VDDnom (a dead core's output is undefined) | max V(X), max I(IOVDD) |
| `iso_float` | IOVDD | floating: 1 GOhm to VSS, no source | swept 0 .. VDDnom | max V(X), max I(IOVDD), the floating VDD level |
| `iso_ramp` | IOVDD | swept 0 .. VDDnom | VDD / 2 (core half way up) | max V(X), max I(IOVDD) |
| `run_a0`, `run_a1` | 0 | VDDnom | 0 / VDDnom | X at 0 / at IOVDD |

**Pass, in every corner:** with ISO = 1, V(X) <= 5 % of IOVDD (the bench's rail
tolerance) and I(IOVDD) <= 1 nA, which is leakage only. With ISO = 0, X within 5 %
of the rail it should reach. The transient with ISO = 0 is the `ls_bench.py` run
above.

Results for the schematic (the worst value over each sweep; "max I" is I(IOVDD)):

| corner | iso_vdd0: X / I | iso_vdd0_a: max X / max I | iso_float: max X / max I (VDD node) | iso_ramp: max X / max I | run A=0 / A=1 |
|---|---|---|---|---|---|
| tt | 5.6 pV / 0.30 pA | 0.54 nV / 0.36 pA | 0.54 nV / 0.36 pA (<= 1.8 mV) | 0.54 nV / 0.36 pA | 0 V / 3.30 V |
| ss | 16 nV / 47 pA | 0.18 uV / 77 pA | 0.18 uV / 77 pA (<= 0.6 mV) | 0.18 uV / 77 pA | 0 V / 3.00 V |
| ff | 32 pV / 0.03 pA | 0.65 nV / 0.61 pA | 0.65 nV / 0.61 pA (<= 4.3 mV) | 0.64 nV / 0.61 pA | 0 V / 3.60 V |
| sf (27 C, 1.2/3.3 V) | 1.4 nV / 0.75 pA | 1.5 nV / 0.97 pA | 1.5 nV / 0.97 pA | 1.5 nV / 0.97 pA | 0 V / 3.30 V |
| fs (27 C, 1.2/3.3 V) | 0.2 nV / 0.15 pA | 0.22 nV / 0.15 pA | 0.22 nV / 0.15 pA | 0.22 nV / 0.15 pA | 0 V / 3.30 V |

All cases pass. During `iso_ramp`, VDD itself draws up to 21 uA (tt), 10 uA (ss) and
49 uA (ff). That current comes from the core-domain inverter MN0/MP0 with its input
at VDD / 2. It is a VDD current, not an IOVDD one, and ISO cannot stop it. The
floating-VDD case behaves like VDD = 0 V here: the only load on the floating node is
MP0's source. A rises only to gate terminals, so the node stays within a few mV of 0 V.

**Without isolation** (`--reference` runs the same ISO cases on lab 1's
`apstep_ls_cc6t`):

| corner | VDD = 0, A = 0 | VDD = 0, A swept | VDD ramping, A = VDD/2 |
|---|---|---|---|
| tt | X = 3.18 V (latch left floating, undefined) | X 2.26 .. 3.30 V, I(IOVDD) up to 2.2 uA | X 0 .. 3.18 V, I(IOVDD) up to 50 uA |
| ss | X = 2.88 V | up to 1.7 uA | up to 29 uA |
| ff | X = 3.47 V | up to 1.4 uA | up to 64 uA |

So the clamp makes X defined (0 V instead of "whatever the latch held"), and the
header brings the IOVDD current from uA down to leakage: about 4 to 8 orders of
magnitude.

## Results, post-layout (reference layout, Magic extraction)

Reference layout `apstep_ls_iso.symlay`, built by `apstep-build` and extracted with
Magic (`extract all`, `ext2spice lvs`, `ext2spice cthresh 0`: parasitic C, no R).

| corner | tpd rise | tpd fall | tr / tf (X) | duty X | E rise X | E fall X | I static VDD | I static IOVDD |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 476 ps | 208 ps | 619 / 258 ps | 48.7 % | 328 fJ | 249 fJ | 60 / 80 pA | 1.0 / 1.1 pA |
| ss | 829 ps | 438 ps | 1011 / 650 ps | 48.0 % | 284 fJ | 230 fJ | 187 / 765 pA | 63 / 68 pA |
| ff | 312 ps | 118 ps | 413 / 124 ps | 49.0 % | 381 fJ | 276 fJ | 104 / 32 pA | 0.9 / 0.9 pA |

The DC isolation test on the extracted netlist passes in tt, ss and ff. Worst values
with ISO = 1: X <= 0.66 nV and I(IOVDD) <= 0.44 pA at tt; 0.19 uV and 83 pA at ss;
0.66 nV and 0.62 pA at ff. Magic's coupling capacitance is 30 to 45 % above kpex
(measured on the kit's own sg13g2_LevelUp: Magic's coupling capacitances come out 30 to 45 % above klayout-pex 2.5D, and its delays about 5 % above kpex's), so these delays are pessimistic. Your own
layout's post-layout numbers are filled in by the grader.

## Files

* `apstep_ls_iso.symlay` - the reference layout source (built by `apstep-build`).
* `apstep_ls_iso.cdl` - hand-written LVS netlist (lab 1 conventions).
* `apstep_ls_iso.spice` - the same circuit for ngspice (X lines).
* `apstep_ls_iso.sch` / `.sym` - xschem schematic (kit symbols) and symbol (pin order
  A X ISO VDD IOVDD VSS). `xschem -n -s -q -x` netlists it equal to the CDL
  (`flow/spice/compare_netlists.py`).
* `iso_dc_test.py` - the DC isolation test (imports `flow/spice/ls_bench.py`).

Reproduce:

```
python3 -m flow.spice.ls_bench labs/lab5_isolation_clamp/apstep_ls_iso.spice \
        --subckt apstep_ls_iso --corner tt --tie ISO=VSS
python3 -m labs.lab5_isolation_clamp.iso_dc_test                  # schematic, tt ss ff
python3 -m labs.lab5_isolation_clamp.iso_dc_test --reference      # plus lab 1 without isolation
python3 -m labs.lab5_isolation_clamp.iso_dc_test EXTRACTED.spice  # e.g. Magic's netlist
```

## Measured results (generated)

<!-- BEGIN measured results: generated by `make reports` (grader/labs_report.py); do not edit -->

The reference cell `apstep_ls_iso` as the grader measures it (and grades every submission against it): kit DRC and LVS pass, Magic extraction with all parasitic C, `ls_bench.py` at tt 25 C 1.20/3.30 V, ss 125 C 1.08/3.00 V, ff -40 C 1.32/3.60 V; 10 fF load, 50 ps edges, 20 ns period. Regenerate with `make reports` (summary of all labs: `reports/labs.md`).

| corner | tpd rise | tpd fall | tr / tf (X) | duty X | E rise X | E fall X | I static VDD (A=0 / A=1) | I static IOVDD (A=0 / A=1) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 474 ps | 207 ps | 616 / 257 ps | 48.7 % | 327 fJ | 249 fJ | 57 pA / 72 pA | 1 pA / 1 pA |
| ss | 829 ps | 438 ps | 1011 / 650 ps | 48.0 % | 284 fJ | 230 fJ | 187 pA / 765 pA | 63 pA / 68 pA |
| ff | 312 ps | 118 ps | 413 / 124 ps | 49.0 % | 381 fJ | 276 fJ | 104 pA / 32 pA | 1 pA / 1 pA |
| tt (kit `sg13g2_LevelUp`) | 659 ps | 779 ps | 243 / 236 ps | 50.6 % | 549 fJ | 442 fJ | 170 pA / 154 pA | 1 pA / 1 pA |
| ss (kit `sg13g2_LevelUp`) | 1684 ps | 1612 ps | 468 / 362 ps | 49.6 % | 561 fJ | 378 fJ | 713 pA / 1.8 nA | 92 pA / 41 pA |
| ff (kit `sg13g2_LevelUp`) | 332 ps | 498 ps | 138 / 176 ps | 50.8 % | 578 fJ | 564 fJ | 261 pA / 63 pA | 7 pA / 1 pA |

Area: slice 80.00 x 18.00 um = 1440 um^2; drawn devices (Activ of the transistors) 23.9 um^2; the kit's cell: 4.75 x 20.04 um, devices 16.9 um^2.
Checks: thick_oxide_on_3v3_side passed, isolation_dc passed.

<!-- END measured results -->
