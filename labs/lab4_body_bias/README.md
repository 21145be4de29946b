# Lab 4 - the body-biased level shifter (LSBB)

> Handout. Pre-layout numbers are schematic-level (no wiring parasitics).
> The post-layout numbers come from the reference layout extracted with Magic.
> Post-layout numbers for **your** layout are filled in by the grader.

## The task

Draw the layout of `apstep_ls_bodybias`, the circuit of this lab (its circuit section below, the
schematic `apstep_ls_bodybias.sch` and its netlist `apstep_ls_bodybias.cdl`), as one slice of the `slice80`
template: 80 x 18 um, the pad pitch of the kit's `sg13g2_io` ring, so that slices of
every lab sit side by side above a row of pads. Hand in its GDS. The grader checks it
with the kit's own DRC and LVS, extracts it with its parasitic capacitances,
simulates it, and compares it with the reference cell, which was drawn to the same
rules. Placement and routing are yours; the devices, their sizes and their connections
are the schematic's.

## What to draw

* One top cell named `apstep_ls_bodybias` (`--cell NAME` grades another name), nothing else at
  the top: a second top cell would never be checked, so the grader refuses it.
* Every device of `apstep_ls_bodybias.cdl` with its model, W, L and fingers (LVS compares models,
  W and L; see "Sizes" below for why they are what they are). Thick-oxide devices
  (`sg13_hv_*`: gate under ThickGateOx) wherever a terminal sees 3.3 V, thin ones
  (`sg13_lv_*`) only where all four terminals stay between VSS and VDD.
* The template's rails from edge to edge and the pins on their tracks (below), so
  that the slice abuts its neighbours.
