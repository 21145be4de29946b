# The symbolic layout format (`.symlay`)

A cell is a text file of statements, one per line. `#` starts a comment.
Tokens are separated by blanks; options are `key=value` pairs in any order.
Positions are `(column, row)` on the routing grid of the cell's frame
(0.5 um in the slice `slice80`, counted from the slice's lower left corner;
x = 0.24 + 0.48 col and y = 0.27 + 0.54 row in the standard-cell frame `row`). Sizes are
in um (a trailing `u` is accepted, as in SPICE). Nothing else is in um:
a source never repeats a rule value.

```
cell     NAME                                   first statement, once
template NAME                                   templates/NAME.tmpl, once
net      NAME [signal|power|ground]             every net is declared
device   NAME TYPE at COL ROW w=W l=L [nf=N] [order=sd|ds] d=NET g=NET s=NET b=NET
tap      NAME ptap|ntap at COL ROW [contacts=N] net=NET
well     NAME nwell net=NET cover NAME [NAME ...]
pin      NET track=TRACK                        a template track ("in", "out")

# row frames (templates/row.tmpl) only
size     sites=N rows=M bottom=VSS|VDD          the cell's outline; the rail at y = 0
thick_oxide cover NAME [NAME ...]               one ThickGateOx box over these
pin      NET layer=Metal1|Metal2 col=C row=R [span=N]   a pin inside the cell
chain    NAME TYPE at COL ROW w=W l=L b=NET [head=above|below]
device   NAME TYPE in CHAIN d=NET g=NET s=NET [nf=N]
device   ... head=below                         gate contacts under the Activ
device   ... contacts=between                   one contact row half a pitch above ROW
well     ... band=full|left|right|none           how far a VDD well's band runs
```

- `TYPE` is the kit device name: `sg13_lv_nmos`, `sg13_lv_pmos`,
  `sg13_hv_nmos`, `sg13_hv_pmos`.
- `device ... at COL ROW`: COL is the first source/drain contact column, ROW
  the lowest contact row. `w` is the width of one finger; `nf` fingers share
  source/drain columns two grid columns apart (`order=sd`: the first column is
  the source). The gate contacts sit on a row above the Activ, joined by a
  Metal1 bar.
- `tap ... at COL ROW`: a row of `contacts` contacts. A `ptap` (Activ in pSD)
  ties the substrate, an `ntap` ties the NWell it stands in.
- `well`: an NWell drawn around the listed PMOS devices and ntaps with the
  kit's enclosures (NW_c / NW_c1, NW_e / NW_e1). Its net is the net of its
  ntap; a PMOS's bulk must be that net. A separate well is a separate net.
- `size` (row frames): N CoreSites wide, 1 to 3 rows high; `bottom` names the
  rail at y = 0 (VSS: the cell's lowest row is an R0 row). Rails are the
  kit's: Metal1, 0.44 um, centred on every row boundary, VSS and VDD
  alternating; taps on a rail's row sit on the rail's centre line as the kit
  cells' do.
- `thick_oxide` (row frames): ThickGateOx is not a frame-wide region; each
  statement draws one box over its devices (TGO_a, TGO_c, at least TGO_f),
  which must keep TGO_d from the cell edge and TGO_b / TGO_d from every thin
  device. Every thick device must be under one, no thin one may.
- `chain`: devices of one type, W, L and bulk that share diffusion. The
  generator orders their gates along one Activ by an Euler path over the
  transistor graph (nets are vertices, gates are edges; LEMON,
  `core/devices/euler_order.h`), so neighbours share a source/drain column;
  where no single path exists the chain becomes the fewest separate strips,
  two columns apart. A device in a chain takes its size from the chain;
  `nf=N` makes it N parallel gates.
- `head=below`: the gate contacts go on the row under the Activ (a PMOS under
  the VDD rail has no free row above it).
- `contacts=between` (a device of one contact row): the contacts lie half a
  pitch above ROW, between two grid rows, and the source/drain strips own the
  nodes of ROW and ROW + 1, so routes still meet them on the grid. For a well
  squeezed between two keep-outs that no grid row fits: the VDDL well of
  `apstep_lswr_*` must stay NW_b1 below the VDD band of the row above and NW_f
  above the VSS tap strip of the row below (y 0.39 .. 1.59 um).
- `well ... band=`: in a row frame a well on a rail's net (VDD) joins the band
  every kit cell draws along that rail (0.39 um past it, 0.30 past the side
  edges), across the full width by default; `left` / `right` run it only from
  that edge to the devices, leaving room for a well on another net, which the
  builder keeps NW_b1 from every VDD well of this cell and of any neighbour.
- Two PMOS of one well whose pSD boxes come closer than pSD_b (a stack of
  PMOS in a narrow well) share one implant: the builder fills the gap between
  them, over their common span, with pSD. It refuses the source instead when
  the fill would come within pSD_d of N+ Activ (an ntap, an NMOS) or when the
  two boxes are apart corner to corner.
- Supply nets (`power`, `ground`) must have a rail of the same name in the
  template; the router joins every terminal of a net to its rail or pin.

## Errors

A fault in the text stops the parse with `file:line:column: what was expected,
found what`, e.g.

```
lab.symlay:4:29: expected a row (an integer), found 'two'
lab.symlay:4:50: net 'B' is not declared (add 'net B')
```

A source that parses but cannot be built legally (a thick-oxide device below
the thick-oxide edge, a PMOS in no NWell, a bulk that disagrees with its well,
two nets on one node, an L below Gat_a3, a net the router cannot join) is
refused by `apstep-build` with the statement's position and the kit rule.
Examples of each are in `tests/cases/symbolic/`.
