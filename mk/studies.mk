# Issue 10: the VDDL sweep and the Monte Carlo spread of every lab reference (labs/*/),
# every row cell (cells/*/) and the kit's sg13g2_LevelUp, on the bench of reports/labs.md
# (flow/spice/studies.py; lab references and the kit's cell from the grader's cache).
#
#   make sweep             VDD 1.20 V down in 50 mV steps at tt, ss, ff -> reports/vddl_sweep.md
#                          + reports/vddl_sweep.png (committed); every point in
#                          $(BUILD)/studies/vddl_sweep.json. About 1.5 min on 8 cores (warm cache).
#   make montecarlo        the kit's mos_tt_stat with mismatch, MC_RUNS runs per cell at VDD 1.20 V
#                          and one step above the cell's minimum VDD, fixed seeds ->
#                          reports/montecarlo.md + reports/montecarlo/<cell>.png (committed);
#                          every run in $(BUILD)/studies/montecarlo.json. About 8 min on 8 cores.
#   make shifter-study     issue 17: the up-shifter candidates (flow/spice/shifter_candidates/) at
#                          schematic level beside the kit's LevelUp, on the ideal bench and the fair
#                          one (A through the kit's sg13g2_buf_1), the drawn one extracted ->
#                          reports/shifter_study.md (committed); $(BUILD)/reports/shifter_study.json.
#                          Trial layouts (trial= in the list) are built, kit-DRC checked alone and among
#                          kit cells, extracted and benched too. About 5 min on 3 cores of a shared
#                          machine (warm grader cache; 1.5 min before the fair bench and the trials).
#   make bench-montecarlo  the time of 200 Monte Carlo runs of one cell (bench/montecarlo_bench.py)
#                          -> $(BUILD)/bench/montecarlo/report.md (a benchmark: asserts nothing)
MC_RUNS ?= 200

.PHONY: sweep montecarlo bench-montecarlo shifter-study

sweep: $(BUILDER)
	$(PY) flow/spice/vddl_sweep.py --out reports/vddl_sweep.md --json $(BUILD)/studies/vddl_sweep.json \
	    --work $(BUILD)/studies --builder $(BUILDER) -j $(JOBS)

montecarlo: $(BUILDER)
	$(PY) flow/spice/montecarlo.py --runs $(MC_RUNS) --out reports/montecarlo.md \
	    --json $(BUILD)/studies/montecarlo.json --work $(BUILD)/studies --builder $(BUILDER) -j $(JOBS)

bench-montecarlo: $(BUILDER)
	$(PY) bench/montecarlo_bench.py --runs 200 --builder $(BUILDER) -j $(JOBS) --out $(BUILD)/bench/montecarlo

shifter-study: $(BUILDER)
	$(PY) flow/spice/shifter_study.py --out reports/shifter_study.md --json $(BUILD)/reports/shifter_study.json \
	    --work $(BUILD)/shifter_study --builder $(BUILDER) -j $(JOBS)
