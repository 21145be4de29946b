# make bench-drc-threads: what the kit DRC's one thread in its sg13g2_maximal deck costs and
# how often KLayout crashed with the kit's default (bench/kit_drc_threads.py; a benchmark,
# asserts nothing) on three cells of the main job: an abutment layout of a down and of an up
# shifter and lab 1's four-slice array. Report in $(BUILD)/bench/kit_drc_threads/report.md.
BENCH_DRC_RUNS ?= 6

.PHONY: bench-drc-threads
bench-drc-threads: $(BUILD)/gds/apstep_lsdn_2_abut.gds $(BUILD)/gds/apstep_lsup_1_abut.gds $(BUILD)/gds/apstep_ls_cc6t.gds
	$(PY) -m bench.kit_drc_threads --gds $(BUILD)/gds/apstep_lsdn_2_abut.gds --gds $(BUILD)/gds/apstep_lsup_1_abut.gds \
	    --gds $(BUILD)/gds/apstep_ls_cc6t_x$(ARRAY_N).gds --threads 1,$$(nproc --all) --runs $(BENCH_DRC_RUNS) \
	    --out $(BUILD)/bench/kit_drc_threads
