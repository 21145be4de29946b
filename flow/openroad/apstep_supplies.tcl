# apstep_supplies.tcl - the secondary supplies of the apstep cells (apstep_supplies.txt) as a
# Tcl list of dicts {net pin width offsets}, for apstep_pdn.tcl, apstep_iovdd.tcl and
# block_final.tcl. APSTEP_<pin>_NET / APSTEP_<pin>_WIDTH in the environment override net and
# width.
set ::apstep_supplies_file [file join [file dirname [file normalize [info script]]] apstep_supplies.txt]

proc apstep_supplies { } {
  set f [open $::apstep_supplies_file]
  set text [read $f]
  close $f
  set out {}
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if { $line == "" || [string index $line 0] == "#" } { continue }
    if { [llength $line] < 4 } {
      utl::error FLW 9150 "apstep: $::apstep_supplies_file: '$line' has no stripe offset (net pin width offset...)"
    }
    set pin [lindex $line 1]
    set net [expr {[info exists ::env(APSTEP_${pin}_NET)] ? $::env(APSTEP_${pin}_NET) : [lindex $line 0]}]
    set w [expr {[info exists ::env(APSTEP_${pin}_WIDTH)] ? $::env(APSTEP_${pin}_WIDTH) : [lindex $line 2]}]
    lappend out [dict create net $net pin $pin width $w offsets [lrange $line 3 end]]
  }
  return $out
}

# The supplies whose pin some instance of the design has: only these get rings, stripes,
# drops and a block pin (a design without apstep_lswr_* gets no VDDL).
proc apstep_used_supplies { } {
  set block [ord::get_db_block]
  set used {}
  foreach s [apstep_supplies] {
    set pin [dict get $s pin]
    foreach inst [$block getInsts] {
      if { [[$inst getMaster] findMTerm $pin] != "NULL" } {
        lappend used $s
        break
      }
    }
  }
  return $used
}
