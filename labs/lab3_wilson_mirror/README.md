# Lab 3 - Wilson current-mirror shifter with output-feedback gating

> Handout. The circuit and the sizes are final. The **schematic-level** table was
> made with the project bench (`flow/spice/ls_bench.py`). The **post-layout** table
> comes from the reference layout, extracted with Magic. The report generator will
> later replace or extend the post-layout numbers (see the end of the file).

## The task

Draw the layout of `apstep_ls_wilson`, the circuit of this lab (its circuit section below, the
schematic `apstep_ls_wilson.sch` and its netlist `apstep_ls_wilson.cdl`), as one slice of the `slice80`
template: 80 x 18 um, the pad pitch of the kit's `sg13g2_io` ring, so that slices of
every lab sit side by side above a row of pads. Hand in its GDS. The grader checks it
with the kit's own DRC and LVS, extracts it with its parasitic capacitances,
simulates it, and compares it with the reference cell, which was drawn to the same
rules. Placement and routing are yours; the devices, their sizes and their connections
are the schematic's.

## What to draw

* One top cell named `apstep_ls_wilson` (`--cell NAME` grades another name), nothing else at
  the top: a second top cell would never be checked, so the grader refuses it.
* Every device of `apstep_ls_wilson.cdl` with its model, W, L and fingers (LVS compares models,
  W and L; see "Sizes" below for why they are what they are). Thick-oxide devices
  (`sg13_hv_*`: gate under ThickGateOx) wherever a terminal sees 3.3 V, thin ones
  (`sg13_lv_*`) only where all four terminals stay between VSS and VDD.
* The template's rails from edge to edge and the pins on their tracks (below), so
  that the slice abuts its neighbours.
* Draw it however you like: by hand in KLayout with the kit's technology, or as a
  symbolic source built by the project's generator (`build/cmake/apstep-build
  SOURCE.symlay --templates templates --gds OUT.gds`); `apstep_ls_wilson.symlay` is the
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
pSD_i1 = 0.40 um. NWells of different nets need NW_b1 = 1.8 um between them.
The keeper's L = 0.60 um is close to the longest gate the generator's 1.0 um
finger pitch can hold. The rails must continue across abutted slices: DRC is
also run on 4 slices side by side.

## The pins

<!-- BEGIN pins: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
| pin | what it is |
|---|---|
| `A` | input, 1.2 V domain |
| `X` | output, 3.3 V domain, non-inverting |
| `VDD` | 1.2 V core supply |
| `IOVDD` | 3.3 V I/O supply |
| `VSS` | ground |

A pin is a text label with exactly the pin's name on the text layer of the metal it sits on (`<metal>/25`, e.g. Metal2 10/25), over a wire of that net; LVS compares the labels with the schematic's pins (`apstep_ls_wilson.cdl`).
<!-- END pins -->

## Pass criteria

Stage by stage; a failed stage stops the later ones (the points and corners are in the
next section).

1. **Input**: a readable GDSII file whose only top cell is `apstep_ls_wilson` and is not empty.
2. **DRC**: the kit's `run_drc.py` with its extra rules (thick oxide TGO.*, Gat.a3/a4,
   NW.c1 ...), no density rules, on your cell: **0 violations**. The same stage checks
   that the slice **abuts**: its bounding box is exactly 80.0 um wide, the template's
   rails (VSS and VDD on Metal1, IOVDD on Metal3) reach both side edges, and a row of 4
   copies of your cell at x = 0, 80, 160, 240 um, checked by the same kit DRC, has no
   violation that the cell alone does not have (e.g. a rail stopping 0.1 um short of
   the edge: M1.b against the neighbour's rail, reported next to the shared edge).
3. **LVS**: the kit's `run_lvs.py` against `apstep_ls_wilson.cdl`: **match** (devices, models,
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

Hand in one GDSII file (`.gds`, not OASIS, not gzipped) whose only top cell is `apstep_ls_wilson`. To grade it yourself, exactly as the course does, from the repository's top folder:

```
./apstep grade lab3_wilson_mirror apstep_ls_wilson.gds
```

Exit status 0: every stage passed; 1: a stage failed (the report says which and why); 2: the file could not be graded (unreadable, truncated, empty, another top cell: the message says which, with a code such as `[APS-INP-004]`). A folder of files is graded as a batch: `./apstep grade lab3_wilson_mirror submissions/ -j 4 --csv grades.csv`.

## Where the grade and pictures land

In `build/grader/lab3_wilson_mirror/<your file's name>/` (or `--out DIR`):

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

