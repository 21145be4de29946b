# edge_fill_note.tcl - the apstep_edge design's own POST_FILLCELL_TCL, set in its config.mk
# before the apstep recipe: flow/openroad/apstep.mk keeps it (APSTEP_USER_POST_FILLCELL_TCL)
# and apstep_fill.tcl runs it after its own work. It counts the fill cells and says so,
# which shows in the flow's log that a design's own hook still runs (test_block.py flow).
set apstep_edge_fill 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match sg13g2_fill* [[$inst getMaster] getName]] } { incr apstep_edge_fill }
}
utl::info FLW 9141 "apstep_edge: the design's own POST_FILLCELL_TCL ran after apstep_fill.tcl ($apstep_edge_fill fill cells)"
