# Library views (issues 5, 8): LEF abstracts and Liberty timing/power of every lab
# slice (labs/*/) and row cell (cells/*/), committed in views/ (views/lef/<cell>.lef,
# views/lib/<cell>_<corner>.lib); Verilog models live beside the sources (<cell>.v).
#
#   make views          regenerate views/ from source: apstep-views rebuilds each cell
#                       and writes its LEF; the GDS it writes is extracted with Magic
#                       (parasitic C) and characterized with ngspice at every corner of
#                       flow/views/common.py CORNERS (tt, ss, ff; VIEWS_CORNERS=tt for fewer)
#   make views-lef      the LEF files only (cheap)
#   make check-views    the checks (ctest integration.views.*): committed files equal the
#                       regenerated ones, LEF against the layout and in OpenROAD, Liberty
#                       in OpenSTA and against a re-simulated arc, ngspice vs the Verilog
#                       models, XOR against the kit's cells, damaged copies caught
# Intermediate files go to $(BUILD)/views.
VIEWS_TOOL    := $(BUILD)/cmake/apstep-views
VIEWS_BUILD   := $(BUILD)/views
VIEWS_CORNERS ?=

.PHONY: views views-lef check-views

$(VIEWS_TOOL): $(BUILDER)
	cmake --build $(BUILD)/cmake -j$(JOBS) --target apstep-views

views: $(VIEWS_TOOL)
	$(PY) -m flow.views.make_views --tool $(VIEWS_TOOL) --build $(VIEWS_BUILD) --out views \
	    $(if $(VIEWS_CORNERS),--corners $(VIEWS_CORNERS)) -j $(JOBS) --timings $(VIEWS_BUILD)/timings.json

views-lef: $(VIEWS_TOOL)
	$(PY) -m flow.views.make_views --what lef --tool $(VIEWS_TOOL) --build $(VIEWS_BUILD) --out views

check-views: $(VIEWS_TOOL)
	cd $(BUILD)/cmake && ctest -R '^integration\.views\.' -j$(JOBS) --output-on-failure
