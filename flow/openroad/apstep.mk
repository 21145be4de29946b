# apstep.mk - put the apstep level-shifter row cells into an OpenROAD-flow-scripts design
# on the ihp-sg13g2 platform. In the design's config.mk, after PLATFORM and DESIGN_NAME:
#
#     APSTEP_ROOT    = /path/to/apstep            # this repository
#     APSTEP_GDS_DIR = /path/to/apstep/build/gds  # the row cells' GDS (`make cells` there)
#     include $(APSTEP_ROOT)/flow/openroad/apstep.mk
#
# and give the IOVDD ring room: CORE_MARGIN (or DIE_AREA/CORE_AREA) of at least 25 um.
# Instance the cells in the Verilog by name (apstep_lsup_1 ... apstep_lsdn_2); synthesis
# never picks them by itself (DONT_USE_CELLS).
APSTEP_ROOT    ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
APSTEP_VIEWS   ?= $(APSTEP_ROOT)/views
APSTEP_GDS_DIR ?= $(APSTEP_ROOT)/build/gds
APSTEP_CELLS   ?= apstep_lsup_1 apstep_lsup_2 apstep_lsup_4 apstep_lsupen_1 apstep_lsdn_1 apstep_lsdn_2

# The kit's corners the flow's typ / slow / fast Liberty stand for (the platform's are the
# 1.2 V core ones). The apstep files exist at all six of the kit's corners:
#   typ_1p2V_3p3V_25C  slow_1p08V_3p0V_125C  fast_1p32V_3p6V_m40C   (1.2 V core)
#   typ_1p5V_3p3V_25C  slow_1p35V_3p0V_125C  fast_1p65V_3p6V_m40C   (1.5 V core)
APSTEP_TYP  ?= typ_1p2V_3p3V_25C
APSTEP_SLOW ?= slow_1p08V_3p0V_125C
APSTEP_FAST ?= fast_1p32V_3p6V_m40C
# Views: LEF abstracts, Liberty at those corners, the layout (merged into the final GDS).
export ADDITIONAL_LEFS      += $(foreach c,$(APSTEP_CELLS),$(APSTEP_VIEWS)/lef/$(c).lef)
export ADDITIONAL_TYP_LIBS  += $(foreach c,$(APSTEP_CELLS),$(APSTEP_VIEWS)/lib/$(c)_$(APSTEP_TYP).lib)
export ADDITIONAL_SLOW_LIBS += $(foreach c,$(APSTEP_CELLS),$(APSTEP_VIEWS)/lib/$(c)_$(APSTEP_SLOW).lib)
export ADDITIONAL_FAST_LIBS += $(foreach c,$(APSTEP_CELLS),$(APSTEP_VIEWS)/lib/$(c)_$(APSTEP_FAST).lib)
export ADDITIONAL_GDS       += $(foreach c,$(APSTEP_CELLS),$(APSTEP_GDS_DIR)/$(c).gds)
# Level shifters are instanced by hand, never inferred as buffers by Yosys/ABC.
export DONT_USE_CELLS       += $(APSTEP_CELLS)

# IOVDD: ring + Metal3 stripe per row pair (apstep_pdn.tcl), Via2 onto each cell's
# IOVDD bar and a supply check before global routing (apstep_iovdd.tcl).
# 3.3 V nets and apstep instances dont_touch: no 1.2 V buffer on them (apstep_floorplan.tcl).
export PRE_FLOORPLAN_TCL    = $(APSTEP_ROOT)/flow/openroad/apstep_floorplan.tcl
export PDN_TCL              = $(APSTEP_ROOT)/flow/openroad/apstep_pdn.tcl
export PRE_GLOBAL_ROUTE_TCL = $(APSTEP_ROOT)/flow/openroad/apstep_iovdd.tcl
# Two-row cells on VSS-bottom rows, no two apstep cells across one rail, a free site right
# of each down shifter (apstep_rows.tcl, after detailed placement; apstep_fill.tcl).
export POST_DETAIL_PLACE_TCL = $(APSTEP_ROOT)/flow/openroad/apstep_rows.tcl
export POST_FILLCELL_TCL     = $(APSTEP_ROOT)/flow/openroad/apstep_fill.tcl
# The kit's decap cells break M1.b in the kit DRC: fill with fill cells only.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
