# apstep: build every lab's reference slice from source, check it with the
# kit's DRC and LVS, and print a table.   make          -> the main job
#                                          make test     -> the test suite
# Everything built goes to build/ (never committed).
SHELL   := /bin/bash
BUILD   ?= build
PY      ?= /usr/bin/python3
JOBS    ?= $(shell nproc)
ARRAY_N ?= 4

LAB_SOURCES := $(sort $(wildcard labs/*/*.symlay))
CELLS       := $(basename $(notdir $(LAB_SOURCES)))
BUILDER     := $(BUILD)/cmake/apstep-build
CORE_FILES  := $(shell find core -name '*.cpp' -o -name '*.h') CMakeLists.txt
vpath %.symlay $(sort $(dir $(LAB_SOURCES)))
vpath %.cdl    $(sort $(dir $(LAB_SOURCES)))

GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
DRC     := $(CELLS:%=$(BUILD)/reports/%.drc.json) $(CELLS:%=$(BUILD)/reports/%_x$(ARRAY_N).drc.json)
LVS     := $(CELLS:%=$(BUILD)/reports/%.lvs.json)
ROW_DRC := $(BUILD)/reports/apstep_row.drc.json

# Debian packages (cmake, boost, python3-matplotlib, ...): .ci/deps installs what is
# missing and says on the console what it could not (once: the stamp is made again only
# when the script or the list changes). Everything else waits for it.
DEPS_SCRIPT ?= .ci/deps
DEPS_LIST   ?= .ci/packages.txt
DEPS_STAMP  := $(BUILD)/deps.stamp

.PHONY: all tools gds drc lvs summary test template-report deps clean
.DELETE_ON_ERROR:
.SECONDARY:

all: summary

deps:
	@rm -f $(DEPS_STAMP)
	@$(MAKE) --no-print-directory $(DEPS_STAMP)

$(DEPS_STAMP): $(DEPS_SCRIPT) $(DEPS_LIST)
	@mkdir -p $(@D)
	@bash $(DEPS_SCRIPT) --packages $(DEPS_LIST)
	@date -u +%FT%TZ > $@

tools: $(BUILDER)
$(BUILDER): $(CORE_FILES) | $(DEPS_STAMP)
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/cmake -j$(JOBS)

gds: $(GDS)
$(BUILD)/gds/%.gds: %.symlay templates/slice80.tmpl $(BUILDER)
	$(BUILDER) $< --templates templates --gds $@ --array $(ARRAY_N) --array-gds $(BUILD)/gds/$*_x$(ARRAY_N).gds

$(BUILD)/gds/%_x$(ARRAY_N).gds: $(BUILD)/gds/%.gds ;

# Every lab's slice side by side: different slices must abut too.
$(BUILD)/gds/apstep_row.gds: $(LAB_SOURCES) templates/slice80.tmpl $(BUILDER)
	$(BUILDER) $(LAB_SOURCES) --templates templates --gds $(BUILD)/gds/apstep_lib.gds --row-gds $@ --row-name apstep_row

# The kit's DRC and LVS exit codes are not the verdict: the scripts read the
# report database and cross reference, and write JSON the summary reads. A
# failing check still writes its JSON, so the table shows every result. A run
# that did not finish (KLayout crashed or hung on every try: drc.py and lvs.py
# run it again first) writes no JSON but X.error.json with the cause and the
# log, which the table shows; the next `make` runs it again.
KIT_TIMEOUT ?= 900
drc: $(DRC) $(ROW_DRC)
$(BUILD)/reports/%.drc.json: $(BUILD)/gds/%.gds
	@mkdir -p $(@D)
	-$(PY) -m flow.klayout.drc --gds $< --cell $* --run-dir $(BUILD)/drc/$* --timeout $(KIT_TIMEOUT) --json $@ > $(BUILD)/reports/$*.drc.txt 2>&1

lvs: $(LVS)
$(BUILD)/reports/%.lvs.json: $(BUILD)/gds/%.gds %.cdl
	@mkdir -p $(@D)
	-$(PY) -m flow.klayout.lvs --gds $< --cell $* --netlist $(word 2,$^) --run-dir $(BUILD)/lvs/$* --timeout $(KIT_TIMEOUT) --json $@ > $(BUILD)/reports/$*.lvs.txt 2>&1

summary: $(DRC) $(LVS) $(ROW_DRC) | $(DEPS_STAMP)
	$(PY) -m flow.summary --reports $(BUILD)/reports $(foreach c,$(CELLS),--cell $(c)) --array $(ARRAY_N) --row apstep_row

template-report: $(BUILDER)
	$(BUILDER) $(firstword $(LAB_SOURCES)) --templates templates --gds $(BUILD)/gds/template-report.gds --template-report

# The whole suite, then a summary per cell and per check with times.
test: $(BUILDER) | $(DEPS_STAMP)
	@start=$$(date +%s); rc=0; \
	(cd $(BUILD)/cmake && ctest -j$(JOBS) --output-on-failure --output-junit $(abspath $(BUILD))/ctest.xml) || rc=$$?; \
	$(PY) -m flow.ci_summary $(BUILD)/ctest.xml --wall $$(( $$(date +%s) - start )) || rc=1; \
	exit $$rc

clean:
	rm -rf $(BUILD)

# Further targets live in mk/*.mk (views, grader benchmarks, reports).
-include $(sort $(wildcard mk/*.mk))
