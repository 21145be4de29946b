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

The lab references and the kit's `sg13g2_LevelUp` are measured by the grader (its cache,
`build/grader/cache`). They come in as data: `make subjects` runs
`python3 -m grader.subjects --json build/studies/subjects.json` first, and the reports read
that file (`--measured`), so that no module here imports the grader.
