# Lab 1 - the cross-coupled level shifter (DRAFT)

> Draft handout section. All numbers below are **schematic-level, pre-layout**
> (no wiring parasitics). Post-layout numbers come later from the extracted
> layout with the same bench.

## Circuit and sizes

`apstep_ls_cc6t` moves a logic signal from the 1.2 V core domain (VDD) to the
3.3 V I/O domain (IOVDD). It is the conventional six-transistor
cross-coupled up-shifter:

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

Pins, in this order: `A X VDD IOVDD VSS`. `X` follows `A` (non-inverting).

* **MN0/MP0** (thin oxide, `sg13_lv_*`, VDD domain) make `AB`, the inverse
  of `A`, so the two pull-downs get complementary 1.2 V gate signals.
* **MN1/MN2** (thick oxide, `sg13_hv_nmos`) pull `XB` or `X` to ground. Their
  gates only ever see 1.2 V, but their drains see 3.3 V, so they must be
  thick-oxide devices.
* **MP1/MP2** (thick oxide, `sg13_hv_pmos`) are the cross-coupled loads: the
  side that is pulled low turns on the PMOS of the other side, which then
  pulls that side up to IOVDD and turns its own PMOS off. No static
  current flows once it has switched.

The main design problem is **contention**. When `A` rises, MN1 has to pull
`XB` down while MP1 is still fully on (its gate `X` is at 0 V, so
|Vgs| = 3.3 V). MN1 only gets Vgs = 1.2 V (1.08 V in the slow corner),
which is close to the thick-oxide threshold voltage. So the NMOS must be
much wider than the PMOS, or the latch never flips. But the same weak PMOS
is also what charges the output load, so making it too weak makes the
rising edge slow.

| Device   | Model          | W total | fingers x Wf | L       | Role              |
|----------|----------------|---------|--------------|---------|-------------------|
| MN0      | sg13_lv_nmos   | 1.0 um  | 1 x 1.0 um   | 0.13 um | input inverter    |
| MP0      | sg13_lv_pmos   | 2.0 um  | 1 x 2.0 um   | 0.13 um | input inverter    |
| MN1, MN2 | sg13_hv_nmos   | 6.0 um  | 2 x 3.0 um   | 0.45 um | pull-downs        |
| MP1, MP2 | sg13_hv_pmos   | 0.5 um  | 1 x 0.5 um   | 0.40 um | cross-coupled pair |

Why these sizes (sweep: `sizing_sweep.py`, W_N 1 to 8 um, W_P 0.3 to 2 um):

* All lengths are the minimum the layout generator allows for each device
  type (hv NMOS 0.45, hv PMOS 0.40, lv 0.13). The pull-downs need all the
  drive they can get. The PMOS are made weak by keeping them narrow, not
  by making them longer: a longer PMOS adds gate load on X/XB and gains
  nothing.
* W_N / W_P = 12. With W_N = 1 um the cell fails even at tt once
  W_P >= 0.5 um. With W_N = 4 um it fails at ss once W_P = 1.2 um. At
  6 / 0.5 the latch still flips in a stress point beyond the required
  corners: sf models, VDD = 1.08 V, IOVDD = 3.6 V, at -40 C and at 125 C.
  It also keeps working down to about VDD = 0.9 V at nominal IOVDD in tt,
  ss, sf and fs (1.0 V for sf with IOVDD = 3.6 V).
* The rising edge of X is set by the 0.5 um PMOS charging 10 fF; the falling
  edge by MN2 against that PMOS. W_P = 0.5 balances the two: 0.3 um makes
  the rise slower (tt 411 ps), and 0.7 to 0.8 um loses contention margin
  (the ss delays roughly double at W_N = 4 um). A wider W_N (8 um) helps only
  a little and costs area.
* 6 um is drawn as 2 fingers of 3.0 um, which fits the generator limit of
  Wf <= 4.0 um and gives a compact, symmetric pull-down. The input inverter
  (1.0/2.0 um) drives only the gate of MN2. Doubling it gains only about 20 ps
  of tpd fall at tt.

### Schematic-level results (pre-layout)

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
python3 flow/spice/ls_bench.py labs/lab1_cross_coupled/apstep_ls_cc6t.spice \
        --subckt apstep_ls_cc6t --corner tt      # or ss, ff; --json for JSON
```

### Files

* `apstep_ls_cc6t.sch` / `.sym` - xschem schematic (kit symbols) and symbol.
* `apstep_ls_cc6t.cdl` - hand-written LVS reference for the kit's KLayout LVS.
* `apstep_ls_cc6t.spice` - the same circuit for ngspice (kit devices are
  subckts, so X lines).
* `sizing_sweep.py` - the sizing sweep behind the table.

### Note for layout: multi-finger devices and LVS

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

The reference slice `apstep_ls_cc6t` as the grader measures it (and grades every submission against it): kit DRC and LVS pass, Magic extraction with all parasitic C, `ls_bench.py` at tt 27 C 1.20/3.30 V, ss 125 C 1.08/3.00 V; 10 fF load, 50 ps edges, 20 ns period. Regenerate with `make reports` (summary of all labs: `reports/labs.md`).

| corner | tpd rise | tpd fall | tr / tf (X) | duty X | E rise X | E fall X | I static VDD (A=0 / A=1) | I static IOVDD (A=0 / A=1) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 400 ps | 206 ps | 514 / 255 ps | 49.0 % | 322 fJ | 242 fJ | 60 pA / 80 pA | 1 pA / 1 pA |
| ss | 707 ps | 439 ps | 839 / 635 ps | 48.7 % | 282 fJ | 223 fJ | 187 pA / 765 pA | 63 pA / 63 pA |
| tt (kit `sg13g2_LevelUp`) | 662 ps | 783 ps | 245 / 237 ps | 50.6 % | 550 fJ | 443 fJ | 180 pA / 171 pA | 1 pA / 1 pA |
| ss (kit `sg13g2_LevelUp`) | 1684 ps | 1612 ps | 468 / 362 ps | 49.6 % | 561 fJ | 378 fJ | 713 pA / 1.8 nA | 92 pA / 41 pA |

Area: slice 80.00 x 18.00 um = 1440 um^2; drawn devices (Activ of the transistors) 19.0 um^2; the kit's cell: 4.75 x 20.04 um, devices 16.9 um^2.
Checks: thick_oxide_on_3v3_side passed.

<!-- END measured results -->
