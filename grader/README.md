# grader: `apstep grade`

Grades a student's layout (GDS) for a lab, stage by stage, against the lab's reference
cell: a level shifter (labs 1-5) also side by side with the kit's own `sg13g2_LevelUp`; a
current-mode cell (lab 7, STSCL buffer) on its own bench (below, "Current-mode labs").

```
apstep grade LAB FILE.gds [--cell NAME] [--out DIR] [--json PATH]   one submission
apstep grade LAB DIR/ [-j N] [--csv grades.csv] [--out DIR]         every .gds in DIR
apstep grade --kit [LAB]                                            the kit's cell on the bench
```

Exit status: 0 every stage passed, 1 a stage failed, 2 usage or input error (unreadable,
empty or truncated file, no such lab, no or ambiguous top cell) or a tool that crashed or
timed out. A batch exits with the worst of its submissions. LAB is a folder name under
`labs/` (a path to a folder holding a `grading.json` works too: the tests use that).

A lab's `grading.json` says its kind: `level_shifter` (labs 1-5, the stages below),
`pad_segment` (lab 6: input with the kit pads' XOR, DRC against the pads' own markers, LVS,
the through-the-pad bench; `segment.py`, described in `docs/lab6-pad-segment.md`),
`current_mode` (lab 7).

## Stages (a failed stage stops the later ones, which are listed as skipped)

The stage list is the lab's `kind` (grading.json; `grader/stages/__init__.py` `ORDER_OF`):
every kind has input, drc, lvs, extraction; a `level_shifter` (the default) then
simulation, a `current_mode` lab swing, dc, restore, delay_power (below).

| stage | what | module |
|---|---|---|
| input | GDSII header, readable, cell present and the only top cell, not empty | `stages/inputs.py` |
| drc | kit `run_drc.py --no_density` with its extra rules (via `flow/klayout/drc.py`): each rule, count, first location in um; and the abutment check (below) | `stages/drc.py`, `stages/abutment.py` |
| lvs | kit KLayout LVS against the lab's hand-written CDL (via `flow/klayout/lvs.py`), differences worded for a student; where KLayout's comparer crashes, the devices are compared from the kit's extracted netlist | `stages/lvs.py`, `stages/lvs_fallback.py` |
| extraction | Magic, `ext2spice lvs` + `ext2spice cthresh 0` (all parasitic C), on a flattened copy; or, with `--extractor kpex`, klayout-pex 2.5D (CC) from the venv `make` creates (`make kpex`, build/venv-kpex); the reference and the kit's cell are then measured with the same extractor (reports/labs.md shows both) | `stages/extraction.py`, `flow/kpex/` |
| simulation | `flow/spice/ls_bench.py` at every corner of `bench.corners` (tt 27 C 1.2/3.3 V, ss 125 C 1.08/3.0 V), plus one transient saving every node for the plot and the named check `thick_oxide_on_3v3_side` | `stages/simulation.py`, `thick_oxide.py` (over `flow/spice/stress.py`) |

**Abutment** (DRC stage, lab cells only, not the kit's): slices sit side by side at the pad
pitch, so the stage also checks, from the slice template (`templates/slice80.tmpl`, read by
`slice_template.py`): the cell's bounding box is exactly the template width W (80 um; another
width fails with its size and the overlap or gap, and no array is built); every template rail
(`rail NAME LAYER rows R1 R2`: VSS, VDD on Metal1, IOVDD on Metal3) covers its band at both side
edges ("rail VDD on Metal1 does not continue across the right edge ... ends 0.100 um before
the edge"); and `count` copies (default 4) placed at x = 0, W, 2W, ... (a GDS built with
klayout.db in `work/drc/abutment/`) pass the same kit DRC. The array's DRC runs at the same
time as the cell's (two kit processes; one after the other when only one core is usable), so
the stage takes about 1 s longer than one run. Array violations that are not copies of the
cell's own are abutment faults, per rule with the first location, the nearest shared edge and
the distance from it. The stage fails when the cell or the abutment fails; `grade.json` has it
under the drc stage's `details.abutment` {width_um, count, cell_bbox_um, width_ok, rails
[{rail, layer, y_um, left, right}], array_gds, array_only [{rule, count, first_at_um,
nearest_edge_x_um, from_edge_um, in_cell_at_um}], faults, passed}, the report a line under the
stage table.