* Draw it however you like: by hand in KLayout with the kit's technology, or as a
  symbolic source built by the project's generator (`build/cmake/apstep-build
  SOURCE.symlay --templates templates --gds OUT.gds`); `apstep_ls_bodybias.symlay` is the
  reference's source and may be your starting point.

### The template numbers you must respect

`templates/slice80.tmpl`, `apstep-build --template-report`:

| number | value |
|---|---|
| slice | 80.0 x 18.0 um, routing grid 0.5 um (160 columns x 36 rows), 2.0 um side keep-out (columns 4 .. 156 usable) |
| rails | VSS Metal1 rows 1-3, VDD Metal1 rows 16-18, IOVDD Metal3 rows 32-34; the Metal1 rows next to a Metal1 rail (0, 4, 15, 19) stay free |
| thick-oxide edge | y = 9.5 um (row 19): thin devices below by TGO_d 0.34 um, thick devices above by TGO_c 0.34 um |
| pins | A on track `in` (Metal2, column 64, from the bottom edge); X on track `out` (Metal2, column 96, from the top edge) |
| NWell | HV PMOS enclosure NW_c1 0.62 um, LV PMOS NW_c 0.31 um, ntap NW_e 0.24 / NW_e1 0.62 um; NWells of **different nets** at least NW_b1 = 1.8 um apart; thick-oxide N+ Activ at least NW_d1 0.62 um from an NWell |
| fingers | finger pitch 2 columns (1.0 um); L <= 0.62 um fits the pitch; W per finger a multiple of 5 nm, at least 0.30 um |

Specific to this lab: the NB well needs its **own ntap on net NB**, placed
**away from every rail**. An ntap under the VDD rail would tie the well to VDD,
and the builder refuses a node that carries two nets. Write it as

```
tap    TNB ntap at COL ROW contacts=3 net=NB
well   NWB nwell net=NB cover MPI TNB
device MPI sg13_lv_pmos ... b=NB
```

The router then joins TNB to the divider node, the source of MB1 and the drain and
gate of MB2. In the reference the NB well (32.5-37.4 x 4.4-6.1 um) is more than 7 um
from the IOVDD well.

## The pins

<!-- BEGIN pins: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
| pin | what it is |
|---|---|
| `A` | input, 1.2 V domain |
| `X` | output, 3.3 V domain, non-inverting |
| `VDD` | 1.2 V core supply |
| `IOVDD` | 3.3 V I/O supply |
| `VSS` | ground |

A pin is a text label with exactly the pin's name on the text layer of the metal it sits on (`<metal>/25`, e.g. Metal2 10/25), over a wire of that net; LVS compares the labels with the schematic's pins (`apstep_ls_bodybias.cdl`).
<!-- END pins -->

## Pass criteria

Stage by stage; a failed stage stops the later ones (the points and corners are in the
next section).

1. **Input**: a readable GDSII file whose only top cell is `apstep_ls_bodybias` and is not empty.
2. **DRC**: the kit's `run_drc.py` with its extra rules (thick oxide TGO.*, Gat.a3/a4,
   NW.c1 ...), no density rules, on your cell: **0 violations**. The same stage checks
   that the slice **abuts**: its bounding box is exactly 80.0 um wide, the template's
   rails (VSS and VDD on Metal1, IOVDD on Metal3) reach both side edges, and a row of 4
   copies of your cell at x = 0, 80, 160, 240 um, checked by the same kit DRC, has no
   violation that the cell alone does not have (e.g. a rail stopping 0.1 um short of
   the edge: M1.b against the neighbour's rail, reported next to the shared edge).
3. **LVS**: the kit's `run_lvs.py` against `apstep_ls_bodybias.cdl`: **match** (devices, models,
   W, L, nets and the pin labels).
4. **Extraction**: Magic, `ext2spice lvs` + `ext2spice cthresh 0` (all parasitic
   capacitances, no resistances), on a flattened copy.
5. **Simulation**: `flow/spice/ls_bench.py` on the extracted netlist at every graded
   corner: X switches on every input edge with both delays below a quarter period and
   reaches both rails within 5 % of IOVDD (DC sweeps and the settled transient). Then
   the check `thick_oxide_on_3v3_side`: from the extracted netlist and one more
   transient, each transistor's largest |Vgs|, |Vgd|, |Vds|; any `sg13_lv_*` device
   above 1.2 V x 1.1 fails the stage, whatever its name.

**The extra check of this lab** (`body_bias_nwell`, part of the simulation stage: it
fails that stage). From the extracted netlist alone, the input PMOS (`sg13_lv_pmos`
with gate A, i.e. MPI) must have its bulk on a net that is none of VDD, IOVDD and VSS,
and that net must reach the divider: some `sg13_lv_nmos` with its gate and one
diffusion on VDD (the top diode MB1) has its other diffusion on it. MB2 is not looked
at by this check (LVS compares it). LVS checks the well too, because the CDL gives
`MPI ... NB` and not `VDD`: the same layout against a CDL with MPI's bulk on VDD fails
("net VDD ... connect differently: schematic ... bulk of MPI").

## Graded corners and points

<!-- BEGIN grading policy: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
**100 points in all**: 50 for the stages passed, 50 for performance against the reference cell (measured on the same bench, in the same conditions).

| corner | temperature | VDD | IOVDD | your cell must work here | performance points here |
|---|---|---|---|---|---:|
| tt | 25 C | 1.20 V | 3.30 V | yes | 35 |
| ss | 125 C | 1.08 V | 3.00 V | yes | 15 |
| ff | -40 C | 1.32 V | 3.60 V | yes | 0 |

Load 10 fF on X, input edges 50 ps (10-90 %), period 20 ns. A cell that fails at **any** of these corners (X does not switch on every edge, misses a rail by more than 5 % of IOVDD, or a delay exceeds a quarter period) fails the simulation stage: that costs the stage's 15 points and all 50 performance points, at whichever corner it failed.

The simulation stage also runs the check `thick_oxide_on_3v3_side` (a thin-oxide device, sg13_lv_nmos or sg13_lv_pmos, that sees more than 1.32 V = 1.2 V x 1.10 between any two terminals fails the stage) and the lab's own check `body_bias_nwell`.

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

Hand in one GDSII file (`.gds`, not OASIS, not gzipped) whose only top cell is `apstep_ls_bodybias`. To grade it yourself, exactly as the course does, from the repository's top folder:

```
./apstep grade lab4_body_bias apstep_ls_bodybias.gds
```

Exit status 0: every stage passed; 1: a stage failed (the report says which and why); 2: the file could not be graded (unreadable, truncated, empty, another top cell: the message says which, with a code such as `[APS-INP-004]`). A folder of files is graded as a batch: `./apstep grade lab4_body_bias submissions/ -j 4 --csv grades.csv`.

## Where the grade and pictures land

In `build/grader/lab4_body_bias/<your file's name>/` (or `--out DIR`):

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

The lab's reference layout, built from its own source in `labs/lab4_body_bias` by the project's generator, passes every stage:

```
./apstep grade lab4_body_bias --reference-gds try.gds
./apstep grade lab4_body_bias try.gds
```

