# make cells-report: every row cell (cells/*/) beside the kit's sg13g2_LevelUp on the bench
# of reports/labs.md (Magic extraction with parasitic C, ls_bench.py, 10 fF, 50 ps edges,
# tt and ss from lab 1's grading.json), the issue-8 targets, and the power-sequencing
# bench (flow/spice/power_seq.py), and each drive family's delay against load with the
# library's drive claims checked (measure/drive_sweep.py; exit 1 when one fails)
# -> reports/cells.md (committed, short; regenerated, never edited), issue 17's rows of the
# targets contract -> reports/targets/upshift.json (committed, written by the same run);
# everything measured -> $(BUILD)/reports/cells.json, runs under $(BUILD)/cells_report.
# About 2.5 min on 2 cores once the kit's cell is cached.
# The kit's cell as the grader measured it comes from `make subjects` (mk/studies.mk).
.PHONY: cells-report
cells-report: subjects
	$(PY) -m measure.cells_report --measured $(SUBJECTS) --out reports/cells.md --json $(BUILD)/reports/cells.json \
	    --work $(BUILD)/cells_report --builder $(BUILDER) -j $(JOBS)