The lab's own **extra checks** (`grading.json` `extra_checks`, code in `checks.py`) run in the
simulation stage after the bench, for the student's cell and the reference (not the kit's), and
fail that stage like the thick-oxide check:

| lab | check | kind | what |
|---|---|---|---|
| 4 | `body_bias_nwell` | `bulk_net` | from the extracted netlist alone: the input PMOS (sg13_lv_pmos, gate A) has its bulk on a net that is not VDD/IOVDD/VSS, and that net is a diffusion of the divider's top diode (sg13_lv_nmos, gate and other diffusion on VDD) |
| 5 | `isolation_dc` | `iso_dc` | the lab's stated DC test, decks by `labs/lab5_isolation_clamp/iso_dc_test.py` (`run_case`) on the extracted netlist, at tt and ss: ISO = IOVDD with VDD 0 V, floating or ramping and A anywhere: X <= 5 % of IOVDD and I(IOVDD) <= 1 nA; ISO = 0: X at the right rail. 12 DC runs, about 1 s |

## Current-mode labs (`"kind": "current_mode"`, lab 7)

`apstep grade lab7_current_mode student.gds` grades the STSCL buffer `apstep_stscl_buf` with
the same input, drc, lvs (the lab's hand-written CDL) and extraction (Magic, every parasitic
C) stages, then four bench stages, each calling `flow/spice/stscl.py` (the lab's bench,
grading.json `bench.script`) on the student's extracted netlist, at every corner of
`bench.corners` (tt, ss, ff) and every tail current of `bench.iss_A` (the handout's restated
range, 300 pA .. 30 nA), code in `stages/current_mode.py`:

| stage | stscl.py | passes when (the handout's stated targets) |
|---|---|---|
| swing | `swing_check` | a line of 5 cells plus a load cell, full drive: every stage 2..5 swings 4 n kT/q (n = 1.5) .. 400 mV |
| dc | `dc_check` (same DC runs) | high outputs within 10 % of VSW_SET of VDD; line supply current 6 ISS +-25 % |
| restore | `restore_check` | half-swing drive: stage 5 in the swing window and within 10 % of stage 4 |
| delay_power | `delay_check` + power | tpd per stage measured everywhere, tpd x ISS within a factor 2 across ISS, tpd <= 1 us at tt 1 nA; power per stage VDD x ISS +-25 % |

Points: `policy.stage_points` (drc 10, lvs 20, extraction 5, swing 30, dc 15, restore 10,
delay_power 10; validation requires exactly these stages); no `policy.metrics`. The report's
measurement table puts the student's swing, high-level drop, half-drive stage-5 swing, delay
and power per stage, per corner and tail current, beside the reference's (its .symlay built by
`apstep-build` into `build/gds/`, measured by the same stages, cached as for labs 1-5; the
cache key holds `grader/stages/current_mode.py` and `flow/spice/stscl.py`) with the ratio;
there is no kit cell and no waveform plot. The bench runs up to 4 ngspice at once
(`$APSTEP_BENCH_JOBS`; a batch divides the cores among its submissions). Measured on a busy
8-core machine: the bench stages take 80 s with 4 ngspice at once (swing 13 s, dc 0 s, restore
11 s, delay_power 55 s) and 134 s on 2 cores (19, 0, 20, 95 s); DRC with the row abutment 39 s,
LVS 9 s on 2 cores. The first grade also measures the reference the same way (195 s on 2
cores), later ones find it cached. `--kit`, `--study` and `make reports` stay level-shifter only.
Batch CSV columns for this kind: the stages, `<corner>_swing_min_mV`, `<corner>_tpd_1nA_ns`.

