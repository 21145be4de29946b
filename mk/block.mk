# The apstep_edge block (issue 9): an OpenROAD-flow-scripts design on the installed
# ihp-sg13g2 platform ($FLOW_HOME) with the kit's cells and every apstep row cell,
# blocks/apstep_edge/ (config.mk, Verilog, SDC), the recipe flow/openroad/apstep.mk.
#
#   make block          Verilog -> merged GDS ($(BLOCK_BUILD)/flow/results/.../6_final.gds)
#   make block-check    write_cdl + kit LVS (deep), kit DRC (no density, extra rules),
#                       check_power_grid VDD/VSS/IOVDD/VDDL, OpenSTA tt/ss ($(BLOCK_BUILD)/check.json)
#   make block-report   reports/block.md and reports/block.png from the two above
# Everything goes to $(BLOCK_BUILD) (build/block); nothing there is committed.
BLOCK          ?= apstep_edge
BLOCK_SRC      := blocks/$(BLOCK)
BLOCK_BUILD    ?= $(BUILD)/block
# NUM_CORES of the ORFS run: 2, as on CI (8 threads on a busy 8-core machine made global
# placement of this 450-cell block take 80 s instead of under 1 s).
BLOCK_CORES    ?= 2
BLOCK_WORK     := $(abspath $(BLOCK_BUILD))/flow
BLOCK_RESULTS  := $(BLOCK_WORK)/results/ihp-sg13g2/$(BLOCK)/base
BLOCK_GDS_DIR  := $(BLOCK_BUILD)/gds
BLOCK_CELLS    := apstep_lsup_1 apstep_lsup_2 apstep_lsup_4 apstep_lsupen_1 apstep_lsdn_1 apstep_lsdn_2 \
                  apstep_lswr_1 apstep_lswr_2
BLOCK_CELL_GDS := $(BLOCK_CELLS:%=$(BLOCK_GDS_DIR)/%.gds)
BLOCK_INPUTS   := $(wildcard $(BLOCK_SRC)/*) $(wildcard flow/openroad/*.tcl) flow/openroad/apstep.mk \
                  flow/openroad/apstep_supplies.txt \
                  $(BLOCK_CELLS:%=views/lef/%.lef) $(foreach c,$(BLOCK_CELLS),$(wildcard views/lib/$(c)_*.lib))
FLOW_HOME      ?= /opt/orfs/flow

.PHONY: block block-check block-report

# The row cells' layout, built from source for the block alone (not shared with make cells).
$(BLOCK_CELL_GDS): $(BLOCK_GDS_DIR)/%.gds: %.symlay templates/row.tmpl $(BUILDER)
	@mkdir -p $(@D)
	$(BUILDER) $< --templates templates --gds $@

block: $(BLOCK_RESULTS)/6_final.gds

# A fresh ORFS run each time an input changes (the flow's own dependencies do not see
# edits to hooks or views). The wall and CPU time go to $(BLOCK_BUILD)/flow_time.txt.
$(BLOCK_RESULTS)/6_final.gds: $(BLOCK_CELL_GDS) $(BLOCK_INPUTS)
	rm -rf $(BLOCK_WORK)
	@mkdir -p $(BLOCK_WORK)
	@echo "ORFS $(BLOCK) on $(BLOCK_CORES) cores: log $(BLOCK_WORK)/flow.log"
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(PY) -m flow.openroad.run_timed $(BLOCK_WORK)/time.txt -- \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath $(BLOCK_SRC))/config.mk \
	    WORK_HOME=$(BLOCK_WORK) APSTEP_GDS_DIR=$(abspath $(BLOCK_GDS_DIR)) NUM_CORES=$(BLOCK_CORES) \
	    > $(BLOCK_WORK)/flow.log 2>&1 || { tail -40 $(BLOCK_WORK)/flow.log; exit 1; }
	@echo "$$(cat $(BLOCK_WORK)/time.txt) cores $(BLOCK_CORES) nproc $$(nproc)" > $(BLOCK_BUILD)/flow_time.txt
	@cat $(BLOCK_BUILD)/flow_time.txt
	@test -s $@

block-check: $(BLOCK_BUILD)/check.json
$(BLOCK_BUILD)/check.json: $(BLOCK_RESULTS)/6_final.gds flow/openroad/block_check.py
	-$(PY) -m flow.openroad.block_check --results $(BLOCK_RESULTS) --design $(BLOCK) \
	    --out $(BLOCK_BUILD)/check --json $@ --png $(BLOCK_BUILD)/$(BLOCK).png --require-all-cells

block-report: $(BLOCK_BUILD)/check.json flow/openroad/block_report.py
	$(PY) -m flow.openroad.block_report --check $< --flow-time $(BLOCK_BUILD)/flow_time.txt \
	    --png $(BLOCK_BUILD)/$(BLOCK).png --md reports/block.md --png-out reports/block.png
