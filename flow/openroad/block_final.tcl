# block_final.tcl - on a finished ORFS block: the LVS netlist (write_cdl), OpenROAD's
# supply check on VDD, VSS and every secondary supply the block uses (apstep_supplies.txt:
# IOVDD, VDDL), and the numbers for the report.
# Environment: BLOCK_ODB, BLOCK_CDL_OUT, BLOCK_CDL_MASTERS (space separated),
# BLOCK_STATS_OUT (a Tcl-free "key value" text file read by block_check.py).
source [file join [file dirname [file normalize [info script]]] apstep_supplies.tcl]
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]

write_cdl -include_fillers -masters $::env(BLOCK_CDL_MASTERS) $::env(BLOCK_CDL_OUT)

set out [open $::env(BLOCK_STATS_OUT) w]
set supplies [apstep_used_supplies]
set pg_nets {VDD VSS}
foreach s $supplies { lappend pg_nets [dict get $s net] }
foreach n $pg_nets {
  if { [$block findNet $n] == "NULL" } {
    puts $out "pg $n missing"
    continue
  }
  set rc [catch { check_power_grid -net $n } msg]
  puts $out "pg $n [expr {$rc == 0 ? "connected" : "FAILED"}]"
}

# each supply's ring: the width of its TopMetal1 ring segments (the narrow side of the longest box)
foreach n $pg_nets {
  set net [$block findNet $n]
  if { $net == "NULL" } { continue }
  set best 0
  set w 0
  foreach sw [$net getSWires] {
    foreach sb [$sw getWires] {
      if { [$sb isVia] || [[$sb getTechLayer] getName] != "TopMetal1" } { continue }
      set long [expr {max([$sb getDX], [$sb getDY])}]
      if { $long > $best } { set best $long; set w [expr {min([$sb getDX], [$sb getDY])}] }
    }
  }
  puts $out "ring $n [expr {$w / double($dbu)}]"
}

# cells by master, areas
array set count {}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set die [$block getDieArea]
set cell_area 0.0
set ls_area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set name [$m getName]
  if { ![info exists count($name)] } { set count($name) 0 }
  incr count($name)
  if { [string match sg13g2_fill_* $name] || [string match sg13g2_decap_* $name] } { continue }
  set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
  set cell_area [expr {$cell_area + $a}]
  if { [string match apstep_* $name] } { set ls_area [expr {$ls_area + $a}] }
}
foreach name [lsort [array names count]] { puts $out "master $name $count($name)" }
puts $out "core_um [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]"
puts $out "die_um [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]"
puts $out "core_area $core_area"
puts $out "cell_area $cell_area"
puts $out "ls_area $ls_area"

# every apstep cell: where it is, its row, its supply bar (IOVDD or VDDL) and the Via2 cuts on it
set ry {}
foreach r [$block getRows] { lappend ry [lindex [$r getOrigin] 1] }
set ry0 [lindex [lsort -integer $ry] 0]
set rh [[[lindex [$block getRows] 0] getSite] getHeight]
# the Via2 cuts apstep_iovdd.tcl dropped, by supply net
array set cuts {}
foreach s $supplies {
  set cuts([dict get $s net]) {}
  set snet [$block findNet [dict get $s net]]
  if { $snet == "NULL" } { continue }
  foreach sw [$snet getSWires] {
    foreach sb [$sw getWires] {
      if { [$sb isVia] && [$sb getBlockVia] != "NULL" && [[$sb getBlockVia] getName] == "apstep_supply_via2" } {
        lappend cuts([dict get $s net]) [list [expr {([$sb xMin] + [$sb xMax]) / 2}] [expr {([$sb yMin] + [$sb yMax]) / 2}]]
      }
    }
  }
}
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if { ![string match apstep_* [$m getName]] } { continue }
  lassign [$inst getLocation] x y
  set row [expr {($y - $ry0) / double($rh)}]
  set line "ls [$inst getName] [$m getName] [$inst getOrient] [expr {$x / double($dbu)}] [expr {$y / double($dbu)}] $row [expr {[$m getHeight] / $rh}] [$inst getPlacementStatus]"
  set it "NULL"
  foreach s $supplies {
    set it [$inst findITerm [dict get $s pin]]
    if { $it != "NULL" } { set pin [dict get $s pin]; set pin_net [dict get $s net]; break }
  }
  if { $it != "NULL" } {
    set b [$it getBBox]
    set n 0
    # only the cuts of the supply's own net count
    foreach c $cuts($pin_net) {
      lassign $c cx cy
      if { $cx >= [$b xMin] && $cx <= [$b xMax] && $cy >= [$b yMin] && $cy <= [$b yMax] } { incr n }
    }
    append line " bar [expr {[$b xMin] / double($dbu)}] [expr {[$b yMin] / double($dbu)}] [expr {[$b xMax] / double($dbu)}] [expr {[$b yMax] / double($dbu)}] cuts $n net [expr {[$it getNet] == "NULL" ? "-" : [[$it getNet] getName]}] pin $pin"
  }
  puts $out $line
}
# the other-domain nets (3.3 V, VDDL): which cells besides apstep ones they reach (must be none)
foreach inst [$block getInsts] {
  set mname [[$inst getMaster] getName]
  if { ![string match apstep_* $mname] } { continue }
  if { [string match apstep_lsdn_* $mname] || [string match apstep_lswr_* $mname] } { set pins {A} } elseif { [string match apstep_lsupen_* $mname] } { set pins {X ISO} } else { set pins {X} }
  foreach p $pins {
    set net [[$inst findITerm $p] getNet]
    set others {}
    foreach it [$net getITerms] {
      set om [[[$it getInst] getMaster] getName]
      if { ![string match apstep_* $om] } { lappend others "[[$it getInst] getName]:$om" }
    }
    set ports {}
    foreach bt [$net getBTerms] { lappend ports [$bt getName] }
    puts $out "hv [$inst getName] $p [$net getName] ports=[join $ports ,] kit=[join $others ,]"
  }
}
close $out
