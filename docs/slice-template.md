# The slice template

Every apstep cell is built into a slice: a frame as wide as the sg13g2_io pad
pitch, so that a row of level shifters sits under a row of pads and the
slices abut side by side. All numbers of the frame are in one file,
`templates/slice80.tmpl`; `apstep-build --template-report` prints them and
`make template-report` shows them.

| number | value | why |
|---|---|---|
| width | 80.0 um | the sg13g2_io pad pitch; `apstep-build` reads the SIZE of `sg13g2_IOPadIn` from the kit LEF and refuses a template of another width |
| height | 18.0 um | room for the 1.2 V domain (rows 1-17) and the 3.3 V domain above the thick-oxide edge (rows 19-35) |
| routing pitch | 0.5 um | via landing 0.29 um (V1_a + 2 V1_c1) plus the largest spacing Mn_b 0.21 um: any two nets on the grid keep their rule spacing |
| keep-out | 2.0 um | only rails reach the side edges |
| VSS rail | Metal1, y 0.5-1.5 um centre lines (drawn 0.355-1.645) | full width; substrate tie under it |
| VDD rail (1.2 V) | Metal1, y 8.0-9.0 um (drawn 7.855-9.145) | full width; the 1.2 V NWell tie under it |
| IOVDD rail (3.3 V) | Metal3, y 16.0-17.0 um (drawn 15.855-17.145) | on a higher metal than the 1.2 V rails |
| thick-oxide edge | y = 9.5 um | ThickGateOx covers the full width above it; thick devices keep TGO_c above it, thin ones TGO_d below |
| input track `in` | Metal2, x = 32.0 um, from the bottom edge, 2.5 um | the 1.2 V input enters from the core side on its own track |
| output track `out` | Metal2, x = 48.0 um, from the top edge, 2.5 um | the 3.3 V output leaves towards the pad |
| control track `iso` | Metal2, x = 52.0 um, from the top edge, 2.5 um | a 3.3 V control input (the isolation input of lab 5) |

Rails are drawn from x = 0 to x = 80 um exactly, so in a row of slices each
rail continues across every shared edge (checked by the kit DRC on a 4-slice
array of each lab cell, on a row of all five lab slices, and by the grader on
4 copies of every student's cell).
The rows next to a rail are kept free on the rail's layer because a rail is
wide metal (M1_e / Mn_e ask more spacing than the grid gives).

## The row frame (`templates/row.tmpl`)

The library's standard-cell row cells (`cells/`) use a second frame, read by
the same loader (`kind row`): the kit's CoreSite, 0.48 x 3.78 um; a cell is N
sites wide and 1 to 3 rows high (`size` in its source), so its width, rails
and node counts come from the source, never from code.

| number | value | why |
|---|---|---|
| site | CoreSite 0.48 x 3.78 um | the kit's `sg13g2_stdcell` site; all 84 kit cells are one row high |
| x pitch | 0.48 um from x = 0.24 | the flow's Metal1 x tracks (make_tracks.tcl); no node on a side edge |
| y pitch | 0.54 um from y = 0.27 | 3.78 / 7: each row boundary falls between two nodes, both on its rail |
| via pads | oriented | the end-cap enclosure (V1_c1 / Vn_c1) only along the layer's direction: Metal1 pads 0.29 x 0.21, Metal2 0.20 x 0.29, so M1_b and Mn_b hold at these pitches |
| keep-out | 0.48 um | a neighbour's metal may reach its own edge |
| rails | Metal1, 0.44 um, centred on every row boundary, VSS / VDD alternating | as the kit's cells draw them (LEF SHAPE ABUTMENT) |
| VDD NWell band | 0.39 um past its rail, 0.30 um past the side edges, 2.19 um deep | where a kit neighbour's well may be; an IOVDD well keeps NW_b1 = 1.80 um from all of it |

Abutment is checked by `flow/klayout/row_abutment.py`: the cell between the
kit's `sg13g2_inv_1` and `sg13g2_nand2_1` on both sides, beside a copy of
itself and a mirrored copy, with full rows of kit cells (alternately flipped)
below and above, once upright and once flipped; the kit DRC must report 0
(`make cells`, `integration.rowcell.*`).