The lab's reference layout, built from its own source in `labs/lab3_wilson_mirror` by the project's generator, passes every stage:

```
./apstep grade lab3_wilson_mirror --reference-gds try.gds
./apstep grade lab3_wilson_mirror try.gds
```

Damage a copy to see the grader find the fault, e.g. a Metal1 gap below the rule (`/usr/bin/python3 tests/cases/damage/spacing_cut.py try.gds bad.gds --cell apstep_ls_wilson --layer Metal1`) or a pin label removed (`tests/cases/damage/label_remove.py ... --label X`).

<!-- END grading policy -->

## What you learn

Labs 1 and 2 fight contention: the 1.2 V pull-down has to overpower a PMOS
latch. This lab removes the fight from the rising edge altogether. A thick-oxide
**current mirror** turns the pull-down current of a 1.2 V-driven NMOS into a
pull-up current for the output, so nothing resists the output while it rises.
A mirror normally draws current all the time. Here a device **gated by the
output** cuts the mirror's current once the output has switched, so no static
current flows in either state. After this lab you can:

* explain a Wilson current mirror (diode, mirror device and output device with
  its feedback) and why the output current flows through the diode;
* design **output-feedback gating**: the series device that enables a current
  path only until the output has done its job;
* see why a dynamic node left floating after the cut (here the mirror's input
  node) needs a reset, and why a node that nothing drives any more (here X) needs
  a **weak keeper**;
* size a keeper against a 1.2 V-driven pull-down in the worst corner;
* measure the cost: the rising edge is slower than in lab 1 (diode-limited), and
  each rising edge takes more energy (the mirror current); the falling edge is
  fast and cheap.

## Source in the reference paper

The paper is R. Darvish Khalilabadi and A. Bavafa Toosi, "LSBB: a voltage level shifter based on body biasing" (in Persian), Faculty of Computer Engineering, Sadjad University, Mashhad; received January 2023, revised April 2023 (the copy the course works from does not name the journal). 180 nm, VDDL 0.4 V, VDDH 1.8 V.
Its figures are not in the text the course works from. The circuit below follows what the text
says:

* Introduction: ref. [9] uses a current mirror. Ref. [10]
  (Lutkemeier and Rueckert, *a subthreshold to above-threshold level shifter
  comprising a Wilson current mirror*) puts *a P-type transistor in the path of
  the current mirror to prevent power dissipation*. Ref. [13] (Luo et al.) is
  based on the *Wilson current mirror*.
* Review section: the Wilson-mirror design of [13] with its
  modifications. There, ref. [14] adds an output inverter for drive, and puts
  an extra device in the path of the mirror current to cut leakage and power.
* LSBB design, section "current mirror circuit": the mirror is two
  PMOS (M_P1 diode, M_P2). Two NMOS, M_N1 and M_N2, sit **in the path of the
  mirror current** and enable it. *By connecting the output node to the gate of
  M_N1, this transistor is used as feedback*: it matches the mirror's activity
  to the output state. The inverse of the input on M_N2 enables the mirror for
  one input state. *Whenever the circuit does not need the current, switching
  off these transistors cuts the current path and reduces the power.*

