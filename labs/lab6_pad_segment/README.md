# Lab 6 - a short pad-ring segment

> Handout. The lab slices are 80 um wide so that they sit on the pitch of the kit's
> `sg13g2_io` pads. In this lab you assemble a short segment of a real pad ring from
> them. How the lab, its reference and its grader were built (the kit's pads as read
> from the kit, the measured results, why LVS compares the pads as it does, the kit
> model erratum the bench needs) is in `docs/lab6-pad-segment.md`.

## The task

Assemble the top cell `apstep_pad_segment`: five of the kit's I/O pads side by side at the
80 um pitch, one lab slice on the core side of each, the slices abutted, the slices'
supplies strapped to the pads' rails, and the output of the slice above the analog pad
driving that pad. Hand in its GDS. The grader checks that the pads are the kit's own,
unchanged and in their places, runs the kit's DRC and LVS on the whole segment, and
simulates the slice that drives the pad together with the pad.

## What to draw

* **The pads**, by reference: instances of the kit's cells (from
  `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds`), placed directly in your top cell,
  upright, pad i at x = 80 i um, y = 0 (its core side at y = 180 um). Never edit,
  rename or flatten a pad: the grader compares each with the kit's cell of that name
  (XOR) and refuses one that differs. The order is the assignment's (`segment.json`):

  | i | pad | slice above it | its output |
  |---|---|---|---|
  | 0 | `sg13g2_IOPadIOVss` | lab 2's `apstep_ls_diode` | open (X0) |
  | 1 | `sg13g2_IOPadIOVdd` | lab 3's `apstep_ls_wilson` | open (X1) |
  | 2 | `sg13g2_IOPadVdd` | lab 1's `apstep_ls_cc6t` | open (X2) |
  | 3 | `sg13g2_IOPadAnalog` | lab 1's `apstep_ls_cc6t` | the analog pad's node `pad` |
  | 4 | `sg13g2_IOPadVss` | lab 4's `apstep_ls_bodybias` | open (X4) |

* **The slices**: each one its own cell instance (your own lab layouts or the labs'
  references), on the core side of its pad, mirrored in y so that its output track
  faces the pad, 8 um above the pads' core edge, abutted: their rails join from slice
  to slice. The bench cuts out the cell above the analog pad, so that one must be a
  single instance.
* **The straps**: each slice's VSS into the pads' vss rail and VDD into their vdd rail
  (the reference: a via stack to Metal5 for VSS, to Metal4 then Metal3 for VDD); IOVDD
  from the slices' Metal3 rail to the pads' iovdd rail; slice 3's X (Metal2) across the
  gap to the analog pad's core-side pin `pad` (Metal2, x 26.1 .. 50.9 um of that pad).
