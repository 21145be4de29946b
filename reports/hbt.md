# HBT current-mode cells (issue 23): where they stand

Hand-written. The measured tables are `reports/hbt_bench.md` (`make hbt-report`) and the
issue's target rows `reports/targets/hbt.json` (every one unmet, each with its reason: every
target is stated on the extracted netlist, and there is no layout).

## 1. The npn13G2 device: blocked, and why

The issue asks for an npn13G2 drawn by apstep's own generator, recognised by the kit's LVS
with its emitter size, with no kit PCell instance and no kit cell copied or traced. Reading the
kit, that device cannot be made sound:

**The kit withholds the HBT's layout rules.** The kit's layout rules
(`libs.doc/doc/SG13G2_os_layout_rules.pdf`, rev. 0.4, section 6.1 "Bipolar Design Rules"):

> Bipolar design rules are not disclosed due to IP reasons. Additional layers will be added
> during the tape out procedure for mask generation. Changing the given layouts may result in
> catastrophic device malfunction. [...] Do not modify these layouts/abstracts.
>
> Strict design rule: Do not flatten the HBT layout cells and do not place any shapes, except
> metal for connections, in bipolar TRANS regions. [...] Any modification in bipolar transistor
> results in non-working device.

What section 6.1.3 does state is the outside of the device only: npnG2.a-f (the Activ/pSD
substrate-tie ring encloses TRANS, 0.20 pSD enclosure, 1.21 um to unrelated N+Activ, NWell,
PWell:block, nBuLay, nSD:block, 0.90 to GatPoly and SalBlock, 0.27 to Cont) and the emitter
lengths (npn13G2.a: 0.90 um exactly). `sg13g2_tech_default.json` holds no more (npn_ring 1.08,
npn13G2_bR 4000). The inside (emitter window against Activ:mask and the base region nSD:block,
the collector strip, the base contact, HeatTrans) has no rule value anywhere in the kit's
description; its only source is the PCell's own geometry. So a generator has two choices, and
both are ruled out:
- draw the PCell's shapes: that is tracing the kit's device (the field's first rule, and the
  issue's "no kit cell copied");
- draw any other inside: by the kit's own words a non-working device.

**The kit's checks do not see the inside.** The LVS deck recognises the device by layer
combination and the emitter's bounding box only
(`libs.tech/klayout/tech/lvs/rule_decks/bjt_derivations.lvs`):

```
npn_mk = trans_drw.and(pwell).and(ptap_holes)
npn13G2_e_ = emwind_drw.and(activ_mask).and(nsd_block).and(npn_mk).not(npn13G2_e_exc)
# npn13G2 is a fixed device (0.07um X 0.9um)
npn13G2_e_pin = npn13G2_e_.with_bbox_min(0.07.um).with_bbox_max(0.9.um).with_area(0.063.um)
npn13G2_b_pin = nsd_block.and(npn_mk).not(npn13G2_b_exc)
npn13G2_c_pin = activ.and(npn_mk).not_overlapping(npn_c_exc)
```

and `custom_bjt_extractor.lvs` sets `we`/`le` from that bounding box. The DRC's HBT rules
(`sg13g2_maximal.drc`: npnG2.b-e, and the device recognised as `TRANS` with an `npn13G2` text
covering a Metal2 pin texted `E`) check the ring and the spacings around TRANS, nothing inside.

Measured (`make hbt-probe`, flow/klayout/hbt_probe.py: the kit's PCell placed in `build/` only,
flattened there, altered copies through the kit's DRC with extra rules and the kit's LVS):

| copy of the kit npn13G2 | kit DRC | device the kit LVS extracts |
|---|---|---|
| as the PCell draws it | 0 | npn13G2 we=70n le=900n Nx=1 m=1 |
| emitter window and HeatTrans moved 0.40 um right, 0.30 um up | 0 | npn13G2 we=70n le=900n Nx=1 m=1 |
| base region (nSD:block) redrawn as its bounding box | 0 | npn13G2 we=70n le=900n Nx=1 m=1 |
| HeatTrans removed | 0 | npn13G2 we=70n le=900n Nx=1 m=1 |
| emitter's Metal2 and Via1 removed (a change the deck does see) | 1 (nSDB.e) | npn13G2 we=70n le=900n Nx=1 m=1 |

(KLayout 0.30.8, kit ihp-sg13g2 0.3.0, 2026-12-16; `make hbt-probe` reruns it in about 3 minutes.)

So "kit DRC 0 and kit LVS npn13G2 with its emitter size", the device step's pass criterion,
is met by devices the kit calls broken: a generator that meets it would be a check that cannot
fail on the fault that matters, and apstep would ship a library cell that cannot work. I did not
write that generator.

**What would unblock it** (a decision for the issue, not for this branch):
- (a) allow the kit's npn13G2 PCell *by reference*: generated at build time from `$PDK_ROOT`
  by the kit's own code (KLayout, library SG13_dev), placed unflattened as the kit demands,
  never committed: the same standing as the `sg13g2_io` pads of lab 6. apstep's generator then
  draws everything around it (substrate ring, routing to the C/B/E metal, the rppd loads and
  the MOS), and the XOR check must treat the PCell as a kit cell by reference, like the pads;
- (b) or IHP's bipolar rules under their terms, outside this open kit.

## 2. The CML supply: VDD (1.2 V)

The CML stages run on VDD, the core supply, not on a higher one:
- the CML-to-CMOS output must be 1.2 V CMOS anyway: one domain, no second supply pin, the
  cells could sit on the kit's CoreSite row with its rails;
- the headroom is enough for one emitter-coupled pair: input high = VDD, the emitters one VBE
  below (0.89 V at 1.5 mA, tt), leaving the NMOS tail about 0.3 V (0.29 V tt; the tail is
  12/0.13 um so that it stays a current source at ss, 125 C, 1.08 V);
- npn13G2's BVCEO is 1.4-1.6 V (process spec): on 3.3 V a stage would need a cascode or
  emitter followers to keep VCE in range, for no gain here;
- the cost: no room for emitter followers (ECL), so each stage's on-side transistor sees its
  base-collector junction forward biased by the swing (0.3 V at tt), a soft saturation the kit
  model covers; the swing cannot grow much beyond 300 to 400 mV on 1.2 V.

## 3. apstep_cml_buf (schematic level)

`cells/apstep_cml_buf/`: CDL (the LVS reference), hand-drawn xschem schematic and symbol.
Emitter-coupled npn13G2 pair (Nx = 1), rppd loads 1.0/0.5 um (199 ohm), NMOS tail 12/0.13 um
on VBN. IT x R = 300 mV (the stated differential swing |V(OUTP) - V(OUTN)|), IT = 1.5 mA at
tt, near the npn13G2's peak fT (about 385 GHz at 1.6 to 2 mA, VCE 0.6 V, measured on the kit
model). VBN comes from a replica bias (in the bench: one more copy of the cell steered fully, an
ideal amplifier holding its output 300 mV below VDD), so the swing follows the rppd's corner
spread (sheet 234 / 260 / 286 ohm) instead of suffering it; on a chip that needs a 300 mV
reference and an amplifier, which are not part of these cells.

