# make reports: the measured results of every lab's reference slice and of the kit's
# sg13g2_LevelUp, on the grader's bench (grader/labs_report.py), into
#   reports/labs.md                       (committed, short; regenerated, never edited)
#   labs/*/README.md                      (only the section "Measured results (generated)")
#   $(BUILD)/reports/labs.json            (everything)
# Each reference is built, graded (DRC, LVS, Magic extraction, ls_bench.py at tt and ss,
# the lab's extra checks) and cached by the grader (build/grader/cache); a warm cache
# makes this a few seconds, a cold one about a minute on 8 cores.
.PHONY: reports
reports: $(GDS)
	$(PY) -m grader.labs_report --out reports/labs.md --json $(BUILD)/reports/labs.json --readmes -j $(JOBS)

# make handouts: the blocks of every labs/*/README.md that grading.json decides (the pins;
# the graded corners, stage points, metrics and total; how to submit, where the grade and
# pictures land, how to get a reference), written by grader/handout.py; nothing else of
# a handout is touched. `integration.handouts` fails when a handout and its grading.json
# disagree.
.PHONY: handouts
handouts:
	$(PY) -m grader.handout --write
