# block_final.tcl - on a finished ORFS block: the LVS netlist (write_cdl), OpenROAD's
# supply check on VDD, VSS and IOVDD, and the numbers for the report.
# Environment: BLOCK_ODB, BLOCK_CDL_OUT, BLOCK_CDL_MASTERS (space separated),
# BLOCK_STATS_OUT (a Tcl-free "key value" text file read by block_check.py).
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]

write_cdl -include_fillers -masters $::env(BLOCK_CDL_MASTERS) $::env(BLOCK_CDL_OUT)

set out [open $::env(BLOCK_STATS_OUT) w]
foreach n {VDD VSS IOVDD} {
  set rc [catch { check_power_grid -net $n } msg]
  puts $out "pg $n [expr {$rc == 0 ? "connected" : "FAILED"}]"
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

# every apstep cell: where it is, its row, its IOVDD bar and the Via2 cuts on it
set ry {}
foreach r [$block getRows] { lappend ry [lindex [$r getOrigin] 1] }
set ry0 [lindex [lsort -integer $ry] 0]
set rh [[[lindex [$block getRows] 0] getSite] getHeight]
set cuts {}
set iovdd [$block findNet IOVDD]
foreach sw [$iovdd getSWires] {
  foreach sb [$sw getWires] {
    if { [$sb isVia] && [$sb getBlockVia] != "NULL" && [[$sb getBlockVia] getName] == "apstep_iovdd_via2" } {
      lappend cuts [list [expr {([$sb xMin] + [$sb xMax]) / 2}] [expr {([$sb yMin] + [$sb yMax]) / 2}]]
    }
  }
}
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if { ![string match apstep_* [$m getName]] } { continue }
  lassign [$inst getLocation] x y
  set row [expr {($y - $ry0) / double($rh)}]
  set line "ls [$inst getName] [$m getName] [$inst getOrient] [expr {$x / double($dbu)}] [expr {$y / double($dbu)}] $row [expr {[$m getHeight] / $rh}] [$inst getPlacementStatus]"
  set it [$inst findITerm IOVDD]
  if { $it != "NULL" } {
    set b [$it getBBox]
    set n 0
    foreach c $cuts {
      lassign $c cx cy
      if { $cx >= [$b xMin] && $cx <= [$b xMax] && $cy >= [$b yMin] && $cy <= [$b yMax] } { incr n }
    }
    append line " bar [expr {[$b xMin] / double($dbu)}] [expr {[$b yMin] / double($dbu)}] [expr {[$b xMax] / double($dbu)}] [expr {[$b yMax] / double($dbu)}] cuts $n net [[$it getNet] getName]"
  }
  puts $out $line
}
# the 3.3 V nets: which cells besides apstep ones they reach (must be none)
foreach inst [$block getInsts] {
  set mname [[$inst getMaster] getName]
  if { ![string match apstep_* $mname] } { continue }
  if { [string match apstep_lsdn_* $mname] } { set pins {A} } elseif { [string match apstep_lsupen_* $mname] } { set pins {X ISO} } else { set pins {X} }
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
