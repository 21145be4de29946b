# Lab 6, the pad-ring segment: how the lab and its grader were built

The design log of `labs/lab6_pad_segment` (the handout a student reads is that folder's
README.md): the kit's pads as read from the kit, the reference segment, its checks and
measured results, why LVS compares the pads as it does, the kit model erratum the bench
needs, and the cases that must fail.

The lab slices are 80 um wide so that they sit on the sg13g2_io pad pitch. In this lab
you assemble a short segment of a real pad ring: five of the kit's I/O cells side by side
at the 80 um pitch, one apstep slice on the core side of each, the slices abutted, the
supplies strapped to the pads' rails and one slice driving a signal pad.

## What is where

| file | what |
|---|---|
| `labs/lab6_pad_segment/segment.json` | the reference assembly, as data: pads, slices, strap positions |
| `labs/lab6_pad_segment/apstep_pad_segment.cdl` | the hand-written top netlist: the pads by their kit CDL subcircuit names, the slices by theirs |
| `labs/lab6_pad_segment/grading.json` | the grading policy (kind `pad_segment`): stages, points, bench corners |
| `../grader/segment.py` | `apstep grade lab6_pad_segment FILE.gds`: the stages below on a student's segment |
| `../flow/klayout/pad_segment.py` | builds the GDS from `segment.json` (slices by `apstep-build`, pads by reference from `$PDK_ROOT`); reads a segment back (pads, their places, the XOR against the kit's pads) |
| `../flow/klayout/pad_segment_check.py` | the checks (DRC with the pads' baseline, LVS) |
| `../flow/klayout/pad_segment_sim.py` | the through-the-pad bench |
| `../flow/spice/kit_errata.py` | the one kit model erratum the bench needs (below) |

```
make tools
./apstep grade lab6_pad_segment my_segment.gds          # exit 0 pass, 1 a stage failed, 2 bad input
./apstep grade lab6_pad_segment submissions/            # every .gds in the folder, one after another; grades.csv
python3 -m flow.klayout.pad_segment_check --spec labs/lab6_pad_segment/segment.json \
        --builder build/cmake/apstep-build --out-dir build/lab6      # the reference's DRC and LVS alone
```

## The kit's pads (read from the kit's LEF, GDS, CDL and Verilog)

- 80 x 180 um; the core side is y = 180 (p2c, c2p and the analog pad's core pin end there),
  the bond-pad side y = 0.
- Supply rails run the full width on Metal3, Metal4, Metal5 and TopMetal1 (TopMetal2 too,
  broken in the Vdd/IOVdd pads): from the core side, Metal3 vdd y 160-178, vss 140-158,
  iovss 126-134, iovdd 93.5-119 and 66-91.5, iovss 34.5-60 and 6-32.5. On Metal4 vdd and vss
  swap: vss is the outer comb (about y 162-178).
- Every layer from Metal3 up carries the iovss rail between the core and the iovdd rails,
  so iovdd cannot be reached across a pad: the reference brings IOVDD round the left end of
  the segment (Metal3, x -8 to -4) into the iovdd rail's end.
- `sg13g2_IOPadAnalog`: its core-side pin `pad` (Metal2, x 26.1-50.9) is the pad node itself
  (Verilog `assign pad = padres`); `padres` is behind the secondary-protection resistor.
  A slice's 3.3 V output may drive it. `sg13g2_IOPadOut*`'s `c2p` is a 1.2 V input (the pad
  shifts it itself): a 3.3 V slice output must not go there.

## The reference

| pad (x) | slice | output |
|---|---|---|
| sg13g2_IOPadIOVss (0) | apstep_ls_diode | open (X0) |
| sg13g2_IOPadIOVdd (80) | apstep_ls_wilson | open (X1) |
| sg13g2_IOPadVdd (160) | apstep_ls_cc6t | open (X2) |
| sg13g2_IOPadAnalog (240) | apstep_ls_cc6t | the analog pad's node |
| sg13g2_IOPadVss (320) | apstep_ls_bodybias | open (X4) |

Slices sit 8 um above the pads' core edge, mirrored in y so the output track faces the pad.
Per slice: VSS via stack to a Metal5 strap into the pads' Metal5 vss rail; VDD via stack to
Metal4, down to Metal3 in the gap, into the Metal3 vdd rail. IOVDD: the slices' Metal3 rail
(continuous across the abutted slices) to the left-end strap.

## Checks and measured results (reference, this machine)

- **DRC**: the kit's main deck and extra rules, on the segment and on the same pads alone at
  the same places. Baseline (pads alone): 210 markers, Cnt.b 166 and TV2.b 44, by pad:
  sg13g2_IOPadIOVdd 83 Cnt.b + 22 TV2.b, sg13g2_IOPadVdd 83 Cnt.b + 22 TV2.b, the IOVss,
  Analog and Vss pads none. The segment: the same 210 markers, each at the same place;
  0 added by the apstep geometry. About 90 s per run, the two runs at once.
- **LVS**: the kit's LVS, deep mode: match. The pads' subcircuits are the kit LVS's own
  extraction of the pads alone (made at build time), not the kit CDL's: on these pads the
  kit's LVS extracts the poly resistors as wires (they carry no PolyRes 128/0 marker, so the
  RC-clamp resistor chain and the analog pad's padres resistor short out), and the ptap1
  ties and iovss pieces come out differently; the CDL version
  (`<out>/apstep_pad_segment.lvs.cdl`, the kit CDL's subcircuits cut at build time with
  their tie and rppd lines rewritten for the kit's reader) is run and reported: mismatch,
  inside the pads only. The slices, straps and the top netlist are compared either way.
- **Through-the-pad simulation** (`pad_segment_sim.py`, tt ss ff of `ls_bench.CORNERS`): the
  `apstep_ls_cc6t` slice above the analog pad, extracted by Magic with every parasitic C, with
  the kit's `sg13g2_IOPadAnalog` SPICE and nothing else on the pad node:

  | corner | delay A rise -> pad rise | delay A fall -> pad fall | pad high / low |
  |---|---|---|---|
  | tt (27 C, 1.20 / 3.30 V) | 3.79 ns | 1.61 ns | 3.296 V / 3 uV |
  | ss (125 C, 1.08 / 3.00 V) | 6.44 ns | 3.86 ns | 2.906 V / 25 uV |
  | ff (-40 C, 1.32 / 3.60 V) | 2.50 ns | 0.76 ns | 3.600 V / 1 uV |

  The pad's clamps and antenna diodes are a few pF: the slice's 0.5/0.4 um latch PMOS charges
  them in nanoseconds, where it drives 10 fF in about 0.6 ns. A student's slice is measured
  on the same bench beside these numbers.
- **Kit model erratum** (`flow/spice/kit_errata.py`, `darea_tt`). With the kit's diode card as
  it is, ngspice 45 stops ("timestep too small ... trouble with node d.xc.xdn.d1#internal")
  or stalls as soon as the pad node moves. Bisected to one `darea` diode of area 1.98 um2
  (the secondary protection's `dantenna l=3.1u w=0.64u`) driven through 2 kOhm: removing its
  transit time `tt` (701 ns), or its soft breakdown `nbv`, or its `rs` each lets it run;
  `tcv`, `isr`, `ik` do not; areas above about 5 um2 run as they are. The bench reads a
  run-time copy of the kit's `diodes.lib` (under the run folder, never in the repository)
  with darea's `tt = 0`. `tt` only sets the diffusion charge of a forward-biased junction;
  the bench checks on its own waveforms that no pad diode is forward biased (pad and padres
  within VSS - 0.3 V .. IOVDD + 0.3 V) and a run where that fails is not functional. Where
  the kit's card runs as it is (the analog pad less its secondary protection), the erratum
  moves the delays by 0.04 % (rise) and 0.09 % (fall): `integration.lab6.grade.errata`.
  The erratum refuses to patch a kit whose card text is not the one it was written for.

## The LVS decision

The kit's own LVS cannot match the kit's pad layouts against the kit's pad CDL (the pads'
poly resistors carry no PolyRes marker, so they extract as wires; the ties and iovss pieces
come out differently). The lab therefore compares the pads' insides with the kit LVS's own
extraction of the same pads alone, made at build time from the student's own placements,
and compares everything the segment adds (slices, straps, vias, the top netlist) with the
hand-written netlist. That is the graded LVS. The same run against the kit CDL's pad
subcircuits is still made and reported (mismatch, inside the pads only), so the day the kit
marks its resistors the lab can switch with one line.

## Grading (`apstep grade lab6_pad_segment FILE.gds`)

Stages in order, a failed stage stops the later ones (`grading.json`, 100 points):

| stage | points | passes when |
|---|---|---|
| input | 0 | one top cell `apstep_pad_segment`; the kit pads instanced directly in it, in the assignment's order at x = 80 i, y = 0, upright, each the kit's own cell (the XOR with the kit's cell of that name is empty); otherwise [APS-SEG-101..104] say which pad and what |
| drc | 40 | every kit DRC marker of the segment is one of the pads' own (the same pads alone at the student's places, the baseline) and none of theirs is missing; an added marker is named with its rule and place [APS-SEG-201] |
| lvs | 40 | the kit LVS (deep) matches the segment against `apstep_pad_segment.cdl` as above [APS-SEG-301] |
| simulation | 20 | the slice cell above the analog pad, cut out and extracted by Magic, drives the pad node to 95 % / 5 % of IOVDD within a quarter period at tt and ss, no pad diode forward biased [APS-SEG-401..404]; the delays are shown beside the reference's |

Each slice must be its own cell instance on the core side of its pad (the bench extracts
the one above the signal pad). The baseline and the netlists depend only on the pads'
places and the lab's sources: they are made once and kept in `build/grader/cache/`.
The report (`report.md` with a picture of the segment, `grade.json`) lands in
`build/grader/lab6_pad_segment/<student>/`; an earlier grade is kept as `grade.json.~N~`.
A folder of submissions gets one folder per student and `grades.csv` (points, the stage a
failed one stopped at, the delays at tt and ss).

## Must fail (ctest `integration.lab6.*`, and graded: `integration.lab6.grade.*`)

| test | fault | caught by |
|---|---|---|
| `off_pitch` | slice 2 placed 1 um off the pitch | LVS: the 1 um gap cuts the abutted IOVDD rail, slices 2-4 lose IOVDD. The kit DRC adds no marker (measured: the 1 um overlap falls in the neighbour's keep-out) |
| `iovdd_cut` | the IOVDD strap left out: no slice has IOVDD | LVS |
| `output_open` | slice 3's output not strapped to the analog pad | LVS |
| `grade.inputs` | the pads swapped; one shape of a kit pad deleted; a pad inside a cell of the student's; the top cell renamed | input: [APS-SEG-102], [APS-SEG-104] (with where the XOR differs), [APS-SEG-101]; exit 2 naming the file and the cell |
| `grade.drc_added` | a 0.10 um Metal1 sliver beside a slice | DRC: [APS-SEG-201] M1.a at its place; LVS not run |
| `grade.output_open` | slice 3's output not strapped, graded | DRC passes (40 points), LVS [APS-SEG-301], no simulation |
| `grade.bench` | 2 nF on the pad node; a pad node 0.5 V below VSS | the bench's verdict: not functional; the erratum's condition fails |
