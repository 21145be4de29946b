# apstep_pdn.tcl - PDN_TCL for an ORFS design on ihp-sg13g2 that uses the apstep row cells.
#
# The platform's grid (VDD/VSS Metal1 followpins, TopMetal1/TopMetal2 ring) plus a third
# supply, IOVDD, for the up shifters' 3.3 V side:
#   * IOVDD is the voltage domain's secondary power: it gets its own ring on TopMetal1/2
#     beside VDD and VSS (and a pin on it, so the block has an IOVDD port).
#   * IOVDD Metal3 stripes run across the core, one per pair of rows, centred half a row
#     above each VSS rail (y = core_y + 1.89 + k * 7.56 um). A two-row apstep cell always
#     sits on a VSS rail (VSS at its bottom and top, VDD in its middle), and its IOVDD pin
#     is a vertical Metal2 bar from 1.205 to 6.355 um above the cell's bottom edge, so
#     every such cell, wherever the placer puts it, has a stripe crossing its IOVDD bar.
#     apstep_iovdd.tcl (PRE_GLOBAL_ROUTE_TCL) drops the Via2 cuts at those crossings.
#   * The stripes reach the IOVDD ring through Metal3 -> TopMetal1 via stacks at the ring.
#   * No TopMetal1/TopMetal2 stripes inside the core: their Metal1 -> TopMetal1 via stacks
#     put Metal2 pads on the rails, which would land on the apstep cells' Metal2 (IOVDD bar
#     and internal wiring). VDD and VSS enter the Metal1 followpins from the ring on both
#     sides, which is enough for a small block (apstep_edge: a ~100 um core).
# Knobs (environment): APSTEP_IOVDD_NET (IOVDD), APSTEP_IOVDD_WIDTH (0.80 um).

set apstep_iovdd [expr {[info exists ::env(APSTEP_IOVDD_NET)] ? $::env(APSTEP_IOVDD_NET) : "IOVDD"}]
set apstep_iovdd_w [expr {[info exists ::env(APSTEP_IOVDD_WIDTH)] ? $::env(APSTEP_IOVDD_WIDTH) : 0.80}]

####################################
# global connections
####################################
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
add_global_connection -net $apstep_iovdd -pin_pattern {^IOVDD$} -power
global_connect

####################################
# voltage domain: VDD/VSS, IOVDD secondary
####################################
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power $apstep_iovdd

####################################
# grid
####################################
# The row height: the platform's CoreSite as OpenROAD read it from the kit's LEF (the rows
# exist once the floorplan is made), as apstep_iovdd.tcl and apstep_rows.tcl read it.
set apstep_row_h [expr {double([[[lindex [[ord::get_db_block] getRows] 0] getSite] getHeight]) \
  / [[ord::get_db_tech] getDbUnitsPerMicron]}]
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch [expr {2 * $apstep_row_h}] \
  -offset {0} -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal3} -nets $apstep_iovdd -width $apstep_iovdd_w \
  -pitch [expr {2 * $apstep_row_h}] -offset [expr {$apstep_row_h / 2.0}] \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {Metal3 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
