# The library's row cells (cells/<cell>/<cell>.symlay, frame templates/row.tmpl):
# build each from source, check it with the kit's DRC alone and among the kit's
# own cells (flow/klayout/row_abutment.py), and with the kit's LVS against its
# hand-written CDL; print a table. Part of the main job (`make`).
#
#   make cells        the table of every row cell
ROW_SOURCES := $(sort $(wildcard cells/*/*.symlay))
ROW_CELLS   := $(basename $(notdir $(ROW_SOURCES)))
vpath %.symlay $(sort $(dir $(ROW_SOURCES)))
vpath %.cdl    $(sort $(dir $(ROW_SOURCES)))

ROW_GDS  := $(ROW_CELLS:%=$(BUILD)/gds/%.gds)
ROW_DRC  := $(ROW_CELLS:%=$(BUILD)/reports/%.drc.json) $(ROW_CELLS:%=$(BUILD)/reports/%_abut.drc.json)
ROW_LVS  := $(ROW_CELLS:%=$(BUILD)/reports/%.lvs.json)

.PHONY: cells
all: cells

# Row cells are built alone (no slice array); the frame file is a prerequisite.
$(ROW_GDS): $(BUILD)/gds/%.gds: %.symlay templates/row.tmpl $(BUILDER)
	$(BUILDER) $< --templates templates --gds $@

$(BUILD)/gds/%_abut.gds: $(BUILD)/gds/%.gds flow/klayout/row_abutment.py
	$(PY) -m flow.klayout.row_abutment --gds $< --cell $* --out $@

cells: $(ROW_DRC) $(ROW_LVS)
	@echo
	$(PY) flow/summary.py --reports $(BUILD)/reports $(foreach c,$(ROW_CELLS),--cell $(c)) \
	    --abut-suffix _abut --abut-title "DRC among kit cells"
