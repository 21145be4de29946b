# Lab 2 - Making the pull-up weaker with diode-connected devices

> Handout. The circuit and the sizes are final. The **schematic-level** table was
> made with the project bench (`flow/spice/ls_bench.py`). The **post-layout** table
> comes from the reference layout, extracted with Magic. The report generator will
> later replace or extend the post-layout numbers (see the end of the file).

## The task

Draw the layout of `apstep_ls_diode`, the circuit of this lab (its circuit section below, the
schematic `apstep_ls_diode.sch` and its netlist `apstep_ls_diode.cdl`), as one slice of the `slice80`
template: 80 x 18 um, the pad pitch of the kit's `sg13g2_io` ring, so that slices of
every lab sit side by side above a row of pads. Hand in its GDS. The grader checks it
with the kit's own DRC and LVS, extracts it with its parasitic capacitances,
simulates it, and compares it with the reference cell, which was drawn to the same
rules. Placement and routing are yours; the devices, their sizes and their connections
are the schematic's.

## What to draw

* One top cell named `apstep_ls_diode` (`--cell NAME` grades another name), nothing else at
  the top: a second top cell would never be checked, so the grader refuses it.
* Every device of `apstep_ls_diode.cdl` with its model, W, L and fingers (LVS compares models,
  W and L; see "Sizes" below for why they are what they are). Thick-oxide devices
  (`sg13_hv_*`: gate under ThickGateOx) wherever a terminal sees 3.3 V, thin ones
  (`sg13_lv_*`) only where all four terminals stay between VSS and VDD.
* The template's rails from edge to edge and the pins on their tracks (below), so
  that the slice abuts its neighbours.
* Draw it however you like: by hand in KLayout with the kit's technology, or as a
  symbolic source built by the project's generator (`build/cmake/apstep-build
  SOURCE.symlay --templates templates --gds OUT.gds`); `apstep_ls_diode.symlay` is the
  reference's source and may be your starting point.

### The template numbers you must respect

| number | value |
|---|---|
| slice width x height | 80.0 x 18.0 um (the sg13g2_io pad pitch) |
| routing grid | 0.5 um on Metal1 (horizontal), Metal2 (vertical), Metal3 (horizontal) |
| keep-out | 2.0 um at each side edge: only the rails reach the edges |
| VSS rail | Metal1, y 0.5-1.5 um (centre lines), full width |
| VDD rail (1.2 V) | Metal1, y 8.0-9.0 um |
| IOVDD rail (3.3 V) | Metal3, y 16.0-17.0 um |
| thick-oxide edge | y = 9.5 um: thick-oxide (sg13_hv_*) devices above it, keeping TGO_c = 0.34 um; thin ones below it |
| input track `in` | Metal2, x = 32.0 um, from the bottom edge, 2.5 um long |
| output track `out` | Metal2, x = 48.0 um, from the top edge, 2.5 um long |

Kit rules this lab runs into: NWell of thick-oxide PMOS enclosure NW_c1 = 0.62 um,
pSD_i1 = 0.40 um. NWells of different nets (here the 1.2 V well of MP0 and the
IOVDD well) need NW_b1 = 1.8 um between them. The reference places the IOVDD
well to the right of the thick NMOS, well away from the VDD well.
The rails must continue across abutted slices: DRC is also run on 4 slices side
by side.

## The pins

<!-- BEGIN pins: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
| pin | what it is |
|---|---|
| `A` | input, 1.2 V domain |
| `X` | output, 3.3 V domain, non-inverting |
| `VDD` | 1.2 V core supply |
| `IOVDD` | 3.3 V I/O supply |
| `VSS` | ground |

A pin is a text label with exactly the pin's name on the text layer of the metal it sits on (`<metal>/25`, e.g. Metal2 10/25), over a wire of that net; LVS compares the labels with the schematic's pins (`apstep_ls_diode.cdl`).
<!-- END pins -->

## Pass criteria

Stage by stage; a failed stage stops the later ones (the points and corners are in the
next section).

1. **Input**: a readable GDSII file whose only top cell is `apstep_ls_diode` and is not empty.
2. **DRC**: the kit's `run_drc.py` with its extra rules (thick oxide TGO.*, Gat.a3/a4,
   NW.c1 ...), no density rules, on your cell: **0 violations**. The same stage checks
   that the slice **abuts**: its bounding box is exactly 80.0 um wide, the template's
   rails (VSS and VDD on Metal1, IOVDD on Metal3) reach both side edges, and a row of 4
   copies of your cell at x = 0, 80, 160, 240 um, checked by the same kit DRC, has no
   violation that the cell alone does not have (e.g. a rail stopping 0.1 um short of
   the edge: M1.b against the neighbour's rail, reported next to the shared edge).
3. **LVS**: the kit's `run_lvs.py` against `apstep_ls_diode.cdl`: **match** (devices, models,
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
| X duty cycle (input 50 %) | tt | 3 | within 0.02 of 0.5 beyond the reference's own distance | 0.10 or more off beyond the reference's own distance |
| X duty cycle (input 50 %) | ss | 3 | within 0.02 of 0.5 beyond the reference's own distance | 0.10 or more off beyond the reference's own distance |

Points are linear between full and none; performance points only when the simulation stage passed. The kit's `sg13g2_LevelUp` is measured on the same bench and shown beside yours, not graded against.

## How to submit

Hand in one GDSII file (`.gds`, not OASIS, not gzipped) whose only top cell is `apstep_ls_diode`. To grade it yourself, exactly as the course does, from the repository's top folder:

```
./apstep grade lab2_diode_pullup apstep_ls_diode.gds
```

Exit status 0: every stage passed; 1: a stage failed (the report says which and why); 2: the file could not be graded (unreadable, truncated, empty, another top cell: the message says which, with a code such as `[APS-INP-004]`). A folder of files is graded as a batch: `./apstep grade lab2_diode_pullup submissions/ -j 4 --csv grades.csv`.

## Where the grade and pictures land

In `build/grader/lab2_diode_pullup/<your file's name>/` (or `--out DIR`):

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

