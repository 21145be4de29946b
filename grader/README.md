# grader: `apstep grade`

Grades a student's level-shifter layout (GDS) for a lab, stage by stage, against the
lab's reference cell and, side by side, the kit's own `sg13g2_LevelUp`.

```
apstep grade LAB FILE.gds [--cell NAME] [--out DIR] [--json PATH]   one submission
apstep grade LAB DIR/ [-j N] [--csv grades.csv] [--out DIR]         every .gds in DIR
apstep grade --kit [LAB]                                            the kit's cell on the bench
```

Exit status: 0 every stage passed, 1 a stage failed, 2 usage or input error (unreadable,
empty or truncated file, no such lab, no or ambiguous top cell) or a tool that crashed or
timed out. A batch exits with the worst of its submissions. LAB is a folder name under
`labs/` (a path to a folder holding a `grading.json` works too: the tests use that).

## Stages (a failed stage stops the later ones, which are listed as skipped)

| stage | what | module |
|---|---|---|
| input | GDSII header, readable, cell present and the only top cell, not empty | `stages/inputs.py` |
| drc | kit `run_drc.py --no_density` with its extra rules (via `flow/klayout/drc.py`): each rule, count, first location in um | `stages/drc.py` |
| lvs | kit KLayout LVS against the lab's hand-written CDL (via `flow/klayout/lvs.py`), differences worded for a student; where KLayout's comparer crashes, the devices are compared from the kit's extracted netlist | `stages/lvs.py`, `stages/lvs_fallback.py` |
| extraction | Magic, `ext2spice lvs` + `ext2spice cthresh 0` (all parasitic C), on a flattened copy | `stages/extraction.py` |
| simulation | `flow/spice/ls_bench.py` at every corner of `bench.corners` (tt 27 C 1.2/3.3 V, ss 125 C 1.08/3.0 V), plus one transient saving every node for the plot and the named check `thick_oxide_on_3v3_side` | `stages/simulation.py`, `thick_oxide.py` |

`thick_oxide_on_3v3_side` does not rely on LVS: from the extracted netlist and the
transient it takes, per transistor, the largest |Vgs|, |Vgd|, |Vds|; any `sg13_lv_*`
device above `rated_V * margin` (1.2 V x 1.1) fails the simulation stage.

## Reference and kit cell

The reference is built from `labs/LAB/<cell>.symlay` by `build/cmake/apstep-build`
(itself built with cmake when absent) into `build/gds/`, then graded by the same stages.
Its results are cached in `build/grader/cache/reference-<cell>-<key>/`, key = hash of the
GDS, its CDL, the lab's bench data and the measuring code. The kit's cell is cut from
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds` at run time by `flow/klayout/kit_levelup.py`
and cached the same way (`kit-<cell>-<key>/`); its pins are mapped in `grading.json`.

## Outputs (default `build/grader/LAB/STUDENT/`)

`submitted.gds` (the graded bytes), `grade.json`, `report.md`, `layout.png`,
`waveform.png`, `work/` (tool runs). Files are written atomically; an existing grade,
report, copy or CSV is renamed `NAME.~N~`, never overwritten. The student's own file is
never written to. The JSON shape is in the docstring of `cli.py`.

## grading.json (data, not code)

`cell`, `schematic_cdl`, `pins` (role -> port: A, X, VDD, IOVDD, VSS), `ties` (extra
ports -> role or node), `inverting`, `reference` {source, gds, optional schematic_cdl},
`bench` {corners, load_F, input_edge_10_90_s, period_s, rail_tol, waveform_corner},
`thin_oxide_check` {thin_models, rated_V, margin}, `kit_cell` {cell, pins}, `timeouts_s`,
`policy` {stage_points, metrics: [{metric, corner, weight, better: lower (full_at_ratio,
zero_at_ratio, floor) | closer (target, full_within, zero_at)}]}.

A new lab (e.g. lab 4, body bias) is a new `grading.json`: extra body pins go in `ties`;
lab-specific damage recipes go in `tests/cases/grader/`.

## Tests and benchmark

`tests/integration/test_grader.py` (ctest `integration.grader`, registered by
`tests/integration/grader.cmake`); `bench/grade_bench.sh` writes
`build/bench/grader/report.md` (one submission and a batch of 20).