* What a student needs to know about the pads (read from the kit's LEF and GDS): 80 x
  180 um, core side at y = 180; supply rails across the full width on Metal3 .. TopMetal1,
  from the core side on Metal3: vdd y 160-178, vss 140-158, iovss 126-134, iovdd 93.5-119
  and 66-91.5, iovss 34.5-60 and 6-32.5 (on Metal4 vdd and vss swap). Every layer from
  Metal3 up carries an iovss rail between the core and the iovdd rails, so IOVDD cannot be
  reached across a pad: bring it round the end of the segment (the reference: Metal3 at
  x -8 .. -4 um into the iovdd rail's end). The analog pad's `pad` is the pad node itself;
  `padres` is behind its secondary-protection resistor. A 3.3 V slice output may drive
  `pad`; it must never drive an `sg13g2_IOPadOut*`'s `c2p`, a 1.2 V input.

## The pins

<!-- BEGIN pins: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
| pin | what it is |
|---|---|
| `A0` | input of the slice above pad 0 (1.2 V) |
| `A1` | input of the slice above pad 1 |
| `A2` | input of the slice above pad 2 |
| `A3` | input of the slice above pad 3 (the one that drives the analog pad) |
| `A4` | input of the slice above pad 4 |
| `X0` | output of the slice above pad 0, left open (3.3 V) |
| `X1` | output of the slice above pad 1, left open |
| `X2` | output of the slice above pad 2, left open |
| `X4` | output of the slice above pad 4, left open |
| `pad` | the analog pad's node (its core-side pin), driven by slice 3's X |
| `padres` | the analog pad's node behind its secondary-protection resistor |
| `vdd` | 1.2 V core supply (the pads' vdd rail and every slice's VDD) |
| `vss` | core ground (the pads' vss rail and every slice's VSS) |
| `iovdd` | 3.3 V I/O supply (the pads' iovdd rail and every slice's IOVDD) |
| `iovss` | I/O ground (the pads' iovss rail) |

A pin is a text label with exactly the pin's name on the text layer of the metal it sits on (`<metal>/25`, e.g. Metal2 10/25), over a wire of that net; LVS compares the labels with the schematic's pins (`apstep_pad_segment.cdl`).
<!-- END pins -->

The reference labels the slice inputs and outputs with Metal2 text (10/25) on the slices'
tracks and the supplies with Metal3 text (30/25) on the rails.

## Pass criteria

Stage by stage; a failed stage stops the later ones (points and corners in the next
section).

1. **Input**: one top cell `apstep_pad_segment`; every kit pad instanced directly in it, in
   the assignment's order at x = 80 i, y = 0, upright, each the kit's own cell (the XOR
   with the kit's cell of that name is empty); otherwise [APS-SEG-101] .. [APS-SEG-104]
   say which pad and what.
2. **DRC**: the kit's DRC (main deck and extra rules, no density) on your segment and, at
   the same time, on the same pads alone at your places. The kit's pads carry DRC markers
   of their own (Cnt.b and TV2.b in the IOVdd and Vdd pads): they are not yours. Pass: every
   marker of the segment is one of the pads' own (same rule, same place) and none of theirs
   is missing; a marker you added is named with its rule and place [APS-SEG-201].
3. **LVS**: the kit's LVS (deep mode) of the whole segment against `apstep_pad_segment.cdl`:
   match [APS-SEG-301]. The pads' insides are compared with the kit LVS's own extraction of
   the same pads alone (the kit's pad netlists do not match the kit's pad layouts in its own
   LVS); everything you add (slices, straps, vias, the top-level nets) is compared with the
   hand-written netlist.
4. **Simulation**: the slice cell above the analog pad, cut out and extracted by Magic
   with every parasitic capacitance, with the kit's `sg13g2_IOPadAnalog` SPICE on its
   output, in ngspice at every graded corner: the pad node reaches 95 % and 5 % of IOVDD,
   each delay under a quarter period, no pad diode forward biased [APS-SEG-401] ..
   [APS-SEG-404]. Your delays are shown beside the reference's.

## Graded corners and points

<!-- BEGIN grading policy: written from grading.json by `make handouts` (grader/handout.py); do not edit -->
**100 points in all**, for the stages passed.

| corner | temperature | VDD | IOVDD | the segment must work here |
|---|---|---|---|---|
| tt | 25 C | 1.20 V | 3.30 V | yes |
| ss | 125 C | 1.08 V | 3.00 V | yes |

A failure at any of these corners fails the simulation stage.

| stage | points | a failure here |
|---|---:|---|
| input | 0 | the file is not graded (exit 2); fix it and submit again |
| drc | 40 | stops the grading: later stages earn nothing |
| lvs | 40 | stops the grading: later stages earn nothing |
| simulation | 20 | stops the grading: later stages earn nothing |

| stage | what is checked |
|---|---|
| input | one top cell apstep_pad_segment; every kit pad instanced directly in it, unchanged (XOR against the kit's cell of that name is empty), in the assignment's order at x = i * pitch, y = 0, upright |
| drc | kit run_drc.py --no_density with its extra rules on the segment and on the same pads alone (baseline), at once; pass = every segment marker is a baseline marker (same rule, same geometry) and no baseline marker is missing; never --disable_extra_rules, no rule dropped |
| lvs | kit run_lvs.py, deep mode, against the hand-written netlist; the pads' insides from the kit's own extraction of the pads alone (docs/lab6-pad-segment.md: the kit CDL's pad subcircuits do not match the kit's pad layouts in the kit LVS); the same run against the kit CDL's subcircuits is reported, not graded |
| simulation | the slice cell above the signal pad, extracted by Magic with parasitic C, with the kit's pad SPICE, in ngspice at the corners above: the pad node reaches 95 % of IOVDD and 5 % of it, each delay under a quarter period, no pad diode forward biased (the kit model erratum's condition); delays reported beside the reference's |

## How to submit

Hand in one GDSII file (`.gds`, not OASIS, not gzipped) whose only top cell is `apstep_pad_segment`. To grade it yourself, exactly as the course does, from the repository's top folder:

```
./apstep grade lab6_pad_segment apstep_pad_segment.gds
```

Exit status 0: every stage passed; 1: a stage failed (the report says which and why); 2: the file could not be graded (unreadable, truncated, empty, another top cell: the message says which, with a code such as `[APS-INP-004]`). A folder of files is graded as a batch: `./apstep grade lab6_pad_segment submissions/ -j 4 --csv grades.csv`.

## Where the grade and pictures land

In `build/grader/lab6_pad_segment/<your file's name>/` (or `--out DIR`):

| file | what |
|---|---|
| `report.md` | the grade, each stage with what to fix, the measurements beside the reference's, the points item by item |
| `grade.json` | everything in the report, for scripts |
| `layout.png` | the slices above the pads, with a scale bar, the kit's layer legend and the pin names; every DRC marker your segment added (not the pads' own) numbered as the report lists them |
| `submitted.gds` | the bytes that were graded (your own file is never written to) |

A second grade into the same folder keeps the first as `report.md.~1~`, `grade.json.~1~`, `layout.~1~.png`.

## A reference to try the grader on

The lab's reference layout, built from its own source in `labs/lab6_pad_segment` by the project's generator, passes every stage:

```
./apstep grade lab6_pad_segment --reference-gds try.gds
./apstep grade lab6_pad_segment try.gds
```

Damage a copy to see the grader find the fault, e.g. a Metal1 gap below the rule (`/usr/bin/python3 tests/cases/damage/spacing_cut.py try.gds bad.gds --cell apstep_pad_segment --layer Metal1`) or a pin label removed (`tests/cases/damage/label_remove.py ... --label A0`).

<!-- END grading policy -->

## Files

| file | what |
|---|---|
| `segment.json` | the assignment and the reference assembly, as data: pads, slices, strap positions |
| `apstep_pad_segment.cdl` | the hand-written top netlist: the pads by their kit CDL subcircuit names, the slices by theirs |
| `grading.json` | the grading policy (kind `pad_segment`): stages, points, bench corners |

The reference is built from `segment.json` by `flow/klayout/pad_segment.py` (slices by
`apstep-build`, pads by reference from `$PDK_ROOT` at build time, never copied into the
repository); its checks alone: `python3 -m flow.klayout.pad_segment_check --spec
labs/lab6_pad_segment/segment.json --builder build/cmake/apstep-build --out-dir build/lab6`.
