# Issue 20: the wide-range core shifters (A in a VDDL domain, 0.4 .. 1.32 V -> X in VDD,
# thin oxide): the study that chose their circuit and measures the drawn cells
# (measure/widerange_study.py).
#
#   make widerange-study   the candidates (flow/spice/widerange/*.spice) at schematic level,
#                          every cell with a VDDL pin extracted: the point (VDDL 0.4 V, VDD
#                          1.2 V, tt 25 C, 1 MHz, 10 fF), tt/ss/ff x VDD 1.2/1.5 V families x
#                          VDDL 0.4..1.32 V, static currents, WIDERANGE_MC_RUNS Monte Carlo
#                          runs (mos_tt_stat + mismatch), power sequencing ->
#                          reports/widerange_study.md, reports/targets/widerange.json
#                          (committed); every number in $(BUILD)/widerange/study.json.
#                          About 4 min on 3 cores.
WIDERANGE_MC_RUNS ?= 500

.PHONY: widerange-study

widerange-study: $(BUILDER)
	$(PY) -m measure.widerange_study --mc-runs $(WIDERANGE_MC_RUNS) --builder $(BUILDER) -j $(JOBS) \
	    --work $(BUILD)/widerange --json $(BUILD)/widerange/study.json
