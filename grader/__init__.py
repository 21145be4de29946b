"""apstep auto-grader: grades a student's level-shifter layout (GDS) against a lab's
reference cell, stage by stage (input, drc, lvs, extraction, simulation).

Entry point: the `apstep` script at the repository root (`apstep grade ...`).
Modules:
  paths        where the repository, build/ and the kit are
  errors       InputError (exit 2) and ToolError (exit 2)
  fsutil       atomic writes, keeping previous outputs, hashing
  lab          the lab's grading.json (pins, CDL, bench, policy) read and checked
  stages/      one module per stage; each returns a StageResult
  thick_oxide  the thin-oxide-on-the-3.3-V-side check (simulation stage)
  checks       the labs' extra checks (grading.json extra_checks; simulation stage)
  reference    the lab's reference cell: built from source, graded, metrics cached
  kitcell      the kit's sg13g2_LevelUp, cut from $PDK_ROOT at run time, same bench
  scoring      grading policy applied to the measured metrics
  report       JSON + Markdown report, layout picture, waveform plot
  pipeline     one submission through all stages
  batch        a folder of submissions in parallel, CSV of grades
  cli          argument parsing for `apstep grade`
  labs_report  `make reports`: every lab's reference and the kit's cell, reports/labs.md
  subjects     the lab references and the kit's cell as data for measure/ (`make subjects`)
"""
VERSION = "1.0"