Damage a copy to see the grader find the fault, e.g. a Metal1 gap below the rule (`/usr/bin/python3 tests/cases/damage/spacing_cut.py try.gds bad.gds --cell apstep_ls_bodybias --layer Metal1`) or a pin label removed (`tests/cases/damage/label_remove.py ... --label X`).

<!-- END grading policy -->

## What you learn

* How a body bias changes a threshold voltage, and how to make it track a supply.
  Here the bias comes from a chain of diode-connected NMOS fed from VDD.
* That a separate NWell is a separate net. The input PMOS gets its own NWell, and
  both the layout and the schematic must say which net that well is on.
* Why the ratio of the body bias to the supply voltage, copied from a low-voltage
  paper, can be wrong at 1.2 V: the source-to-well junction becomes forward biased.
* How a current mirror that switches on only during one output edge cuts the
  contention between pull-up and pull-down. What a circuit has to add so that its
  state stays defined when nothing is switching (a keeper, and no floating node).

## Where the circuit comes from

The reference paper is R. Darvish Khalilabadi and A. Bavafa Toosi, "LSBB: a voltage level shifter based on body biasing" (in Persian), Faculty of Computer Engineering, Sadjad University, Mashhad; received January 2023, revised April 2023 (the copy the course works from does not name the journal). 180 nm, VDDL 0.4 V, VDDH 1.8 V. Read these parts in the original:

* section 3 and Fig. 2: the three blocks, which are the body-bias divider with the
  input inverter, the current mirror, and the pull-up / pull-down stage;
* section 3-1 and Table 1: the sizes;
* section 3-3: the mirror and its two enable NMOS. One enable has its gate on the
  output (feedback), the other on the inverted input;
* section 3-4, eq. (2)-(4): the divider of three diode-connected NMOS,
  V_B = V_DDL - 2 V_GS, and why a lower body voltage lowers |V_T| of the PMOS;
* sections 3-5 and 3-6: the two output transitions.

Fig. 2 itself is not in the text file (the image is missing), and some transistor
names in the text came out garbled when it was copied. The circuit below is
rebuilt from the text. Where it departs from the paper, the reason is given.

## Circuit

Pins, in this order: `A X VDD IOVDD VSS`. `X` follows `A` (non-inverting).

```
 1.2 V domain (thin oxide)            3.3 V domain (thick oxide, sg13_hv_*)

 VDD                                  IOVDD ---+---------+--------+---------------+
  |                                            |         |        |               |
 [MB1] g=d=VDD                              [MP1]g=d=G [MP2]g=G [MPK]g=X        [MPU]g=P
  +---- NB ---------+                          |         |        |               |
 [MB2] g=d=NB       |  (NWell of MPI)          G         +--- P --+--[MNP]g=A     +--- X
  +---- NBL         |                          |              |        |          |
 [MB3] g=d=NBL      |                        [MNF]g=X       [MPB] g=d=M           |
  |                 |                          E              M --[MNM]g=A      [MND]g=N
 VSS      VDD -[MPI b=NB]- AB                [MNE]g=AB      [MPC] g=d=N           |
          A ---+         |                     |              N --[MNA]g=A        VSS
              [MNI]------+                    VSS
               VSS
```

| block | devices | what it does |
|---|---|---|
| body-bias divider | MB1, MB2, MB3 (`sg13_lv_nmos`, diode-connected) | NB = VDD - V_GS(MB1), about 0.76 V at tt. It is the NWell of MPI, so the PMOS's threshold tracks VDD |
| input inverter | MPI (`sg13_lv_pmos`, **bulk NB, its own NWell**), MNI | makes AB in the 1.2 V domain |
| current mirror | MP1 (diode), MP2 x4; enables MNF (gate X) and MNE (gate AB) | carries current only while X = 1 and A = 0, i.e. only during a falling X edge (section 3-3). It lifts P (pull-up off) and, through the diodes, N (pull-down on) |
| level drop P to N | MPB, MPC (diode-connected `sg13_hv_pmos`) | N = P - 2 diode drops. The pull-down gate gets less than IOVDD, which means less contention (section 3-2) |
| P / N / M discharge | MNP, MNA, MNM (gate A) | A = 1: P to 0 V (pull-up fully on), N to 0 V (pull-down off first, so the rising X sees no contention), M to 0 V |
| keeper | MPK (gate X) | holds P at IOVDD while X = 0, after the mirror has switched itself off |
| output stage | MPU (pull-up, gate P), MND (pull-down, gate N) | one PMOS and one NMOS, as in the paper (no output inverter) |