The lab's reference layout, built from its own source in `labs/lab2_diode_pullup` by the project's generator, passes every stage:

```
./apstep grade lab2_diode_pullup --reference-gds try.gds
./apstep grade lab2_diode_pullup try.gds
```

Damage a copy to see the grader find the fault, e.g. a Metal1 gap below the rule (`/usr/bin/python3 tests/cases/damage/spacing_cut.py try.gds bad.gds --cell apstep_ls_diode --layer Metal1`) or a pin label removed (`tests/cases/damage/label_remove.py ... --label X`).

<!-- END grading policy -->

## What you learn

Lab 1 showed the main problem of the cross-coupled up-shifter: **contention**. The
pull-down gets only 1.2 V on its gate, while the PMOS it fights gets the full
3.3 V. In lab 1 the only fix was to make the pull-down about 12 times wider
than the PMOS. In this lab you weaken the pull-up **by the circuit, not by the
sizes**. You put a diode-connected PMOS in series with each cross-coupled PMOS.
That device limits the current the pull-up can give, so the low-voltage pull-down
wins easily. The price is that the latch nodes rise slowly and stop one diode
drop below IOVDD. So an output stage has to bring the swing back to the full
rail. After this lab you can:

* explain why a diode-connected device limits current, and why it costs
  headroom (about one |Vtp| while current flows);
* see the trade-off in numbers: the rising edge gets faster and more robust,
  the falling edge gets slower (it is now charged through the diode);
* restore a swing that stops short of the rail with a full-swing inverter, and
  check that it leaves no static current;
* build a cell with more devices from a symbolic source, and keep two NWell
  nets apart (NW_b1).

## Source in the reference paper

