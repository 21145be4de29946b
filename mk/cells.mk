# The library's row cells (cells/<cell>/<cell>.symlay, frame templates/row.tmpl) and lab 7's
# row cells (labs/<lab>/cells/<cell>/<cell>.symlay, the same frame): build each from source,
# check it with the kit's DRC alone and among the kit's own cells
# (flow/klayout/row_abutment.py), and with the kit's LVS against its hand-written CDL;
# print a table of each. Part of the main job (`make`).
#
#   make cells        the tables of every row cell and of lab 7's cells
#   make row-gds      only the library row cells' GDS, in $(BUILD)/gds (what an ORFS design's
#                     APSTEP_GDS_DIR names; no DRC or LVS)
ROW_SOURCES     := $(sort $(wildcard cells/*/*.symlay))
ROW_CELLS       := $(basename $(notdir $(ROW_SOURCES)))
LAB_ROW_SOURCES := $(sort $(wildcard labs/*/cells/*/*.symlay))
LAB_ROW_CELLS   := $(basename $(notdir $(LAB_ROW_SOURCES)))
ALL_ROW_CELLS   := $(ROW_CELLS) $(LAB_ROW_CELLS)
vpath %.symlay $(sort $(dir $(ROW_SOURCES) $(LAB_ROW_SOURCES)))
vpath %.cdl    $(sort $(dir $(ROW_SOURCES) $(LAB_ROW_SOURCES)))

ROW_GDS  := $(ALL_ROW_CELLS:%=$(BUILD)/gds/%.gds)
ROW_DRC  := $(ALL_ROW_CELLS:%=$(BUILD)/reports/%.drc.json) $(ALL_ROW_CELLS:%=$(BUILD)/reports/%_abut.drc.json)
ROW_LVS  := $(ALL_ROW_CELLS:%=$(BUILD)/reports/%.lvs.json)

.PHONY: cells row-gds
all: cells

row-gds: $(ROW_CELLS:%=$(BUILD)/gds/%.gds)

# Row cells are built alone (no slice array); the frame file is a prerequisite.
$(ROW_GDS): $(BUILD)/gds/%.gds: %.symlay templates/row.tmpl $(BUILDER)
	$(BUILDER) $< --templates templates --gds $@

$(BUILD)/gds/%_abut.gds: $(BUILD)/gds/%.gds flow/klayout/row_abutment.py
	$(PY) -m flow.klayout.row_abutment --gds $< --cell $* --out $@

# Both tables are printed, then the target fails if either did.
cells: $(ROW_DRC) $(ROW_LVS)
	@echo
	@rc=0; \
	$(PY) -m flow.summary --reports $(BUILD)/reports $(foreach c,$(ROW_CELLS),--cell $(c)) \
	    --abut-suffix _abut --abut-title "DRC among kit cells" || rc=1; \
	echo; echo "lab 7's cells (labs/lab7_current_mode/cells):"; \
	$(PY) -m flow.summary --reports $(BUILD)/reports $(foreach c,$(LAB_ROW_CELLS),--cell $(c)) \
	    --abut-suffix _abut --abut-title "DRC among kit cells" || rc=1; \
	exit $$rc