The reference cell is the Wilson version of this idea. The mirror's input leg
is enabled by the input (MN1) **and** by the output through feedback (MN3, in
series). The output device of the Wilson mirror drives X directly. Two devices
are our own additions, each found necessary by simulation (see "Why these
sizes"): the reset MPR of the mirror input node, and the weak keeper MP5. They
are in the spirit of the paper's "cut the path when not needed".

## Circuit

```
   IOVDD --+---------------+---------------+-----------+-----------+
           |               |               |           |           |
         [MPA] diode     [MPB]           [MPR]       [MP5]       [MP4]
     g=NA  |  d=NA   g=NA  |         g=XB  |     g=XB  | keeper  g=X |
           +--- NA         +------ NI -----+           |           +--- XB
           |               |                           |           |
         [MPC] g=NI      [MN3] g=XB  (output feedback) |         [MN4] g=X
           |               |                           |           |
   X ------+---------------|---------------------------+          VSS
   |                       N1
 [MN2] g=AB                |
   |                     [MN1] g=A
  VSS                      |
                          VSS
   VDD domain:  A --[MP0/MN0 inverter]-- AB
```

In words: MPA is diode-connected (gate = drain = NA, source IOVDD). MPB
(gate NA) sources the Wilson feedback current into the input node NI. MPC
(gate NI, **source NA**) is the Wilson output device: its drain is X. The input
leg NI -> MN3 (gate XB) -> N1 -> MN1 (gate A) -> VSS pulls NI down. MN2 (gate AB)
pulls X down. MP4/MN4 make XB = NOT X. MPR (gate XB) resets NI to IOVDD once X is
high, and MP5 (gate XB) keeps X high.

Pins, in this order: `A X VDD IOVDD VSS` (the same as lab 1). `X` follows `A`
(the cell is **non-inverting**).

| Device   | Model          | W total | fingers x Wf | L       | Role |
|----------|----------------|---------|--------------|---------|------|
| MN0      | sg13_lv_nmos   | 1.0 um  | 1 x 1.0 um   | 0.13 um | input inverter |
| MP0      | sg13_lv_pmos   | 2.0 um  | 1 x 2.0 um   | 0.13 um | input inverter |
| MN1      | sg13_hv_nmos   | 4.0 um  | 2 x 2.0 um   | 0.45 um | input leg, gate A (1.2 V) |
| MN3      | sg13_hv_nmos   | 4.0 um  | 2 x 2.0 um   | 0.45 um | **output-feedback gate** in the input leg, gate XB |
| MPA      | sg13_hv_pmos   | 6.0 um  | 2 x 3.0 um   | 0.40 um | Wilson diode (NA) |
| MPB      | sg13_hv_pmos   | 0.5 um  | 1 x 0.5 um   | 0.40 um | Wilson feedback device (NA -> NI) |
| MPC      | sg13_hv_pmos   | 6.0 um  | 2 x 3.0 um   | 0.40 um | Wilson output device, NA -> X |
| MPR      | sg13_hv_pmos   | 0.5 um  | 1 x 0.5 um   | 0.40 um | reset of NI once X is high |
| MN2      | sg13_hv_nmos   | 6.0 um  | 2 x 3.0 um   | 0.45 um | output pull-down, gate AB (1.2 V) |
| MN4      | sg13_hv_nmos   | 0.5 um  | 1 x 0.5 um   | 0.45 um | output sense inverter (XB) |
| MP4      | sg13_hv_pmos   | 0.5 um  | 1 x 0.5 um   | 0.40 um | output sense inverter (XB) |
| MP5      | sg13_hv_pmos   | 0.5 um  | 1 x 0.5 um   | **0.60 um** | weak keeper of X |

All thick-oxide PMOS sit in **one** NWell tied to IOVDD. The bulk of MPC is
IOVDD, not its source NA. The schematic, the CDL and the layout all say so.

**How it works.**

* *A rises (X 0 -> 1).* AB falls and MN2 turns off. MN1 turns on, and MN3 is
  already on (XB = IOVDD while X is low), so NI is pulled down. MPC turns on,
  and current flows IOVDD -> MPA (diode) -> NA -> MPC -> X. This current charges
  X, and **nothing fights it**. As NA drops, MPB turns on and feeds NI: that is
  the Wilson feedback, which sets the input-leg current. When X passes the
  threshold of MP4/MN4, XB falls. MN3 then **cuts the input leg**, MPR pulls NI
  back to IOVDD so MPC turns off, and MP5 holds X at IOVDD. No current is left
  flowing: MN3 is off, and MPC is off.
* *A falls (X 1 -> 0).* AB rises and MN2 pulls X down. The only thing resisting
  it is the keeper MP5 (0.5/0.6 um). MPC is already off, because NI was reset.
  When X falls below the inverter threshold, XB rises, MP5 and MPR turn off and
  MN3 turns on again. But MN1 is off, so still no current flows. X is held at
  0 V by MN2.

The rising edge is **diode-limited**: the current that charges X passes through
the diode MPA, whose |Vgs| shrinks as X rises. That makes the edge slow
(tr about 560 ps at tt). This is the classic price of mirror shifters, against
their immunity to contention.

## Why these sizes

Sweep: `sizing_sweep.py` (MN1/MN3 2 to 4 um, MPB 0.5 to 2 um, MPA/MPC 2 to 8 um,
MN2 2 to 6 um, keeper 0.5 um x L 0.4 / 0.6 um, sense inverter 0.5 to 1 um, MPR
0.5 to 1 um). The corners were tt, ss, ff and a stress point `sfx`: sf models,
VDD 1.08 V, IOVDD 3.6 V, -40 C.

* **Keeper MP5: 0.5 um x 0.60 um, nearly the weakest single device the generator
  can draw.** The longest gate that fits the 1.0 um finger pitch is 0.62 um
  (Cnt_a + 2 Cnt_f + L <= 2 x 0.5 um), and L must be a multiple of 10 nm. MN2 is
  driven from only 1.08 V at ss and sfx, and it must beat the keeper. With
  MN2 = 4 um, a 0.40 um keeper doubles the falling delay at sfx (796 against
  394 ps). In early sweeps without the reset MPR, it made the cell fail
  outright. With the final MN2 = 6 um, tpd fall is 172 / 361 / 297 ps at
  tt / ss / sfx with L = 0.40 um, against 163 / 329 / 249 ps with 0.60 um. The
  long keeper costs nothing on the rising edge (390 ps either way).
* **MN2 = 6 um (2 x 3.0 um)** pulls X down against the keeper. Going from 4 um
  to 6 um: tpd fall 204 -> 163 ps at tt, 457 -> 329 ps at ss, 394 -> 249 ps at sfx.
* **MPR (reset of NI) is needed.** Without it, NI is left low after the input
  leg is cut. MPC stays on, and when A falls, MN2 has to fight MPA + MPC as
  well as the keeper, until MPB slowly lifts NI. With the final sizes and no
  MPR: tpd fall 262 ps at tt, **926 ps at ss, 1495 ps at sfx**, and **952 fJ**
  per falling edge at tt (the crowbar current through MPA + MPC + MN2), against
  163 / 329 / 249 ps and 162 fJ with MPR. 0.5 um is enough. 1 um only slows
  the rising edge (+10 ps), because it loads XB.
* **MPA = MPC = 6 um (2 x 3.0 um)** set the diode-limited rising edge. From 4 to
  6 to 8 um: tpd rise 453 -> 390 -> 367 ps at tt, energy per rising edge 391 ->
  404 -> 422 fJ. 8 um gains little and costs area and energy.
* **MN1 = MN3 = 4 um**: 3 um costs 43 ps on the rising edge. The input leg
  only has to pull NI below NA - |Vtp| quickly.
* **MPB = 0.5 um**: the Wilson feedback device. A wider MPB (2 um) lets more
  current flow in the input leg during the edge. It costs energy (447 against
  404 fJ per rising edge) and delay (+9 ps), and gains nothing.
* **Sense inverter MN4/MP4 = 0.5/0.5 um**, the smallest. It only drives the
  gates of MN3, MPR and MP5, and any width it has is load on X: 1.0/0.5,
  0.5/1.0 and 1.0/1.0 um give 409/170, 411/167 and 425/174 ps at tt, against
  390/163 ps.
* Lengths: generator minimum (hv NMOS 0.45, hv PMOS 0.40, lv 0.13 um), except
  the keeper.

Robustness (schematic, steps of 0.05 V): the lowest VDD that still works is
0.85 V at tt (IOVDD 3.3 V), 0.85 V at ss (3.0 V) and 0.95 V at sf (3.6 V). Lab 1
manages 0.85 / 0.90 / 0.95 V. At sfx it works with 413/249 ps.

## Schematic-level results (pre-layout)

Bench: `flow/spice/ls_bench.py` (ngspice, kit PSP models). Conditions: 10 fF load
on X, ideal input with 50 ps 10-90 % edges, 20 ns period, 50 % duty. Delays are
from A at 50 % VDD to X at 50 % IOVDD. Energies are the total from both supplies
over the half period after the input edge. They include C·IOVDD² = 109 fJ for
each rising X at tt.

| Corner | Conditions | tpd rise | tpd fall | tr / tf (X) | duty X | E rising X | E falling X | I static VDD (A=0 / A=1) | I static IOVDD (A=0 / A=1) |
|--------|------------|---------:|---------:|------------:|-------:|-----------:|------------:|------------------:|------------------:|
| tt | 27 C, 1.20 / 3.30 V  | 390 ps | 163 ps | 557 / 189 ps | 48.9 % | 404 fJ | 162 fJ | 60 / 80 pA  | 4 / 2 pA |
| ss | 125 C, 1.08 / 3.00 V | 705 ps | 329 ps | 901 / 446 ps | 48.1 % | 322 fJ | 145 fJ | 187 / 765 pA | 247 / 96 pA |
| ff | -40 C, 1.32 / 3.60 V | 237 ps | 96 ps  | 366 / 96 ps  | 49.3 % | 501 fJ | 191 fJ | 104 / 32 pA | 8 / 1 pA |

X reaches both rails, within 5 %, in every corner, in both the DC and the
transient checks. The static IOVDD current is leakage only (pA, rising to
hundreds of pA at 125 C), in both input states: the output-feedback gating
works. Compare with lab 1 at tt (297 / 157 ps, 245 / 150 fJ): the mirror shifter
has no contention, but its rising edge is diode-limited, and each rising edge
costs the mirror current on top of charging the load.

## Post-layout results (extracted, Magic)

Reference layout built by `apstep-build`, extracted with Magic 8.3
(`extract all`, `ext2spice lvs`, `ext2spice cthresh 0`: devices with their
diffusion areas and all parasitic capacitances, no resistances). It was run on
the same bench. Magic's coupling capacitances come out 30 to 45 % above
klayout-pex (measured on the kit's own sg13g2_LevelUp: Magic's coupling capacitances come out 30 to 45 % above klayout-pex 2.5D, and its delays about 5 % above kpex's), so these numbers are
pessimistic.

| Corner | tpd rise | tpd fall | tr / tf (X) | duty X | E rising X | E falling X | I static IOVDD (A=0 / A=1) |
|--------|---------:|---------:|------------:|-------:|-----------:|------------:|------------------:|
| tt | 558 ps  | 222 ps | 851 / 266 ps  | 48.3 % | 566 fJ | 312 fJ | 4 / 2 pA |
| ss | 1030 ps | 459 ps | 1384 / 643 ps | 47.1 % | 455 fJ | 275 fJ | 250 / 96 pA |
| ff | 332 ps  | 127 ps | 558 / 133 ps  | 49.0 % | 698 fJ | 366 fJ | 8 / 1 pA |

X reaches both rails (5 %) in all three corners after extraction. The rising
edge is the most sensitive to wiring: X, XB, NI and NA each carry 5 to 7 fF of
extracted wiring, and X is charged through the diode.
*These numbers will be regenerated, and perhaps joined by klayout-pex numbers,
by the report generator. Do not copy them into your own report by hand.*

## Files

* `apstep_ls_wilson.symlay` - symbolic source of the reference layout (HV NMOS
  on row 21; the IOVDD well holds the six PMOS from column 86; MPC's drains sit
  on the out column 96).
* `apstep_ls_wilson.cdl` - hand-written LVS reference (lab 1 conventions: one M
  line per device, w = total width, ng = fingers, NMOS bulks on VSS).
* `apstep_ls_wilson.spice` - the same circuit for ngspice (X lines).
* `apstep_ls_wilson.sch` / `.sym` - xschem schematic with the kit symbols
  (`sg13g2_pr/sg13_{lv,hv}_{n,p}mos.sym`), nets joined by labels, and the symbol.
  Netlist it in batch and compare it with the CDL:
  ```
  xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
         -o build/lab23/xs labs/lab3_wilson_mirror/apstep_ls_wilson.sch
  python3 -m flow.spice.compare_netlists labs/lab3_wilson_mirror/apstep_ls_wilson.cdl \
         build/lab23/xs/apstep_ls_wilson.spice            # -> EQUAL
  ```
* `grading.json` - the grader's data for this lab (cell, CDL, pins, bench, points).
* `sizing_sweep.py` - the sweep behind the sizes (writes under `build/lab23/lab3_sizing/`).

Reproduce the reference:

```
cmake -S . -B build/lab23/cmake -DCMAKE_BUILD_TYPE=Release && cmake --build build/lab23/cmake -j4
build/lab23/cmake/apstep-build labs/lab3_wilson_mirror/apstep_ls_wilson.symlay --templates templates \
    --gds build/lab23/gds/apstep_ls_wilson.gds --array 4 --array-gds build/lab23/gds/apstep_ls_wilson_x4.gds
/usr/bin/python3 -m flow.klayout.drc --gds build/lab23/gds/apstep_ls_wilson.gds --cell apstep_ls_wilson \
    --run-dir build/lab23/drc/apstep_ls_wilson                                  # clean (0)
/usr/bin/python3 -m flow.klayout.drc --gds build/lab23/gds/apstep_ls_wilson_x4.gds --cell apstep_ls_wilson_x4 \
    --run-dir build/lab23/drc/apstep_ls_wilson_x4                               # clean (0)
/usr/bin/python3 -m flow.klayout.lvs --gds build/lab23/gds/apstep_ls_wilson.gds --cell apstep_ls_wilson \
    --netlist labs/lab3_wilson_mirror/apstep_ls_wilson.cdl --run-dir build/lab23/lvs/apstep_ls_wilson  # MATCH
python3 -m flow.spice.ls_bench labs/lab3_wilson_mirror/apstep_ls_wilson.spice --subckt apstep_ls_wilson --corner tt
```

## Measured results (generated)

<!-- BEGIN measured results: generated by `make reports` (grader/labs_report.py); do not edit -->

The reference cell `apstep_ls_wilson` as the grader measures it (and grades every submission against it): kit DRC and LVS pass, Magic extraction with all parasitic C, `ls_bench.py` at tt 25 C 1.20/3.30 V, ss 125 C 1.08/3.00 V, ff -40 C 1.32/3.60 V; 10 fF load, 50 ps edges, 20 ns period. Regenerate with `make reports` (summary of all labs: `reports/labs.md`).

| corner | tpd rise | tpd fall | tr / tf (X) | duty X | E rise X | E fall X | I static VDD (A=0 / A=1) | I static IOVDD (A=0 / A=1) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 556 ps | 222 ps | 849 / 265 ps | 48.3 % | 566 fJ | 312 fJ | 57 pA / 72 pA | 3 pA / 1 pA |
| ss | 1030 ps | 459 ps | 1384 / 643 ps | 47.1 % | 455 fJ | 275 fJ | 187 pA / 765 pA | 250 pA / 96 pA |
| ff | 332 ps | 127 ps | 558 / 133 ps | 49.0 % | 698 fJ | 366 fJ | 104 pA / 32 pA | 8 pA / 1 pA |
| tt (kit `sg13g2_LevelUp`) | 659 ps | 779 ps | 243 / 236 ps | 50.6 % | 549 fJ | 442 fJ | 170 pA / 154 pA | 1 pA / 1 pA |
| ss (kit `sg13g2_LevelUp`) | 1684 ps | 1612 ps | 468 / 362 ps | 49.6 % | 561 fJ | 378 fJ | 713 pA / 1.8 nA | 92 pA / 41 pA |
| ff (kit `sg13g2_LevelUp`) | 332 ps | 498 ps | 138 / 176 ps | 50.8 % | 578 fJ | 564 fJ | 261 pA / 63 pA | 7 pA / 1 pA |

Area: slice 80.00 x 18.00 um = 1440 um^2; drawn devices (Activ of the transistors) 37.0 um^2; the kit's cell: 4.75 x 20.04 um, devices 16.9 um^2.
Checks: thick_oxide_on_3v3_side passed.

<!-- END measured results -->