**Row cells, the wells and the LEF** (labs 7 and 8): the DRC stage also checks every NWell of
the cell that is not on VDD (its net found through its ntap, contacts and metal, named by the
pin labels) against where a kit neighbour's VDD NWell may lie (the row frame's `nwell_band`:
0.30 um past each side edge, 2.19 um from a VDD rail; NW_b1 read from the kit's rule file):
closer than NW.b1 is an abutment fault [APS-ABT-014]. Measured: the kit's DRC of the row
arrangement passes an IOVDD well 0.9 um from the neighbour's VDD well (it flags NW.b only at
0.2 um). With `"abutment": {"template": "row", "lef": "PATH"}` (lab 8) the cell must match the
lab's LEF abstract: SIZE/SITE, the rails, every LEF pin rectangle a labelled pin shape of the
cell and the other way round, the directions the schematic's (`flow/views/check_lef.py`;
not the OBS, which is the reference's metal) [APS-ABT-020]. `details.abutment.wells` and
`.lef` hold what was measured.

**Cells beside the student's** (`"compare_cells"`, lab 8: the library's `apstep_lsup_1`):
each is built from its source by apstep-build when grading (`build/grader/compare/`, rebuilt
when the source is newer) and measured like the kit's cell (`compare_cells.py`, cached by the
built bytes), so a redesign of the library cell shows in the next grade; the measurement
table gets its column and the ratio; never graded against. **Area**: the cell's outline
(prBoundary, else its extent) is the metric `area_um2` at every corner (a report row; lab 8's
policy scores it against the reference).