**Oxides.** Only the divider and the input inverter are thin-oxide (`sg13_lv_*`,
VDD domain, below the thick-oxide edge). Every device with a terminal on IOVDD, or on
a node that swings to IOVDD, is thick-oxide (`sg13_hv_*`). That covers the mirror, its
enables, the diodes, the keeper, the P/N/M pull-downs and the output stage. MNE, MNP,
MNA and MNM get only 1.2 V on their gates, but their drains see up to 3.3 V.

### Where this departs from the paper, and why

1. **The body bias is tapped after one diode, not after two.** Eq. (3) gives
   V_B = VDD - 2 V_GS, about VDD/3. At VDDL = 0.4 V that forward biases MPI's
   source-to-well junction by about 0.27 V, which is harmless. At 1.2 V it would
   be about 0.8 V. Same netlist, only MPI's bulk moved to NBL
   (`sizing_sweep.py --bulk NBL`):

   | static I(VDD) | tt | ss | ff | fs 125 C |
   |---|---|---|---|---|
   | bulk on NB (reference, about 0.44 V forward) | 44 nA | 27 nA | 208 nA | 281 nA |
   | bulk on NBL (paper, about 0.8 V forward) | 357 nA | 764 nA | 1.03 uA | 2.1 uA |

   Most of the extra current is the forward-biased junction. On silicon it would also
   inject into the substrate through the parasitic vertical PNP, which the models do
   not include. The reference keeps the paper's three-diode chain and taps
   NB = VDD - V_GS. That node still tracks VDD: NB = 0.76 / 0.69 / 0.84 V at
   tt / ss / ff.
2. **MNP, a direct pull-down of P.** In the paper the pull-up gate is discharged
   only through the two diode-connected PMOS. With thick-oxide PMOS thresholds that
   leaves P near 2 V. The first version of this cell, with only the diode path and
   the keeper, failed in every corner: P stayed at 3.1 V and X never rose.
3. **MPK, a keeper.** Once X has fallen, the paper's mirror turns itself off
   (feedback through MNF). P and N are then held only by charge. An I/O cell must
   hold its state indefinitely, and the bench's DC operating point must exist, so a
   minimum-size keeper holds P at IOVDD while X = 0.
4. **MNM.** While A = 1, node M sits between two off diodes and is held only by
   leakage. The extracted netlist failed the bench's DC operating point: ngspice did
   not converge and landed on X = 0 V at A = 1. A 0.5 um pull-down on M removes the
   floating node.

The paper has 14 transistors; this cell has 17.

## Sizes

| device | model | W total | fingers x Wf | L | role |
|---|---|---|---|---|---|
| MB1, MB2, MB3 | sg13_lv_nmos | 0.3 um | 1 x 0.3 | 0.13 um | divider |
| MPI | sg13_lv_pmos | 1.0 um | 1 x 1.0 | 0.13 um | input inverter, bulk NB |
| MNI | sg13_lv_nmos | 1.0 um | 1 x 1.0 | 0.13 um | input inverter |
| MP1 | sg13_hv_pmos | 1.0 um | 1 x 1.0 | 0.40 um | mirror input |
| MP2 | sg13_hv_pmos | 4.0 um | 4 x 1.0 | 0.40 um | mirror output (x4) |
| MNF, MNE | sg13_hv_nmos | 4.0 um | 2 x 2.0 | 0.45 um | mirror enables |
| MPK | sg13_hv_pmos | 0.3 um | 1 x 0.3 | 0.40 um | keeper |
| MNP | sg13_hv_nmos | 4.0 um | 2 x 2.0 | 0.45 um | P pull-down |
| MPB, MPC | sg13_hv_pmos | 4.0 um | 4 x 1.0 | 0.40 um | diode drop P to M to N |
| MNA | sg13_hv_nmos | 2.0 um | 1 x 2.0 | 0.45 um | N pull-down |
| MNM | sg13_hv_nmos | 0.5 um | 1 x 0.5 | 0.45 um | M pull-down |
| MPU | sg13_hv_pmos | 2.0 um | 2 x 1.0 | 0.40 um | output pull-up |
| MND | sg13_hv_nmos | 2.0 um | 1 x 2.0 | 0.45 um | output pull-down |

Why (sweep: `sizing_sweep.py`; the numbers are tpd rise / fall, schematic):