The paper is R. Darvish Khalilabadi and A. Bavafa Toosi, "LSBB: a voltage level shifter based on body biasing" (in Persian), Faculty of Computer Engineering, Sadjad University, Mashhad; received January 2023, revised April 2023 (the copy the course works from does not name the journal). 180 nm, VDDL 0.4 V, VDDH 1.8 V. Its figures are not in the text the course works from. The
circuit below follows what the text says:

* Introduction and the review section: ref. [8]
  puts a *diode-connected arrangement between the pull-up and pull-down parts*
  to reduce contention.
* Review section, ref. [11]: *diode-connected transistors in the
  pull-up part, which reduce the strength of the pull-up circuit*. It adds no
  output feedback.
* LSBB design section: the diode-connected devices make a voltage
  difference that reduces contention. At most three can go in series, because
  each one costs a V_GS. LSBB uses two of them (M_Pb, M_Pc).
* Review section, ref. [14]: an **output inverter** is added, because
  the weakened stage alone cannot drive the next stage. We do the same to
  restore the rail.

The paper works with VDDL = 0.4 V and VDDH = 1.8 V at 180 nm. The reference uses
**one** diode in each branch. With two, the rising latch node would stay about
2 |Vtp| below IOVDD while current flows. The falling edge, which is already the
slow one (see below), would get slower still.

## Circuit

```
             IOVDD ------+-------------------+----------------+
                         |                   |                |
                 S1 +--[MD1]            [MD2]--+ S2          [MP3]
           (diode)  |    |                   |  | (diode)     |
                    +----+ S1            S2 +---+             +----> X
                         |                   |                |
                 Y --|[MP1]              [MP2]|-- YB   YB ----+
                         |                   |                |
                         YB                  Y               [MN3]
                         |                   |                |
                 A --|[MN1]              [MN2]|-- AB         VSS
                         |                   |
                        VSS                 VSS
   VDD domain:  A --[MP0/MN0 inverter]-- AB
```

Pins, in this order: `A X VDD IOVDD VSS` (the same as lab 1). `X` follows `A`
(the cell is **non-inverting**): A = 1 pulls YB to 0, and the output inverter
sets X = NOT YB = 1.

| Device   | Model          | W total | fingers x Wf | L       | Role |
|----------|----------------|---------|--------------|---------|------|
| MN0      | sg13_lv_nmos   | 1.0 um  | 1 x 1.0 um   | 0.13 um | input inverter |
| MP0      | sg13_lv_pmos   | 2.0 um  | 1 x 2.0 um   | 0.13 um | input inverter |
| MN1, MN2 | sg13_hv_nmos   | 6.0 um  | 2 x 3.0 um   | 0.45 um | pull-downs (gates at 1.2 V) |
| MD1, MD2 | sg13_hv_pmos   | 6.0 um  | 2 x 3.0 um   | 0.40 um | diode-connected loads (gate = drain = S1 / S2) |
| MP1, MP2 | sg13_hv_pmos   | 1.0 um  | 1 x 1.0 um   | 0.40 um | cross-coupled pair, sources on S1 / S2 |
| MN3      | sg13_hv_nmos   | 1.0 um  | 1 x 1.0 um   | 0.45 um | output inverter |
| MP3      | sg13_hv_pmos   | 1.0 um  | 1 x 1.0 um   | 0.40 um | output inverter |

All thick-oxide PMOS sit in **one** NWell tied to IOVDD. So the bulks of MP1 and
MP2 are IOVDD, not their sources S1/S2. This adds some body effect, and the
schematic, the CDL and the layout must all agree on it.

**How it works.** When A rises, MN1 pulls YB down. MP1 is still fully on,
because its gate Y is at 0 V. But its current has to pass through MD1, and a
diode-connected device only conducts as much as its own |Vgs| = IOVDD - V(S1)
allows. So S1 drops and the pull-up current collapses, and MN1 wins with a wide
margin. Once YB is low, MP2 turns on and Y charges up through MD2. Y only gets
to about IOVDD - |Vtp| while current flows, and then creeps up slowly as the
current falls towards leakage. YB swings fully to 0 V, so the output inverter
gets a clean 0, and X rises fully to IOVDD at once. On the falling edge it is
the other way round: YB is charged through MD1 + MP1, and X falls when YB
crosses the inverter threshold. **This is the slow edge of this cell.**

