# Issue 10: the VDDL sweep and the Monte Carlo spread of every lab reference (labs/*/),
# every row cell (cells/*/) and the kit's sg13g2_LevelUp, on the bench of reports/labs.md
# (measure/studies.py; lab references and the kit's cell from the grader's cache, written as
# data by `python3 -m grader.subjects` into $(SUBJECTS) first: measure/ never imports the grader).
#
#   make sweep             VDD 1.20 V down in 50 mV steps at tt, ss, ff -> reports/vddl_sweep.md
#                          + reports/vddl_sweep.png (committed); every point in
#                          $(BUILD)/studies/vddl_sweep.json. About 1.5 min on 8 cores (warm cache).
#   make montecarlo        the kit's mos_tt_stat with mismatch, MC_RUNS runs per cell at VDD 1.20 V
#                          and one step above the cell's minimum VDD, fixed seeds ->
#                          reports/montecarlo.md + reports/montecarlo/<cell>.png (committed);
#                          every run in $(BUILD)/studies/montecarlo.json. About 8 min on 8 cores.
#   make shifter-study     issue 17: the up-shifter candidates (flow/spice/shifter_candidates/) at
#                          schematic level beside the kit's LevelUp, the drawn one extracted ->
#                          reports/shifter_study.md (committed); $(BUILD)/reports/shifter_study.json.
#                          About 1.5 min on 3 cores (warm grader cache).
#   make bench-montecarlo  the time of 200 Monte Carlo runs of one cell (bench/montecarlo_bench.py)
#                          -> $(BUILD)/bench/montecarlo/report.md (a benchmark: asserts nothing)
MC_RUNS ?= 200
SUBJECTS := $(BUILD)/studies/subjects.json

.PHONY: sweep montecarlo bench-montecarlo subjects shifter-study

# Always run: the grader's cache decides what is measured again (a warm cache takes seconds).
subjects: $(BUILDER)
	$(PY) -m grader.subjects --json $(SUBJECTS)

sweep: subjects
	$(PY) -m measure.vddl_sweep --measured $(SUBJECTS) --out reports/vddl_sweep.md --json $(BUILD)/studies/vddl_sweep.json \
	    --work $(BUILD)/studies --builder $(BUILDER) -j $(JOBS)

montecarlo: subjects
	$(PY) -m measure.montecarlo --measured $(SUBJECTS) --runs $(MC_RUNS) --out reports/montecarlo.md \
	    --json $(BUILD)/studies/montecarlo.json --work $(BUILD)/studies --builder $(BUILDER) -j $(JOBS)

bench-montecarlo: $(BUILDER)
	$(PY) -m bench.montecarlo_bench --runs 200 --builder $(BUILDER) -j $(JOBS) --out $(BUILD)/bench/montecarlo

shifter-study: $(BUILDER) subjects
	$(PY) -m measure.shifter_study --measured $(SUBJECTS) --out reports/shifter_study.md --json $(BUILD)/reports/shifter_study.json \
	    --work $(BUILD)/shifter_study --builder $(BUILDER) -j $(JOBS)
