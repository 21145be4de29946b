# The flow

Data goes one way:

```
labs/<lab>/<cell>.symlay --parse--> SymbolicCell            core/symbolic
templates/slice80.tmpl   --read---> SliceTemplate           core/slice
kit rule file + layer map --load--> RuleSet, LayerMap       core/tech
devices, taps, wells      --draw--> polygons                core/devices
rails, tracks, nets      --route--> polygons                core/router (Lee / maze)
drawn metal            --check--> one piece per net?       core/slice/connectivity_check (Boost.Polygon + Boost.Graph)
Layout                   --write--> build/gds/<cell>.gds    core/gds (own GDSII writer)
GDS --> kit DRC (run_drc.py --no_density, extra rules on)  flow/klayout/drc.py
GDS + hand-written CDL --> kit LVS (run_lvs.py)            flow/klayout/lvs.py
reports --> the table printed by `make`                    flow/summary.py
```

- Rule values (widths, spaces, enclosures, extensions) are read from the kit's
  `sg13g2_tech_default.json` at run time and named by the kit's rule names in
  the code (`rules.dbu("TGO_c")`). Layer numbers come from the kit's
  `sg13g2.lyp`. Dimensions are rounded up to the 5 nm grid, and every shape is
  checked to be on it before the GDS is written.
- The router works on a uniform grid whose pitch is checked against the rule
  values (`RoutingGrid::validate`); device metal is drawn as the footprint of
  grid nodes it owns, so spacing holds by construction. Min-area faults of via
  landings are fixed by lengthening the landing; a net that cannot be joined is
  reported by name with the region it was enclosed in, and nothing is drawn
  for it.
- Before writing, the builder extracts the connectivity of its own drawn metal
  and vias (each layer merged into islands with Boost.Polygon, islands joined
  through vias in a Boost.Graph) and refuses a cell in which a net is in two
  pieces (open) or a piece holds two nets (short), naming the nets.
- The kit's DRC exit code and LVS exit code are not trusted: the DRC result is
  counted from its report database, the LVS result read from its cross
  reference (see `../shared/notes/kit-tools.md`). Where KLayout's netlist
  compare stops with an internal error (it does on a cross-coupled pair with
  swapped gates), the verdict comes from Magic extraction and netgen with the
  kit's set-up, and the report says so.
- After the checks, `./apstep grade` (grader/) extracts with Magic and
  simulates with ngspice; `make views` writes LEF (C++ core) and Liberty
  (ngspice characterization) into `views/`.
- Everything built lands in `build/`; nothing there is committed.