In steady state the only current through each diode is the leakage of the
pull-down that is off. A diode-connected device carrying only leakage has |Vgs|
well below Vt, so the high latch node ends up close to IOVDD. The output PMOS
MP3 then sees almost no gate drive and leaks no more than the diodes do. The
static IOVDD current stays in the pA range (table below).

## Why these sizes

Sweep: `sizing_sweep.py` (pull-down W_N 1 to 6 um, latch PMOS W_P 0.5 to 3 um,
diode W_D 1 to 8 um, output inverter 1 to 4 um / 1 to 2 um). The corners were
tt, ss, ff and a contention stress point `sfx`: sf models, VDD 1.08 V,
IOVDD 3.6 V, -40 C.

* **The diode does the weakening, so W_N can be small.** With the *same* 1.0 um
  latch PMOS, lab 1's 6T cell does not switch at all, even at tt, with
  W_N = 1, 1.5 or 2 um. This cell switches with W_N = 2 um at tt, ss and sfx
  (422/600 ps at tt, 1214/1438 ps at ss), and with W_N = 1.5 um at tt and ss.
  The reference keeps **W_N = 6 um (2 x 3.0 um), the same as lab 1**, so that you
  can compare the two cells directly. W_N = 4 um gives 223/500 ps at tt: 38 ps
  slower on the rising edge, where contention happens, and 22 ps faster on the
  falling edge. At sfx the rising edge is 357 ps
  against 234 ps.
* **W_D (diode) sets the falling edge.** YB (and Y) are charged through the
  diode. A wider diode gives more current at the same headroom. Going from
  W_D = 4 to 6 to 8 um takes tpd fall at tt from 566 to 522 to 493 ps, and
  costs only 2 to 3 ps on the rising edge. The reference uses 6 um
  (2 x 3.0 um): most of the gain, at a height that fits the slice.
* **W_P (latch PMOS) = 1.0 um.** Going to 1.5 um makes the rising edge slower,
  because there is more contention and more load on Y/YB. It gains little on
  the falling edge (522 to 502 ps), and it gets worse at sfx (285/523 against
  234/485 ps). 0.5 um saves energy and speeds up the rising edge (171 ps), but
  the slow falling edge gets slower still (612 ps at tt, 1019 against 877 ps
  at ss).
* **Output inverter 1.0 / 1.0 um.** A wider MN3 lowers the inverter's switching
  threshold, so X falls a little earlier. But YB then has more load, and the
  rising edge gets slower (2/1 um: 211/508 ps against 185/522 ps at tt). A
  wider MP3 (2 um) speeds up the rising edge by about 30 ps, but the falling
  edge gets slower by about 100 ps (154/618 ps at tt).
* All lengths are the generator's minimum for each device type (hv NMOS 0.45,
  hv PMOS 0.40, lv 0.13). Every width is at most 4.0 um per finger and a
  multiple of the 5 nm grid.

Robustness (schematic, `ls_bench.py --vdd ...`, steps of 0.05 V): lowest VDD that
still works is 0.85 V at tt (lab 1: 0.85 V), **0.85 V at ss** (lab 1: 0.90 V) and
0.90 V at sf with IOVDD = 3.6 V (lab 1: 0.95 V). At sfx it works with
234/485 ps (lab 1: 297/286 ps).

## Schematic-level results (pre-layout)

Bench: `flow/spice/ls_bench.py` (ngspice, kit PSP models). Conditions: 10 fF load
on X, ideal input with 50 ps 10-90 % edges, 20 ns period, 50 % duty. Delays are
from A at 50 % VDD to X at 50 % IOVDD. Energies are the total from both supplies
over the half period after the input edge. They include C·IOVDD² = 109 fJ for
each rising X at tt.