* **Divider**: minimum W (0.3 um) and L = 0.13 um. In this kit a longer L gives a
  thin NMOS diode more current, not less (tt: 44 nA at L = 0.13 um, 0.8 uA at
  0.62 um). The divider current is then the cell's whole static VDD current.
* **Keeper MPK against MNP**: this is the contention of lab 1 again. The keeper is
  on (gate X = 0) when A rises, and MNP has only 1.2 V of gate drive. MNP 2 um gives
  314 / 717 ps at tt, but 740 ps rise at ss and 633 ps at the sf stress point. MNP
  4 um gives 193 / 725 and 383 ps at ss. A 0.5 um keeper costs another 25 to 110 ps
  of rise. The keeper stays at the minimum width.
* **Diodes MPB/MPC** set the falling edge: the mirror current charges N only
  through them. W = 1 / 2 / 4 / 8 um gives a fall of 1043 / 833 / 725 / 692 ps (tt).
  Gains stop above 4 um, while the area and the load on P keep growing.
* **Mirror MP2 and enables**: MP2 4 um with enables of 2 um gives 771 ps and
  390 fJ per falling X. With enables of 4 um it gives 725 ps and 581 fJ. The
  reference takes the speed; a student who optimises PDP should take 2 um.
* **Output MPU/MND at 2 um**: both are switched without contention (N falls before
  P, and P rises before N). Wider only adds gate load to P and N: 4/4 um gives
  203 / 780 ps.
* **Input inverter at 1.0/1.0 um**: it drives only MNE's gate. MPI at 2 um gains
  about 25 ps at tt.
* PMOS are drawn as 1.0 um fingers and NMOS as 2.0 um fingers. This keeps every
  3.3 V device between row 21 and the IOVDD ntap at row 33.

**What the body bias buys here.** Same netlist, MPI bulk on VDD against NB:
tpd fall 733 against 725 ps (tt), 1344 against 1331 ps (ss), 1123 against 1102 ps
(tt, VDD = 0.9 V). The rise does not change. At 1.2 V the input inverter is not
the critical path; the mirror and the diode chain are. The effect the paper
reports is a low-VDDL effect (0.4 V, input devices in weak inversion). Measuring
that honestly is part of the lab.

## Results, schematic level (pre-layout)

Bench: `flow/spice/ls_bench.py` (ngspice, kit PSP models), 10 fF load, 50 ps input
edges, 20 ns period. Delays are measured from A at 50 % of VDD to X at 50 % of IOVDD.
E is the total over both supplies for the half period after the edge.

| corner | conditions | tpd rise | tpd fall | tr / tf (X) | duty X | E rise X | E fall X | I static VDD (A=0 / A=1) | I static IOVDD (A=0 / A=1) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 27 C, 1.20 / 3.30 V | 193 ps | 725 ps | 133 / 434 ps | 52.7 % | 417 fJ | 581 fJ | 43.6 / 44.3 nA | 2.0 / 5.0 pA |
| ss | 125 C, 1.08 / 3.00 V | 383 ps | 1331 ps | 243 / 721 ps | 54.7 % | 357 fJ | 432 fJ | 25.8 / 27.2 nA | 130 / 374 pA |
| ff | -40 C, 1.32 / 3.60 V | 118 ps | 412 ps | 85 / 262 ps | 51.5 % | 495 fJ | 691 fJ | 207 / 208 nA | 3.6 / 6.7 pA |

It also works at the stress points: sf 1.08/3.6 V at -40 C 264 / 612 ps, at 125 C
404 / 781 ps; fs 1.08/3.0 V at 125 C 275 / 1025 ps. X reaches both rails (within
5 %) in every corner, in DC and in transient.

Compared with lab 1 (297 / 157 ps at tt), the rise is faster, because the pull-up
does not fight a latch. The fall is much slower, because the mirror has to charge
N through two diodes. The static VDD current is nA (the divider) instead of pA.
This is the price of the body bias.

## Results, post-layout (reference layout, Magic extraction)

Reference layout `apstep_ls_bodybias.symlay`, built by `apstep-build` and extracted
with Magic (`extract all`, `ext2spice lvs`, `ext2spice cthresh 0`: all parasitic
capacitance, no resistance). Same bench.

