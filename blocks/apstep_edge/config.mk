# apstep_edge: ORFS design (ihp-sg13g2) using the apstep level-shifter row cells.
# Build: `make block` at the repository root (mk/block.mk).
export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = apstep_edge
export DESIGN_NICKNAME = apstep_edge

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(BLOCK_DIR)/apstep_edge.v
export SDC_FILE      = $(BLOCK_DIR)/apstep_edge.sdc

# The design's own hook, set before the recipe: apstep.mk keeps it and runs it after its own
# POST_FILLCELL_TCL (edge_fill_note.tcl says so in the log).
export POST_FILLCELL_TCL = $(BLOCK_DIR)/edge_fill_note.tcl

# This repository (a user's design sets it to wherever apstep lies).
APSTEP_ROOT ?= $(abspath $(BLOCK_DIR)/../..)
# --- the apstep recipe (README "Row cells in your own ORFS design"), line for line
APSTEP_ROOT    ?= /path/to/apstep
APSTEP_GDS_DIR ?= $(APSTEP_ROOT)/build/gds
include $(APSTEP_ROOT)/flow/openroad/apstep.mk
# --- end of the recipe

# 170 x 170 um die; the three rings (VDD, VSS, IOVDD) sit between core and die edge.
export DIE_AREA  = 0 0 170 170
export CORE_AREA = 27.36 26.46 142.08 143.64
export PLACE_DENSITY = 0.55
export OR_SEED = 1
