# apstep.mk - put the apstep level-shifter row cells into an OpenROAD-flow-scripts design
# on the ihp-sg13g2 platform. In the design's config.mk, after PLATFORM and DESIGN_NAME:
#
#     APSTEP_ROOT    = /path/to/apstep            # this repository
#     APSTEP_GDS_DIR = /path/to/apstep/build/gds  # the row cells' GDS (`make row-gds` there)
#     include $(APSTEP_ROOT)/flow/openroad/apstep.mk
#
# and give the supply rings (VDD, VSS, IOVDD, VDDL) room: 25 um between core and die edge
# (DIE_AREA/CORE_AREA, or CORE_MARGIN = 25 in a design sized by CORE_UTILIZATION: the
# platform's default is 17.5).
# Instance the cells in the Verilog by name (apstep_lsup_1 ... apstep_lsdn_2, apstep_lswr_*);
# synthesis never picks them by itself (DONT_USE_CELLS).
APSTEP_ROOT    ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
APSTEP_VIEWS   ?= $(APSTEP_ROOT)/views
APSTEP_GDS_DIR ?= $(APSTEP_ROOT)/build/gds
APSTEP_CELLS   ?= apstep_lsup_1 apstep_lsup_2 apstep_lsup_4 apstep_lsupen_1 apstep_lsdn_1 apstep_lsdn_2 \
                  apstep_lswr_1 apstep_lswr_2
# The wide-range shifters (VDDL in, VDD out) have Liberty per VDDL operating point; the
# flow has one slot per corner, so each slot takes one point: the slowest input at tt and
# ss (VDDL 0.6 V: setup), the fastest at ff (VDDL 0.9 V: hold). A design whose VDDL is
# 0.9 V sets APSTEP_VDDL_POINT_TYP/SLOW to that point's name (views/lib/<cell>_<point>.lib),
# APSTEP_VDDL_POINT_* below.

# The kit's corners the flow's typ / slow / fast Liberty stand for (the platform's are the
# 1.2 V core ones). The apstep files exist at all six of the kit's corners:
#   typ_1p2V_3p3V_25C  slow_1p08V_3p0V_125C  fast_1p32V_3p6V_m40C   (1.2 V core)
#   typ_1p5V_3p3V_25C  slow_1p35V_3p0V_125C  fast_1p65V_3p6V_m40C   (1.5 V core)
APSTEP_TYP  ?= typ_1p2V_3p3V_25C
APSTEP_SLOW ?= slow_1p08V_3p0V_125C
APSTEP_FAST ?= fast_1p32V_3p6V_m40C
APSTEP_VDDL_CELLS ?= apstep_lswr_1 apstep_lswr_2
# (the wide-range shifters are characterized at the three 1.2 V corners only)
APSTEP_VDDL_POINT_TYP  ?= $(APSTEP_TYP)_VDDL0p6V
APSTEP_VDDL_POINT_SLOW ?= $(APSTEP_SLOW)_VDDL0p6V
APSTEP_VDDL_POINT_FAST ?= $(APSTEP_FAST)_VDDL0p9V
apstep_lib = $(APSTEP_VIEWS)/lib/$(1)_$(if $(filter $(1),$(APSTEP_VDDL_CELLS)),$(APSTEP_VDDL_POINT_$(2)),$(APSTEP_$(2))).lib
# Views: LEF abstracts, Liberty at those corners, the layout (merged into the final GDS).
export ADDITIONAL_LEFS      += $(foreach c,$(APSTEP_CELLS),$(APSTEP_VIEWS)/lef/$(c).lef)
export ADDITIONAL_TYP_LIBS  += $(foreach c,$(APSTEP_CELLS),$(call apstep_lib,$(c),TYP))
export ADDITIONAL_SLOW_LIBS += $(foreach c,$(APSTEP_CELLS),$(call apstep_lib,$(c),SLOW))
export ADDITIONAL_FAST_LIBS += $(foreach c,$(APSTEP_CELLS),$(call apstep_lib,$(c),FAST))
export ADDITIONAL_GDS       += $(foreach c,$(APSTEP_CELLS),$(APSTEP_GDS_DIR)/$(c).gds)
# Level shifters are instanced by hand, never inferred as buffers by Yosys/ABC.
export DONT_USE_CELLS       += $(APSTEP_CELLS)

