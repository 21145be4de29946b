# Lab 6's reference pad-ring segment (labs/lab6_pad_segment/segment.json: five of the kit's
# sg13g2_io pads by reference, a lab slice on each, the straps): built and checked with the
# kit's DRC against the pads' own markers and the kit's LVS (deep) against the hand-written
# netlist (flow/klayout/pad_segment_check.py); one table line. Part of the main job (`make`).
#
#   make segment      the segment's table line ($(BUILD)/segment/report.json)
SEGMENT_SPEC   := labs/lab6_pad_segment/segment.json
SEGMENT_REPORT := $(BUILD)/segment/report.json

.PHONY: segment
all: segment

# A run that did not finish leaves no report.json (report.error.json instead): made again.
$(SEGMENT_REPORT): $(SEGMENT_SPEC) $(wildcard labs/lab6_pad_segment/*.cdl) $(LAB_SOURCES) templates/slice80.tmpl \
                   $(BUILDER) flow/klayout/pad_segment.py flow/klayout/pad_segment_check.py
	@mkdir -p $(@D)
	-$(PY) -m flow.klayout.pad_segment_check --spec $(SEGMENT_SPEC) --builder $(BUILDER) --out-dir $(@D) \
	    > $(BUILD)/segment.txt 2>&1

segment: $(SEGMENT_REPORT)
	@echo
	$(PY) -m flow.summary --segment $(SEGMENT_REPORT)
