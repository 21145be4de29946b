# apstep

Graded lab kits of SG13G2 level shifters (1.2 V core to 3.3 V I/O) for a
transistor-level layout course. Each lab ships a reference cell built from a
symbolic source by apstep's own generator, maze router and GDSII writer, on a
slice 80 um wide (the sg13g2_io pad pitch); a hand-drawn xschem schematic and a
hand-written LVS netlist; and (in progress) an auto-grader for student GDS.

## Set-up on a fresh machine

```
make          # build the tools, build every lab cell from source, check it with the kit's DRC and LVS, print a table
make test     # the test suite (ctest: unit tests, GDS round trip, lab cells, damaged copies)
```

Both need the machine image's EDA tools (KLayout, Magic, ngspice, xschem) and
the IHP kit in `$PDK_ROOT/ihp-sg13g2`; `make deps` (run by CI) installs the
Debian packages apstep needs besides them and says what is missing.
`.ci/run` runs `make test`.

The main job prints, for each lab's reference slice:

```
cell            DRC  DRC x4 array  LVS    result
------------------------------------------------
apstep_ls_cc6t  0    0             match  pass
```

DRC is the kit's `run_drc.py --no_density` with its extra rules (thick-oxide
rules included), counted from its report database; LVS is the kit's
`run_lvs.py` against the lab's hand-written CDL, read from its cross reference.

## Layout of the repository

| folder | what |
|---|---|
| `core/` | the C++17 core: `geom` (layout model), `tech` (kit rule values and layer map, read at run time), `symbolic` (the `.symlay` format), `devices` (MOS and tap generators), `router` (Lee / maze router), `gds` (GDSII writer), `slice` (template and cell builder), `tools` (`apstep-build`) |
| `templates/` | the slice template: every number of the 80 um frame |
| `labs/` | one folder a lab: symbolic source, schematic, LVS netlist, handout |
| `flow/` | tool glue: KLayout Python (`klayout/`: kit DRC and LVS drivers, snapshots), SPICE benches (`spice/`) |
| `tests/` | `unit/` (C++), `integration/` (Python), `cases/` (inputs the project wrote), `fixtures/` (inputs from elsewhere) |
| `docs/` | the format, the template's numbers, the flow |

Build one cell by hand:

```
build/cmake/apstep-build labs/lab1_cross_coupled/apstep_ls_cc6t.symlay --templates templates \
    --gds build/gds/apstep_ls_cc6t.gds --array 4 --array-gds build/gds/apstep_ls_cc6t_x4.gds --template-report
```

Everything built goes to `build/` (GDS in `build/gds/<cell>.gds`); nothing
there is committed.