| corner | tpd rise | tpd fall | tr / tf (X) | duty X | E rise X | E fall X | I static VDD | I static IOVDD |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 334 ps | 1086 ps | 218 / 579 ps | 53.8 % | 667 fJ | 927 fJ | 43.6 / 44.3 nA | 2.0 / 5.0 pA |
| ss | 693 ps | 2017 ps | 429 / 1008 ps | 56.6 % | 570 fJ | 698 fJ | 26.1 / 27.4 nA | 131 / 375 pA |
| ff | 192 ps | 607 ps | 132 / 332 ps | 52.1 % | 785 fJ | 1087 fJ | 207 / 208 nA | 3.6 / 6.8 pA |

The cell spreads 17 devices over 28 um, so the wiring capacitance is large. Magic's
coupling capacitance is also 30 to 45 % above kpex 2.5D
(measured on the kit's own sg13g2_LevelUp: Magic's coupling capacitances come out 30 to 45 % above klayout-pex 2.5D, and its delays about 5 % above kpex's). Your own layout's post-layout numbers are filled
in by the grader.

## Files

* `apstep_ls_bodybias.symlay` - the reference layout source (built by `apstep-build`).
* `apstep_ls_bodybias.cdl` - hand-written LVS netlist (lab 1 conventions: one M line
  per device, w = total width, ng = fingers, NMOS bulk VSS, PMOS bulk = its NWell net).
* `apstep_ls_bodybias.spice` - the same circuit for ngspice (X lines).
* `apstep_ls_bodybias.sch` / `.sym` - xschem schematic (kit symbols) and symbol.
  `xschem -n -s -q -x` netlists it equal to the CDL (`flow/spice/compare_netlists.py`).
* `sizing_sweep.py` - the sweeps behind the size table (`--bulk NB|NBL|VDD`).

Reproduce:

```
python3 -m flow.spice.ls_bench labs/lab4_body_bias/apstep_ls_bodybias.spice \
        --subckt apstep_ls_bodybias --corner tt        # or ss, ff
build/cmake/apstep-build labs/lab4_body_bias/apstep_ls_bodybias.symlay --templates templates \
        --gds build/gds/apstep_ls_bodybias.gds --array 4 --array-gds build/gds/apstep_ls_bodybias_x4.gds
```

## Measured results (generated)

<!-- BEGIN measured results: generated by `make reports` (grader/labs_report.py); do not edit -->

The reference cell `apstep_ls_bodybias` as the grader measures it (and grades every submission against it): kit DRC and LVS pass, Magic extraction with all parasitic C, `ls_bench.py` at tt 25 C 1.20/3.30 V, ss 125 C 1.08/3.00 V, ff -40 C 1.32/3.60 V; 10 fF load, 50 ps edges, 20 ns period. Regenerate with `make reports` (summary of all labs: `reports/labs.md`).

| corner | tpd rise | tpd fall | tr / tf (X) | duty X | E rise X | E fall X | I static VDD (A=0 / A=1) | I static IOVDD (A=0 / A=1) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 332 ps | 1083 ps | 217 / 579 ps | 53.8 % | 667 fJ | 929 fJ | 41.6 nA / 42.2 nA | 2 pA / 4 pA |
| ss | 693 ps | 2017 ps | 429 / 1008 ps | 56.6 % | 570 fJ | 698 fJ | 26.1 nA / 27.4 nA | 131 pA / 375 pA |
| ff | 192 ps | 607 ps | 132 / 332 ps | 52.1 % | 785 fJ | 1087 fJ | 207.3 nA / 207.8 nA | 4 pA / 7 pA |
| tt (kit `sg13g2_LevelUp`) | 659 ps | 779 ps | 243 / 236 ps | 50.6 % | 549 fJ | 442 fJ | 170 pA / 154 pA | 1 pA / 1 pA |
| ss (kit `sg13g2_LevelUp`) | 1684 ps | 1612 ps | 468 / 362 ps | 49.6 % | 561 fJ | 378 fJ | 713 pA / 1.8 nA | 92 pA / 41 pA |
| ff (kit `sg13g2_LevelUp`) | 332 ps | 498 ps | 138 / 176 ps | 50.8 % | 578 fJ | 564 fJ | 261 pA / 63 pA | 7 pA / 1 pA |

Area: slice 80.00 x 18.00 um = 1440 um^2; drawn devices (Activ of the transistors) 40.3 um^2; the kit's cell: 4.75 x 20.04 um, devices 16.9 um^2.
Checks: thick_oxide_on_3v3_side passed, body_bias_nwell passed.

<!-- END measured results -->
