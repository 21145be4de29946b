# Library views (issues 5, 8): LEF abstracts and Liberty timing/power of every lab
# slice (labs/*/) and row cell (cells/*/), committed in views/ (views/lef/<cell>.lef,
# views/lib/<cell>_<corner>.lib); Verilog models live beside the sources (<cell>.v).
#
#   make views          regenerate views/ from source: apstep-views rebuilds each cell
#                       and writes its LEF; the GDS it writes is extracted with Magic
#                       (parasitic C) and characterized with ngspice at each cell's operating
#                       points (flow/corners.json: a row cell at the kit's six corners;
#                       VIEWS_OPS=typ_1p2V_3p3V_25C for fewer)
#   make bench-views    the whole library's Liberty regenerated under $(BUILD)/bench-views on
#                       BENCH_VIEWS_JOBS (2) workers: wall time, CPU time and ngspice runs
#                       printed, and the target row written to reports/targets/views.json
#   make views-lef      the LEF files only (cheap)
#   make check-views    the checks (ctest integration.views.*): committed files equal the
#                       regenerated ones, LEF against the layout and in OpenROAD, Liberty
#                       in OpenSTA and against a re-simulated arc, ngspice vs the Verilog
#                       models, XOR against the kit's cells, damaged copies caught
# Intermediate files go to $(BUILD)/views.
VIEWS_TOOL    := $(BUILD)/cmake/apstep-views
VIEWS_BUILD   := $(BUILD)/views
VIEWS_OPS     ?=
BENCH_VIEWS_JOBS ?= 2

.PHONY: views views-lef check-views bench-views

$(VIEWS_TOOL): $(BUILDER)
	cmake --build $(BUILD)/cmake -j$(JOBS) --target apstep-views

views: $(VIEWS_TOOL)
	$(PY) -m flow.views.make_views --tool $(VIEWS_TOOL) --build $(VIEWS_BUILD) --out views \
	    $(if $(VIEWS_OPS),--ops $(VIEWS_OPS)) -j $(JOBS) --timings $(VIEWS_BUILD)/timings.json

views-lef: $(VIEWS_TOOL)
	$(PY) -m flow.views.make_views --what lef --tool $(VIEWS_TOOL) --build $(VIEWS_BUILD) --out views

check-views: $(VIEWS_TOOL)
	cd $(BUILD)/cmake && ctest -R '^integration\.views\.' -j$(JOBS) --output-on-failure

bench-views: $(VIEWS_TOOL)
	rm -rf $(BUILD)/bench-views
	$(PY) -m flow.views.bench_views --tool $(VIEWS_TOOL) --build $(BUILD)/bench-views -j $(BENCH_VIEWS_JOBS) \
	    --targets reports/targets/views.json

# One datasheet a row cell (issue 19): reports/datasheets/<cell>.md with its symbol and
# layout pictures, from the cell's source and model, the committed Liberty and the
# committed reports (vddl_sweep.md, montecarlo.md, cells.md: run those first when they change).
.PHONY: datasheets
datasheets: $(VIEWS_TOOL)
	$(PY) -m flow.views.datasheet --tool $(VIEWS_TOOL) --build $(BUILD)/datasheets --out reports/datasheets