| Corner | Conditions | tpd rise | tpd fall | tr / tf (X) | duty X | E rising X | E falling X | I static VDD (A=0 / A=1) | I static IOVDD (A=0 / A=1) |
|--------|------------|---------:|---------:|------------:|-------:|-----------:|------------:|------------------:|------------------:|
| tt | 27 C, 1.20 / 3.30 V  | 185 ps | 522 ps | 175 / 195 ps | 51.7 % | 242 fJ | 213 fJ | 60 / 80 pA  | 2 / 1 pA |
| ss | 125 C, 1.08 / 3.00 V | 343 ps | 877 ps | 296 / 300 ps | 52.7 % | 209 fJ | 175 fJ | 187 / 765 pA | 104 / 82 pA |
| ff | -40 C, 1.32 / 3.60 V | 120 ps | 329 ps | 115 / 136 ps | 51.0 % | 285 fJ | 262 fJ | 104 / 32 pA | 3 / 2 pA |

X reaches both rails, within 5 %, in every corner, in both the DC and the
transient checks. Compare with lab 1 at tt (297 / 157 ps): the rising edge,
where contention happens, is faster; the falling edge, charged through a
diode, is slower.

## Post-layout results (extracted, Magic)

Reference layout built by `apstep-build`, extracted with Magic 8.3
(`extract all`, `ext2spice lvs`, `ext2spice cthresh 0`: devices with their
diffusion areas and all parasitic capacitances, no resistances). It was run on
the same bench. Magic's coupling capacitances are known to come out 30 to 45 %
above klayout-pex (measured on the kit's own sg13g2_LevelUp: Magic's coupling capacitances come out 30 to 45 % above klayout-pex 2.5D, and its delays about 5 % above kpex's), so these numbers are
pessimistic.

| Corner | tpd rise | tpd fall | tr / tf (X) | duty X | E rising X | E falling X | I static IOVDD (A=0 / A=1) |
|--------|---------:|---------:|------------:|-------:|-----------:|------------:|------------------:|
| tt | 248 ps | 803 ps  | 227 / 288 ps | 52.8 % | 329 fJ | 366 fJ | 2 / 1 pA |
| ss | 478 ps | 1373 ps | 397 / 444 ps | 54.5 % | 288 fJ | 303 fJ | 104 / 82 pA |
| ff | 156 ps | 496 ps  | 148 / 199 ps | 51.7 % | 382 fJ | 445 fJ | 3 / 2 pA |

X reaches both rails (5 %) in all three corners after extraction. The falling
edge is the one most sensitive to wiring: YB is charged through the diode,
and its wiring (about 5 fF in Magic's extraction) adds directly to the load.
*These numbers will be regenerated, and perhaps joined by klayout-pex numbers,
by the report generator. Do not copy them into your own report by hand.*

## Files

* `apstep_ls_diode.symlay` - symbolic source of the reference layout (built by
  `apstep-build`; the HV NMOS sit on row 21, and the IOVDD well holds the five
  PMOS from column 84).
* `apstep_ls_diode.cdl` - hand-written LVS reference (lab 1 conventions: one M
  line per device, w = total width, ng = fingers, NMOS bulks on VSS).
* `apstep_ls_diode.spice` - the same circuit for ngspice (X lines).
* `apstep_ls_diode.sch` / `.sym` - xschem schematic with the kit symbols
  (`sg13g2_pr/sg13_{lv,hv}_{n,p}mos.sym`), nets joined by labels, and the symbol.
  Netlist it in batch and compare it with the CDL:
  ```
  xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
         -o build/lab23/xs labs/lab2_diode_pullup/apstep_ls_diode.sch
  python3 -m flow.spice.compare_netlists labs/lab2_diode_pullup/apstep_ls_diode.cdl \
         build/lab23/xs/apstep_ls_diode.spice            # -> EQUAL
  ```
* `grading.json` - the grader's data for this lab (cell, CDL, pins, bench, points).
* `sizing_sweep.py` - the sweep behind the sizes (writes under `build/lab23/lab2_sizing/`).

Reproduce the reference:

```
cmake -S . -B build/lab23/cmake -DCMAKE_BUILD_TYPE=Release && cmake --build build/lab23/cmake -j4
build/lab23/cmake/apstep-build labs/lab2_diode_pullup/apstep_ls_diode.symlay --templates templates \
    --gds build/lab23/gds/apstep_ls_diode.gds --array 4 --array-gds build/lab23/gds/apstep_ls_diode_x4.gds
/usr/bin/python3 -m flow.klayout.drc --gds build/lab23/gds/apstep_ls_diode.gds --cell apstep_ls_diode \
    --run-dir build/lab23/drc/apstep_ls_diode                                   # clean (0)
/usr/bin/python3 -m flow.klayout.drc --gds build/lab23/gds/apstep_ls_diode_x4.gds --cell apstep_ls_diode_x4 \
    --run-dir build/lab23/drc/apstep_ls_diode_x4                                # clean (0)
/usr/bin/python3 -m flow.klayout.lvs --gds build/lab23/gds/apstep_ls_diode.gds --cell apstep_ls_diode \
    --netlist labs/lab2_diode_pullup/apstep_ls_diode.cdl --run-dir build/lab23/lvs/apstep_ls_diode   # MATCH
python3 -m flow.spice.ls_bench labs/lab2_diode_pullup/apstep_ls_diode.spice --subckt apstep_ls_diode --corner tt
```

## Measured results (generated)

<!-- BEGIN measured results: generated by `make reports` (grader/labs_report.py); do not edit -->

The reference cell `apstep_ls_diode` as the grader measures it (and grades every submission against it): kit DRC and LVS pass, Magic extraction with all parasitic C, `ls_bench.py` at tt 25 C 1.20/3.30 V, ss 125 C 1.08/3.00 V, ff -40 C 1.32/3.60 V; 10 fF load, 50 ps edges, 20 ns period. Regenerate with `make reports` (summary of all labs: `reports/labs.md`).

| corner | tpd rise | tpd fall | tr / tf (X) | duty X | E rise X | E fall X | I static VDD (A=0 / A=1) | I static IOVDD (A=0 / A=1) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 247 ps | 801 ps | 227 / 287 ps | 52.8 % | 328 fJ | 365 fJ | 57 pA / 72 pA | 2 pA / 1 pA |
| ss | 478 ps | 1373 ps | 397 / 444 ps | 54.5 % | 288 fJ | 303 fJ | 187 pA / 765 pA | 104 pA / 82 pA |
| ff | 156 ps | 496 ps | 148 / 199 ps | 51.7 % | 382 fJ | 445 fJ | 104 pA / 32 pA | 3 pA / 2 pA |
| tt (kit `sg13g2_LevelUp`) | 659 ps | 779 ps | 243 / 236 ps | 50.6 % | 549 fJ | 442 fJ | 170 pA / 154 pA | 1 pA / 1 pA |
| ss (kit `sg13g2_LevelUp`) | 1684 ps | 1612 ps | 468 / 362 ps | 49.6 % | 561 fJ | 378 fJ | 713 pA / 1.8 nA | 92 pA / 41 pA |
| ff (kit `sg13g2_LevelUp`) | 332 ps | 498 ps | 138 / 176 ps | 50.8 % | 578 fJ | 564 fJ | 261 pA / 63 pA | 7 pA / 1 pA |

Area: slice 80.00 x 18.00 um = 1440 um^2; drawn devices (Activ of the transistors) 36.7 um^2; the kit's cell: 4.75 x 20.04 um, devices 16.9 um^2.
Checks: thick_oxide_on_3v3_side passed.

<!-- END measured results -->