Schematic bench (no parasitics; `reports/hbt_bench.md`): swing 295.9 / 291.6 / 297.5 mV
(tt / ss / ff, high state), delay per stage 2.48 / 3.46 / 1.84 ps (rising), 1.51 mA a buffer at
tt. Below the 5 ps target at tt with margin for wiring: with an assumed 2 / 5 / 10 fF to VSS
on every output (not extracted) the delay per stage grows to 2.76 / 3.21 / 3.98 ps (rising;
table in `reports/hbt_bench.md`). The target is on the extracted netlist, which needs the
device.

## 4. apstep_cml2cmos (schematic level)

`cells/apstep_cml2cmos/`: CDL, hand-drawn xschem schematic and symbol; sg13_lv devices only,
on VDD, tail bias from the same VBN as the buffers. Four stages:
1. NMOS source followers move the CML levels (0.9 / 1.2 V) down to about 0.27 / 0.51 V;
2. a PMOS pair with NMOS diode plus cross-coupled loads amplifies them (OA/OB about
   0.04 .. 0.8 V);
3. an NMOS pair on OA/OB with a PMOS mirror turns the difference into one node that switches
   where OA and OB cross;
4. two inverters (the first with PMOS/NMOS 1.5, set for the mirror's slower rising edge).

Schematic bench, driven by two apstep_cml_buf (real CML edges), 10 fF on Y: rail to rail at
4 GHz (tt), 2 GHz (ss), 4 GHz (ff), duty 51.0 / 50.4 / 51.6 %, static current 1.12 / 0.95 /
1.28 mA (input steady), 1.50 / 1.19 / 1.71 mA average at the rate. Margin (same bench, by
hand): it still passes at 4.5 GHz tt (duty 47.6 %), 3.0 GHz ss (48.2 %), 5.0 GHz ff (53.0 %),
and fails at 5.0 GHz tt (Y reaches 0.97 V), 3.5 GHz ss (0.84 V). So the tt target has about
12 % of headroom at schematic level: extraction may well take it; wider stage-2 and stage-3
devices are the first thing to try then.

How it got there (for whoever lays it out or reworks it): the headroom decides the
topology. An N-type stage on the CML common mode of 1.05 V cannot pull its output below about
0.6 V, and an npn13G2 pair into PMOS diode loads saturates (collector one PMOS VGS below VDD,
base at VDD: VBC +0.83 V measured). Tried and dropped: an NMOS pair straight on the CML input
with a PMOS mirror (300 mV does not fully steer it; duty 14 to 30 %); with diode plus
cross-coupled PMOS loads (too slow at 4 GHz); source followers into a self-biased (Bazes)
amplifier (right at DC, too slow at 4 GHz); stages 1 and 2 with one inverter on OA (rail to
rail, but the duty followed OA's level against the inverter threshold: 70 % at ss, 52 % at tt,
31 % at ff), which stage 3 removed. Weak cross-coupled inverters as a duty corrector latched
instead.

## Datasheet (schematic level; the laid-out figures wait for the device)

| | apstep_cml_buf | apstep_cml2cmos |
|---|---|---|
| pins | INP INN (in), OUTP OUTN (out), VBN (bias in), VDD, VSS | INP INN (in), Y (out), VBN (bias in), VDD, VSS |
| supply | VDD 1.2 V (1.08 .. 1.32 V) | VDD 1.2 V |
| function | OUTP follows INP; \|V(OUTP) - V(OUTN)\| = IT x R | Y follows INP, 0 .. VDD |
| input levels | VDD and VDD - 0.3 V | VDD and VDD - 0.3 V (a buffer's output) |
| swing | 296 / 292 / 298 mV (tt / ss / ff, replica bias) | rail to rail |
| speed | 2.48 / 3.46 / 1.84 ps a stage (rising) | 4 / 2 / 4 GHz, duty 51.0 / 50.4 / 51.6 % (passes up to 4.5 / 3.0 / 5.0 GHz) |
| current | 1.51 / 1.44 / 1.58 mA | 1.12 / 0.95 / 1.28 mA static |
| bias | VBN from a replica holding IT x R(rppd) = 300 mV (not in the cell) | the same VBN |
| devices | 2 npn13G2 (Nx = 1), 2 rppd 1.0/0.5 um, 1 sg13_lv_nmos 12/0.13 | 22 sg13_lv MOS |

## Checks that run (schematic level)

`make test` runs `integration.hbt.schematic`, `.bench` and `.damage` (about 14 s of CPU in
all): both xschem schematics equal their CDL (damaged copies caught); the buffer's swing at
tt/ss/ff within 300 mV +/- 10 % and the line of four propagating; the converter rail to rail
at 4/2/4 GHz, duty 50 +/- 5 %, Y following INP; must-fail copies: tail removed and a load
shorted (swing), an emitter of 0.07 x 1.0 um (refused: the model is the kit's one device),
the converter's output PMOS removed (rail to rail), its threshold moved (duty), its inputs
swapped (polarity). The CDL's forms were read by the kit's LVS against the kit's own PCells
placed in build/ (`Q... npn13G2 le=0.9u we=0.07u m=1` and `R... $SUB=... $[rppd] w= l= b= m=`):
devices and nets correspond (only the scratch cells' missing pin labels failed the run).

## 5. Not done (each depends on the device)

Layout of either cell, kit DRC and LVS, extraction and the extracted benches at tt/ss/ff, the
"emitter window wrong" must-fail case at LVS level (at schematic level the bench refuses an
npn13G2 that is not 0.07 x 0.90 um), the datasheet's extracted figures, LEF and Liberty of
apstep_cml2cmos, the XOR against every kit cell. apstep_cml2cmos has no HBT and could be laid
out by the existing generator now, as a row cell on VDD (it is plain CMOS); I did not: its
only use is behind the buffer, and a `.symlay` in `cells/` would enrol it in every
level-shifter row-cell bench (`flow/spice/rowcells.py` takes each `cells/*/` with a `.symlay`
and demands the pins A, X, VDD, VSS), as lab 7's STSCL cells were kept out of `cells/` for the
same reason. Laying it out needs that decided first (its own folder, or rowcells taught other
pin sets). Row or own frame for the buffer: the kit's device with its substrate ring is
6.7 x 7.1 um of pSD (TRANS 4.9 x 5.3 um) and keeps unrelated NWell and N+ Activ 1.21 um from
TRANS (npnG2.d); with the neighbours' VDD NWell bands reaching 0.39 um into a row cell, TRANS
needs at least 5.3 + 2 x (1.21 + 0.39) = 8.5 um of height, so three CoreSite rows (11.34 um)
at the least (arithmetic, not a DRC run); that decision waits for (a) or (b).
