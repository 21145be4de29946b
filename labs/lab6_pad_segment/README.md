# Lab 6: a short pad-ring segment

The lab slices are 80 um wide so that they sit on the sg13g2_io pad pitch. In this lab
you assemble a short segment of a real pad ring: five of the kit's I/O cells side by side
at the 80 um pitch, one apstep slice on the core side of each, the slices abutted, the
supplies strapped to the pads' rails and one slice driving a signal pad.

## What is where

| file | what |
|---|---|
| `segment.json` | the reference assembly, as data: pads, slices, strap positions |
| `apstep_pad_segment.cdl` | the hand-written top netlist: the pads by their kit CDL subcircuit names, the slices by theirs |
| `grading_segment.json` | the grading policy |
| `../../flow/klayout/pad_segment.py` | builds the GDS from `segment.json` (slices by `apstep-build`, pads by reference from `$PDK_ROOT`) |
| `../../flow/klayout/pad_segment_check.py` | the checks (DRC with the pads' baseline, LVS) |
| `../../flow/klayout/pad_segment_sim.py` | the through-the-pad bench (work in progress, below) |

```
make tools
python3 flow/klayout/pad_segment_check.py --spec labs/lab6_pad_segment/segment.json \
        --builder build/cmake/apstep-build --out-dir build/lab6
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
- **Through-the-pad simulation**: NOT DONE. `pad_segment_sim.py` builds the deck (Magic-
  extracted slice, kit `sg13g2_io.spi`, `.global sub!`), but ngspice stops at the first
  input edge with "timestep too small" at tt (the slice's 0.5/0.4 um pull-up charging the
  analog pad's clamps); no delay is reported yet.

## Must fail (ctest `integration.lab6.*`)

| test | fault | caught by |
|---|---|---|
| `off_pitch` | slice 2 placed 1 um off the pitch | LVS: the 1 um gap cuts the abutted IOVDD rail, slices 2-4 lose IOVDD. The kit DRC adds no marker (measured: the 1 um overlap falls in the neighbour's keep-out) |
| `iovdd_cut` | the IOVDD strap left out: no slice has IOVDD | LVS |
| `output_open` | slice 3's output not strapped to the analog pad | LVS |
