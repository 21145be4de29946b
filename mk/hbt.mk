# Issue 23: the HBT current-mode cells (cells/apstep_cml_buf, ...), schematic level.
#   make hbt-report   flow/spice/cml.py at tt, ss, ff on the hand-written CDL ->
#                     reports/hbt_bench.md and reports/targets/hbt.json (the issue's target
#                     rows, every one unmet while no layout exists: reports/hbt.md). About 15 s (14 s measured).
.PHONY: hbt-report

hbt-report:
	$(PY) -m flow.spice.cml report --out $(BUILD)/spice/hbt

# make hbt-probe: the kit's npn13G2 PCell placed in build/hbt_probe only (never shipped), altered
# copies of its inside, each through the kit's DRC and LVS: what the checks can see of an HBT
# (reports/hbt.md). About 2 min; not part of `make test`.
.PHONY: hbt-probe
hbt-probe: $(BUILDER)
	$(PY) -m flow.klayout.hbt_probe --out $(BUILD)/hbt_probe