**Row abutment** (lab 7: `"abutment": {"template": "row"}`): the cell is a row cell
(`templates/row.tmpl`), not an 80 um slice, so the slice check does not apply. The DRC stage
instead checks that its outline (prBoundary) is at (0, 0) and a whole number of 0.48 um sites,
and places it with `flow/klayout/row_abutment.py` (the arrangement `make cells` checks its row
cells with: four copies, one mirrored, between sg13g2_inv_1 and sg13g2_nand2_1, under and over
full rows of kit cells, upright and flipped) and runs the kit DRC on that at the same time as
on the cell. Violations of the arrangement are abutment faults (when the cell alone is not
clean, those of rules the cell alone does not break), with the first location;
`details.abutment.kind` is `row`. It costs a second kit DRC run in parallel (the row is about
1.5 times the cell's DRC time).

The kit's DRC and LVS go through the project's one runner (`flow/klayout/drc.py`, `lvs.py`),
which runs the kit again (twice at most) when KLayout crashes (its own crash handler's
"Signal number:" in the log) or does not finish within the lab's `timeouts_s.drc`, and asks
for one thread in the kit's sg13g2_maximal deck, where the crashes were. Seen with KLayout
0.30.8 on lab 7's row arrangement, about 3 in 30 runs: SIGSEGV in its deep-mode teardown
twice, and once no progress for 900 s at the first rule of the sg13g2_maximal deck (whose
main deck had taken 9 s); never on a cell alone, not reproduced in 8 runs in a row. Lab 7
therefore sets `"timeouts_s": {"drc": 300}` (its DRC stage took 20 to 65 s, up to 97 s for
the row on a machine loaded 14 on 8 cores), so a hang costs 5 min, not 15. Each earlier log is
kept as `kit_drc.log.attempt<N>` and the stage's details say `crash_retried` (the cells) and
`retried_runs` (cause and log of each). A crash that persists, or any other failure, is a
tool error (exit 2) whose first line names the cause and the log.

`thick_oxide_on_3v3_side` does not rely on LVS: from the extracted netlist and the
transient it takes, per transistor, the largest voltage on every terminal pair (|Vgs|,
|Vgd|, |Vgb|, |Vds|, |Vdb|, |Vsb|); any `sg13_lv_*` device above `rated_V * margin`
(1.2 V x 1.1) fails the simulation stage. The measurement is `flow/spice/stress.py`'s, the
module that also checks the library's row cells (`make stress-report`).

## Reference and kit cell

The reference is built from `labs/LAB/<cell>.symlay` by `build/cmake/apstep-build`
(itself built with cmake when absent) into `build/gds/`, then graded by the same stages.
Its results are cached in `build/grader/cache/reference-<cell>-<key>/`, key = hash of the
GDS, its CDL, the lab's bench data and the measuring code. The kit's cell is cut from
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds` at run time by `flow/klayout/kit_levelup.py`
and cached the same way (`kit-<cell>-<key>/`); its pins are mapped in `grading.json`.

## Outputs (default `build/grader/LAB/STUDENT/`)

`submitted.gds` (the graded bytes), `grade.json`, `report.md`, `layout.png`,
`waveform.png`, `drc.lyrdb`, `work/` (tool runs).

**layout.png** (`picture.py`, after the stages) is the cell zoomed to its devices and signal
pins, drawn by KLayout with the kit's layer colours (texts off), with axes in um, a scale bar,
a legend of the kit's layers in view, the pin names (a supply's name at the view's edge), every
DRC marker of the kit's report database in a red frame numbered as the DRC stage lists its
rules ("(1) rule M1.b ..."), and after an LVS failure the layout nets the LVS messages name
(wrong or swapped labels, shorts, a pin's unlabelled net), highlighted from the kit's LVS
database. `grade.json` `pictures.layout_shows` says what it drew. **drc.lyrdb** is the kit's
report database of the cell (and for an abutment fault `drc_abutment.lyrdb` with the row it
was found on, `abutment_row.gds`); the report says how to open it:
`klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp submitted.gds -m drc.lyrdb`.
Lab 6's picture shows the slices above the pads and the markers the segment added.

`apstep grade LAB --reference-gds OUT.gds` writes the lab's reference layout (built from its
source as the grader builds it) for a student to try the grader on. The handouts
(`labs/*/README.md`) share one set of sections; the pins and the policy (corners, points,
total, how to submit, where the grade lands, how to get a reference) are written from
`grading.json` by `grader/handout.py` (`make handouts`), and `integration.handouts` fails
when a handout and its `grading.json` disagree. Files are written atomically, with the mode an
ordinary write gives (0644 under umask 022, 0640 under 027: the course's group can read
them). An existing grade, report, copy or CSV is renamed `NAME.~N~`, never overwritten; the
pictures go with their report (`layout.~N~.png`, `waveform.~N~.png`, which `report.md.~N~`
and `grade.json.~N~` point at), so a kept report never shows a later run's picture. The
student's own file is never written to. The JSON shape is in the docstring of `cli.py`.

**Who is who in a batch.** A student is the submission's whole file name, Unicode and
extension kept (`Müller.gds`; `a b.gds`, `a_b.gds` and `a_b.GDS` are three students), in
the CSV's `student` column, `grade.json`'s `submission.student` and the report's title.
The folder is the name itself when it is made only of letters, digits (any script), `.`,
`-` and `_`; any other name gets a cleaned name plus `~` and 10 hex digits of its sha256
(`a b.gds~…`), so no two files share a folder and every re-run gives a student the same
folder whatever other files come or go. A folder that holds another student's
`grade.json` (an older batch in the same `--out`) is moved aside whole to `FOLDER.~N~`
first. CSV rows that did not pass carry `points` 0 (or what the stages earned),
`max_points`, `percent` and `stopped_at` (the stage that failed: `input` for a file that
could not be read; `timeout` or `crash` when the grader did not finish).

## grading.json (data, not code)

`cell`, `schematic_cdl`, `pins` (role -> port: A, X, VDD, IOVDD, VSS), `ties` (extra
ports -> role or node), `inverting`, `reference` {source, gds, optional schematic_cdl},
`bench` {corners, load_F, input_edge_10_90_s, period_s, rail_tol, waveform_corner},
`thin_oxide_check` {thin_models, rated_V, margin}, `kit_cell` {cell, pins}, `timeouts_s`,
`policy` {stage_points, metrics: [{metric, corner, weight, better: lower (full_at_ratio,
zero_at_ratio, floor) | closer (target, full_within, zero_at)}]}.

`abutment` {template (default `slice80`), count (default 4, 2-16)}, `{"template": "row"}` for
a row cell, or `false` for none.
`kind`: `level_shifter` (default) or `current_mode`; a current-mode lab has `pins` (A, AN, X,
XN, VBN, VBP, VDD, VSS, each the port of that name), `reference` {source, gds}, `bench`
{script, corners, iss_A}, `policy.stage_points` and no kit cell or thin-oxide check.
`extra_checks` [{name, kind: bulk_net | iso_dc, ...}] (see `checks.py`). A `closer` metric with
`"relative_to_reference": true` counts only how much further from the target than the
reference the cell is (labs 2-5: their references are 46-57 % duty by design).

A new lab is a new `grading.json`: extra pins go in `ties` (lab 5: `ISO` held at VSS on the
transient bench), lab-specific checks in `extra_checks`; lab-specific damage recipes go in
`tests/cases/grader/` (`cut_well_tie.py`: a separate NWell's tie lifted off its wire;
`remove_device.py`: one transistor removed; `break_abutment.py`: one template rail cut back
from a side edge, clean alone, an abutment fault in a row).

The kit cell's cache key holds only the bench (not a lab's pins or checks), so all labs share
one measurement of it. The grader sets `OMP_WAIT_POLICY=passive` for the tools it starts:
ngspice's OpenMP threads otherwise spin, and several ngspice at once on 2 cores ran 50-100x
slower.

## Measured results of all labs: `make reports`

`grader/labs_report.py` (target in `mk/reports.mk`) measures every lab's reference (cached, as
above) and the kit's cell, and writes `reports/labs.md` (committed), each lab README's section
"Measured results (generated)" (between its markers, nothing else) and `build/reports/labs.json`.

## Tests and benchmark

`tests/integration/test_grader.py` (ctest `integration.grader`, registered by
`tests/integration/grader.cmake`): lab 1 and the damage cases;
`tests/integration/test_grader_batch.py` (ctest `integration.grader_batch`, same file, about
1 s): batch identity, folders, re-runs, failed rows, file modes, report backups, on inputs
that fail at the input stage;
`tests/integration/test_grader_lab7.py` (ctest `integration.stscl.grader.reference` and
`.damage`, `tests/integration/stscl.cmake`): lab 7's reference graded with full points; a load
with its bulk on VDD and the tail removed (`tests/cases/grader/stscl_damage.py`, built from the
source in a temporary folder) stop at LVS, the cell drawn 0.3 um off its outline at DRC (row
abutment), as one batch; the swing stage alone fails the bulk-on-VDD extraction; a wrong top
cell exits 2 (387 s and 129 s on 2 cores, cold cache);
`tests/integration/test_grader_labs.py` (ctest `integration.grader_labs`,
`tests/integration/grader_labs.cmake`): every lab's reference gets full marks, lab 4 / lab 5
damage, the extra checks by themselves, `make reports`; `bench/grade_bench.sh` writes
`build/bench/grader/report.md` (one submission and a batch of 20).

## Studies: `--study vddl`, `--study mc` (issue 10)

`apstep grade LAB FILE --study vddl` and/or `--study mc [--mc-runs N]` (one file, not a batch)
add a section "Studies" to the report and `studies` to grade.json (`grader/studies.py`, on
`measure/studies.py`); they earn no points and change no stage. `vddl`: the VDDL sweep
(VDD 1.20 V down in 50 mV steps, tt / ss / ff of `ls_bench.CORNERS`) of the student's extracted
netlist, the reference's and the kit cell's: minimum working VDD of each, the student's delay,
energy and static current per tt step, `vddl.png`. `mc`: N (default 200) runs with the kit's
mos_tt_stat and mismatch models, fixed seeds, at 1.20 V and one step above the student's tt
minimum: mean, sigma, min, max of delay rise/fall, failed runs, `mc.png`; the reference's
spread beside it when `make montecarlo` measured the same reference netlist. The whole
library's studies: `make sweep`, `make montecarlo` (reports/vddl_sweep.md, reports/montecarlo.md).
