# apstep_fill.tcl - POST_FILLCELL_TCL for an ORFS design with the apstep row cells.
# Removes fill cells from the one-site placement blockage right of each apstep_lsdn_*
# (apstep_rows.tcl says why), replacing a wider fill cell by sg13g2_fill_1 cells on the
# sites outside the blockage; then checks that no cell overlaps such a blockage.
proc apstep_clear_blockages { } {
  set block [ord::get_db_block]
  set db [ord::get_db]
  set fill1 [$db findMaster sg13g2_fill_1]
  set sw [$fill1 getWidth]
  set removed 0
  foreach b [$block getBlockages] {
    set bb [$b getBBox]
    foreach inst [$block getInsts] {
      set ib [$inst getBBox]
      if { [$ib xMin] >= [$bb xMax] || [$ib xMax] <= [$bb xMin] || [$ib yMin] >= [$bb yMax] || [$ib yMax] <= [$bb yMin] } {
        continue
      }
      set m [$inst getMaster]
      if { ![string match sg13g2_fill_* [$m getName]] } {
        utl::error FLW 9120 "apstep: [$inst getName] ([$m getName]) sits in the blockage right of a down shifter"
      }
      lassign [$inst getLocation] x y
      set o [$inst getOrient]
      set name [$inst getName]
      odb::dbInst_destroy $inst
      incr removed
      for { set sx $x } { $sx < $x + [$m getWidth] } { incr sx $sw } {
        if { $sx >= [$bb xMin] && $sx < [$bb xMax] } { continue }
        set ni [odb::dbInst_create $block $fill1 "${name}_apstep$sx"]
        $ni setOrient $o
        $ni setLocation $sx $y
        $ni setPlacementStatus PLACED
      }
    }
  }
  utl::info FLW 9121 "apstep: $removed fill cells taken out of [llength [$block getBlockages]] blockages"
}
apstep_clear_blockages
# A hook the design had set itself (flow/openroad/apstep.mk keeps it as
# APSTEP_USER_POST_FILLCELL_TCL): it runs right after this one, before the database is written.
if { [info exists ::env(APSTEP_USER_POST_FILLCELL_TCL)] && $::env(APSTEP_USER_POST_FILLCELL_TCL) != "" } {
  source $::env(APSTEP_USER_POST_FILLCELL_TCL)
}
# ORFS writes 5_3_fillcell.odb before this hook: write it again with the change.
orfs_write_db $::env(RESULTS_DIR)/5_3_fillcell.odb
