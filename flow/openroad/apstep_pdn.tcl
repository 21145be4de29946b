# apstep_pdn.tcl - PDN_TCL for an ORFS design on ihp-sg13g2 that uses the apstep row cells.
#
# The platform's grid (VDD/VSS Metal1 followpins, TopMetal1/TopMetal2 ring) plus the apstep
# cells' secondary supplies (apstep_supplies.txt: IOVDD for the up shifters' 3.3 V side,
# VDDL for the wide-range shifters' low-voltage input side), each one only when a cell of
# the design has its pin:
#   * Each is a secondary power of the voltage domain: it gets its own ring on
#     TopMetal1/2 beside VDD and VSS, and a pin on it (a block supply port).
#   * Its Metal3 stripes run across the core at the offsets apstep_supplies.txt gives, every
#     two rows (7.56 um), where the cells' Metal2 supply bars sit: IOVDD once per row pair
#     (a two-row apstep cell always sits on a VSS-bottom row pair, its IOVDD bar 1.205 to
#     6.355 um above its bottom edge); VDDL twice (a one-row apstep_lswr_* has its VDDL bar
#     0.665 to 1.495 um above its VSS edge: low in an R0 row, high in the MX row above).
#     apstep_iovdd.tcl (PRE_GLOBAL_ROUTE_TCL) drops the Via2 cuts at those crossings.
#   * The stripes reach their ring through Metal3 -> TopMetal1 via stacks at the ring.
#   * No TopMetal1/TopMetal2 stripes inside the core: their Metal1 -> TopMetal1 via stacks
#     put Metal2 pads on the rails, which would land on the apstep cells' Metal2 (supply
#     bars and internal wiring). VDD and VSS enter the Metal1 followpins from the ring on
#     both sides, which is enough for a small block (apstep_edge: a ~100 um core).
#   * The rings share the space between core and die edge: each is 5 um wide, narrower when
#     four or more do not fit (apstep_ring_width), never under 2 um.
# Knobs (environment): APSTEP_<pin>_NET, APSTEP_<pin>_WIDTH (apstep_supplies.txt).

source [file join [file dirname [file normalize [info script]]] apstep_supplies.tcl]
set apstep_secondary [apstep_used_supplies]
set apstep_secondary_nets {}
foreach apstep_s $apstep_secondary { lappend apstep_secondary_nets [dict get $apstep_s net] }

# The ring width that fits n rings (spacing 2 um, 4.5 um from the core) and 1 um to spare
# between core and die edge on the narrowest side: 5 um at most, 2 um at least.
proc apstep_ring_width { nrings offset spacing } {
  set block [ord::get_db_block]
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set die [$block getDieArea]
  set core [$block getCoreArea]
  set margin [expr {min([$core xMin] - [$die xMin], [$core yMin] - [$die yMin],
                        [$die xMax] - [$core xMax], [$die yMax] - [$core yMax]) / double($dbu)}]
  set w [expr {floor(($margin - $offset - ($nrings - 1) * $spacing - 1.0) / $nrings * 20) / 20.0}]
  if { $w < 2.0 } {
    utl::error FLW 9140 "apstep: $nrings supply rings need [expr {$offset + 1.0 + $nrings * 2.0 + ($nrings - 1) * $spacing}] um between core and die edge, the design has $margin um"
  }
  return [expr {min($w, 5.0)}]
}
####################################
# global connections
####################################
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
foreach apstep_s $apstep_secondary {
  add_global_connection -net [dict get $apstep_s net] -pin_pattern "^[dict get $apstep_s pin]\$" -power
}
global_connect

####################################
# voltage domain: VDD/VSS, the apstep supplies secondary
####################################
if { [llength $apstep_secondary_nets] > 0 } {
  set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power $apstep_secondary_nets
} else {
  set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
}
utl::info FLW 9142 "apstep: secondary supplies [expr {[llength $apstep_secondary_nets] ? $apstep_secondary_nets : {none}}]"

####################################
# grid
####################################
# The row height: the platform's CoreSite as OpenROAD read it from the kit's LEF (the rows
# exist once the floorplan is made), as apstep_iovdd.tcl and apstep_rows.tcl read it.
set apstep_row_h [expr {double([[[lindex [[ord::get_db_block] getRows] 0] getSite] getHeight]) \
  / [[ord::get_db_tech] getDbUnitsPerMicron]}]
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
set apstep_ring_w [apstep_ring_width [expr {2 + [llength $apstep_secondary_nets]}] 4.5 2.0]
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths $apstep_ring_w -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch [expr {2 * $apstep_row_h}] \
  -offset {0} -followpins -extend_to_core_ring
foreach apstep_s $apstep_secondary {
  foreach off [dict get $apstep_s offsets] {
    add_pdn_stripe -grid {grid} -layer {Metal3} -nets [dict get $apstep_s net] -width [dict get $apstep_s width] \
      -pitch [expr {2 * $apstep_row_h}] -offset $off -extend_to_core_ring
  }
}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {Metal3 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
