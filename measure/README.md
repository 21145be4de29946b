# measure

Measurements and studies of the cells, on the benches of `flow/spice/` (layer 3 of
`docs/layers.json`: it imports the kit and the tools, never the grader).

* `metrics.py`: the one definition of what every report computes from a bench result or a
  layout: energy per cycle (`e_cycle`), the worse static current (`static_worst`), a ratio
  to a reference (`ratio`), a cell's extent and drawn device area (`areas`, layers by name
  from `flow/kit.py`). The cells report, the studies, `reports/labs.md` and the grader's
  scoring use these.
* `cells_report.py` (`make cells-report`, mk/cells_report.mk): `reports/cells.md` and
  `build/reports/cells.json`: every row cell beside the kit's LevelUp, the issue-8 targets,
  the power-sequencing summary, each drive family's delay against load (`drive_sweep.py`).
* `studies.py`: the VDDL sweep and the Monte Carlo runner (issue 10); `vddl_sweep.py`
  (`make sweep`) and `montecarlo.py` (`make montecarlo`) write `reports/vddl_sweep.md` and
  `reports/montecarlo.md` (mk/studies.mk).
* `widerange_study.py` (`make widerange-study`, mk/widerange.mk): the wide-range cells
  (a VDDL pin, `rowcells.info` shift `wide`): the candidate circuits of `flow/spice/widerange/*.spice`
  (ports A X VDD VDDL VSS; `*.sweep` sizes, `*.variant` variants) at schematic level and every
  drawn wide cell extracted, on `flow/spice/ls_bench` with the cell's VDDL in the bench's VDD role and its
  VDD in the IOVDD role (VDDL 0.4 V, VDD 1.2 V, tt 25 C, 1 MHz, 10 fF, 1 ns edges), the corner x
  VDDL grid, Monte Carlo (`studies.stat_lib`, here), power sequencing (`power_seq.run` with VDDL
  ramped) -> `reports/widerange_study.md`, `reports/targets/widerange.json`; `--from-json`
  rewrites both from the last run's JSON. `ls_bench.run_bench(max_step=)` and
  `power_seq.run(vdd=, iovdd=, temp=)` exist for it. The 1.2 V / 3.3 V reports (cells.md,
  the sweep, the Monte Carlo, the drive sweep) take `rowcells.cells(shifts=IO_SHIFTS)`.
* `shifter_study.py` (`make shifter-study`, issue 17): the up-shifter candidates, data in
  `flow/spice/shifter_candidates/candidates.txt` (one netlist each, its `* title:` / `* idea:` lines say what
  it is; `drawn=CELL` marks the one laid out as a row cell), beside the kit's LevelUp (its subckt
  cut out of the kit's SPICE netlist into build/ at run time) on the bench of reports/cells.md at
  tt and ss, at VDD 0.90 V, through the power-sequencing bench, and the drawn cell extracted
  -> `reports/shifter_study.md`, with the device figures that bound every candidate. The kit's
  extracted cell comes from `make subjects` (`--measured`), like the cells report's.

The lab references and the kit's `sg13g2_LevelUp` are measured by the grader (its cache,
`build/grader/cache`). They come in as data: `make subjects` runs
`python3 -m grader.subjects --json build/studies/subjects.json` first, and the reports read
that file (`--measured`), so that no module here imports the grader.
