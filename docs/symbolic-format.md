# The symbolic layout format (`.symlay`)

A cell is a text file of statements, one per line. `#` starts a comment.
Tokens are separated by blanks; options are `key=value` pairs in any order.
Positions are `(column, row)` on the routing grid of the slice template
(0.5 um in `slice80`), counted from the slice's lower left corner. Sizes are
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