# Your design's own values are composed with apstep's, never dropped: a hook your config.mk
# set before this include (PRE_FLOORPLAN_TCL, PRE_GLOBAL_ROUTE_TCL, POST_DETAIL_PLACE_TCL,
# POST_FILLCELL_TCL) is kept as APSTEP_USER_<hook> and runs right after apstep's own hook;
# a PDN_TCL of your own stops the flow with a message (the apstep cells need the IOVDD grid of
# apstep_pdn.tcl: build yours on it and name it in APSTEP_PDN_TCL); your FILL_CELLS is kept
# (a warning when it holds the kit's decap cells, which the kit DRC's M1.b fails).
APSTEP_HOOKS := $(APSTEP_ROOT)/flow/openroad
apstep_user_hook = $(strip $(filter-out $(2),$(strip $($(1)))))

# IOVDD and VDDL (apstep_supplies.txt): a ring each + Metal3 stripes across the cells'
# supply bars (apstep_pdn.tcl), Via2 onto each bar and a supply check before global routing
# (apstep_iovdd.tcl). 3.3 V and VDDL nets dont_touch: no 1.2 V buffer on them
# (apstep_floorplan.tcl).
export APSTEP_USER_PRE_FLOORPLAN_TCL := $(call apstep_user_hook,PRE_FLOORPLAN_TCL,$(APSTEP_HOOKS)/apstep_floorplan.tcl)
export PRE_FLOORPLAN_TCL    = $(APSTEP_HOOKS)/apstep_floorplan.tcl
APSTEP_PDN_TCL ?= $(APSTEP_HOOKS)/apstep_pdn.tcl
ifneq ($(call apstep_user_hook,PDN_TCL,$(APSTEP_PDN_TCL)),)
$(error apstep.mk: PDN_TCL is set to $(PDN_TCL), but the apstep cells need the IOVDD grid of $(APSTEP_HOOKS)/apstep_pdn.tcl (IOVDD/VDDL rings, Metal3 stripes across the cells' supply bars): build your grid on that file and name your script in APSTEP_PDN_TCL instead of PDN_TCL)
endif
export PDN_TCL              = $(APSTEP_PDN_TCL)
export APSTEP_USER_PRE_GLOBAL_ROUTE_TCL := $(call apstep_user_hook,PRE_GLOBAL_ROUTE_TCL,$(APSTEP_HOOKS)/apstep_iovdd.tcl)
export PRE_GLOBAL_ROUTE_TCL = $(APSTEP_HOOKS)/apstep_iovdd.tcl
# Two-row cells on VSS-bottom rows, no two apstep cells across one rail, a free site right
# of each down shifter (apstep_rows.tcl, after detailed placement; apstep_fill.tcl).
export APSTEP_USER_POST_DETAIL_PLACE_TCL := $(call apstep_user_hook,POST_DETAIL_PLACE_TCL,$(APSTEP_HOOKS)/apstep_rows.tcl)
export POST_DETAIL_PLACE_TCL = $(APSTEP_HOOKS)/apstep_rows.tcl
export APSTEP_USER_POST_FILLCELL_TCL := $(call apstep_user_hook,POST_FILLCELL_TCL,$(APSTEP_HOOKS)/apstep_fill.tcl)
export POST_FILLCELL_TCL     = $(APSTEP_HOOKS)/apstep_fill.tcl
# The kit's decap cells break M1.b in the kit DRC: fill with fill cells only, unless the
# design chose its own fill cells.
ifeq ($(strip $(FILL_CELLS)),)
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
else ifneq ($(filter sg13g2_decap%,$(FILL_CELLS)),)
$(warning apstep.mk: FILL_CELLS keeps your $(filter sg13g2_decap%,$(FILL_CELLS)): the kit DRC's M1.b fails on the kit's decap cells (use sg13g2_fill_1 sg13g2_fill_2))
endif
