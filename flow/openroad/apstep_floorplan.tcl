# apstep_floorplan.tcl - PRE_FLOORPLAN_TCL for an ORFS design with the apstep row cells.
# The nets of another supply's domain (3.3 V: an up shifter's X, apstep_lsupen_1's ISO, a
# down shifter's A; VDDL: a wide-range shifter's A) must touch nothing but apstep pins and
# block ports: a kit cell there (the resizer's port buffers, repair_design's buffers) runs
# on VDD = 1.2 V and would undo the shift (and on a 3.3 V net see 3.3 V on a thin gate; on
# a VDDL net it would drive the shifter's input to 1.2 V, or, as a load, see a 0.4 V high). They are marked dont_touch (kept in the database for every later step)
# and checked here. (Not the instances: global_connect skips dont_touch instances, which
# would leave their supply pins unconnected; their Liberty says dont_touch already.)
proc apstep_protect_hv_nets { } {
  set block [ord::get_db_block]
  set hv_pins { apstep_lsup_* {X} apstep_lsupen_* {X ISO} apstep_lsdn_* {A} apstep_lswr_* {A} }
  set nets 0
  foreach inst [$block getInsts] {
    set mname [[$inst getMaster] getName]
    if { ![string match apstep_* $mname] } { continue }
    set pins {}
    foreach {pattern plist} $hv_pins {
      if { [string match $pattern $mname] } { set pins $plist; break }
    }
    foreach p $pins {
      set net [[$inst findITerm $p] getNet]
      if { $net == "NULL" } { continue }
      foreach it [$net getITerms] {
        set other [[$it getInst] getMaster]
        if { ![string match apstep_* [$other getName]] } {
          utl::error FLW 9130 "apstep: other-domain net [$net getName] ([$inst getName]/$p) reaches [[$it getInst] getName] ([$other getName])"
        }
      }
      $net setDoNotTouch 1
      incr nets
    }
  }
  utl::info FLW 9131 "apstep: $nets 3.3 V and VDDL nets set dont_touch"
}
apstep_protect_hv_nets

# A hook the design had set itself (flow/openroad/apstep.mk keeps it as APSTEP_USER_PRE_FLOORPLAN_TCL):
# it runs right after this one.
if { [info exists ::env(APSTEP_USER_PRE_FLOORPLAN_TCL)] && $::env(APSTEP_USER_PRE_FLOORPLAN_TCL) != "" } {
  source $::env(APSTEP_USER_PRE_FLOORPLAN_TCL)
}
