# make stress-report: every row cell (cells/*/) and the kit's sg13g2_LevelUp through the
# device voltage check (flow/spice/stress.py, issue 17): every MOS device on every terminal
# pair against its oxide's limit (thin 1.32 V, thick 3.63 V), over ls_bench.py's DC sweeps
# and transient and power_seq.py's sequences at ff (1.32 / 3.6 V), Magic-extracted with
# parasitic C -> reports/stress.md and reports/targets/stress.json (committed, regenerated,
# never edited; test integration.rowcell.stress holds each cell to its row there), all
# numbers -> $(BUILD)/reports/stress.json. Exit 1 only when a cell cannot be checked: a
# cell over its limit is a figure not yet met, listed. About 80 s on 3 cores. The kit's cell
# as the grader measured it comes from `make subjects` (mk/studies.mk).
.PHONY: stress-report
stress-report: $(BUILDER) subjects
	$(PY) -m flow.spice.stress --measured $(SUBJECTS) --out reports/stress.md --json $(BUILD)/reports/stress.json \
	    --targets reports/targets/stress.json --work $(BUILD)/stress --builder $(BUILDER) -j $(JOBS)
