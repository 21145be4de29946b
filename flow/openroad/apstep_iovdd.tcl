# apstep_iovdd.tcl - PRE_GLOBAL_ROUTE_TCL for an ORFS design with the apstep row cells.
#
# Connects the secondary supply pins (each a vertical Metal2 bar: IOVDD of the up shifters,
# VDDL of the wide-range shifters; the list is apstep_supplies.txt) of every placed apstep
# cell to the Metal3 stripes of its net that cross it (apstep_pdn.tcl lays them), with Via2
# cuts as part of that supply's special net, and locks those cells (FIRM) so that nothing
# after this point moves them off their cuts. Runs after CTS, before global routing, so
# both routers see the cuts as supply metal. Stops the flow if a cell has no stripe across
# its bar (e.g. a two-row cell on an odd row pair), or if check_power_grid finds an
# unconnected pin on VDD, VSS or any secondary supply.
source [file join [file dirname [file normalize [info script]]] apstep_supplies.tcl]

proc apstep_connect_supply { net_name pin_name } {
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set dbu [$tech getDbUnitsPerMicron]
  set net [$block findNet $net_name]
  if { $net == "NULL" } { utl::error FLW 9101 "apstep: no net $net_name for the $pin_name pins (is apstep_pdn.tcl the PDN_TCL?)" }
  set m2 [$tech findLayer Metal2]
  set m3 [$tech findLayer Metal3]
  set v2 [$tech findLayer Via2]

  # Via2 cut 0.19 um; the Metal2 pad is 0.20 wide (exactly the bar), 0.05 end enclosure.
  # (One via definition for every supply; its name is what block_final.tcl counts.)
  set vname apstep_supply_via2
  set via [$block findVia $vname]
  if { $via == "NULL" } {
    set via [odb::dbVia_create $block $vname]
    set c [expr {round(0.095 * $dbu)}]
    set w [expr {round(0.100 * $dbu)}]
    set e [expr {round(0.145 * $dbu)}]
    odb::dbBox_create $via $m2 [expr {-$w}] [expr {-$e}] $w $e
    odb::dbBox_create $via $v2 [expr {-$c}] [expr {-$c}] $c $c
    odb::dbBox_create $via $m3 [expr {-$e}] [expr {-$e}] $e $e
  }

  # the net's Metal3 stripes from pdngen
  set stripes {}
  set swire_own "NULL"
  foreach sw [$net getSWires] {
    foreach sb [$sw getWires] {
      if { [$sb isVia] } { continue }
      if { [[$sb getTechLayer] getName] == "Metal3" } {
        lappend stripes [list [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]]
      }
    }
  }
  if { [llength $stripes] == 0 } { utl::error FLW 9102 "apstep: $net_name has no Metal3 stripes" }
  set swire [odb::dbSWire_create $net "ROUTED"]

  # rows: a two-row cell must sit on a VSS-bottom (even) row (apstep_rows.tcl)
  set ry {}
  foreach r [$block getRows] { lappend ry [lindex [$r getOrigin] 1] }
  set ry0 [lindex [lsort -integer $ry] 0]
  set rh [[[lindex [$block getRows] 0] getSite] getHeight]

  set grid [expr {max(1, [$tech getManufacturingGrid])}]
  set pitch [expr {round(0.41 * $dbu)}]
  set encl [expr {round(0.145 * $dbu)}]
  set ncells 0
  set ncuts 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { ![string match apstep_* [$master getName]] } { continue }
    set it [$inst findITerm $pin_name]
    if { $it == "NULL" } { continue }
    if { [$it getNet] != $net } {
      utl::error FLW 9103 "apstep: [$inst getName]/$pin_name is not on $net_name"
    }
    set iy [lindex [$inst getLocation] 1]
    if { [$master getHeight] == 2 * $rh && (($iy - $ry0) / $rh) % 2 != 0 } {
      utl::error FLW 9106 "apstep: [$inst getName] sits on odd row [expr {($iy - $ry0) / $rh}]: its VSS rails would short the VDD followpins"
    }
    set bar [$it getBBox]
    set bx0 [$bar xMin]; set by0 [$bar yMin]; set bx1 [$bar xMax]; set by1 [$bar yMax]
    set xc [expr {($bx0 + $bx1) / 2}]
    set placed 0
    foreach s $stripes {
      lassign $s sx0 sy0 sx1 sy1
      if { $sx0 > $bx0 || $sx1 < $bx1 } { continue }
      set y0 [expr {max($sy0, $by0) + $encl}]
      set y1 [expr {min($sy1, $by1) - $encl}]
      if { $y1 < $y0 } { continue }
      # the middle, on the manufacturing grid (y0 and y1 are on it: flooring stays >= y0)
      set ym [expr {(($y0 + $y1) / 2 / $grid) * $grid}]
      if { $y1 - $y0 >= $pitch } {
        set ys [list [expr {$ym - $pitch / 2}] [expr {$ym + $pitch - $pitch / 2}]]
      } else {
        set ys [list $ym]
      }
      foreach y $ys {
        odb::dbSBox_create $swire $via $xc $y "STRIPE"
        incr ncuts
      }
      incr placed
    }
    if { $placed == 0 } {
      utl::error FLW 9104 "apstep: no $net_name Metal3 stripe crosses the $pin_name bar of [$inst getName] at ([expr {$bx0 / double($dbu)}], [expr {$by0 / double($dbu)}]) um ([llength $stripes] $net_name stripes; pdngen leaves out a set of stripes that comes too close to another supply's: see apstep_supplies.txt)"
    }
    $inst setPlacementStatus FIRM
    incr ncells
  }
  utl::info FLW 9105 "apstep: $ncuts Via2 cuts connect the $pin_name pins of $ncells apstep cells to $net_name"
  return $ncells
}

proc apstep_check_supplies { nets } {
  foreach n $nets {
    # check_power_grid stops with an error (PSM-0069) on an unconnected pin
    check_power_grid -net $n
  }
}

set apstep_checked {VDD VSS}
foreach apstep_s [apstep_used_supplies] {
  apstep_connect_supply [dict get $apstep_s net] [dict get $apstep_s pin]
  lappend apstep_checked [dict get $apstep_s net]
}
apstep_check_supplies $apstep_checked

# A hook the design had set itself (flow/openroad/apstep.mk keeps it as APSTEP_USER_PRE_GLOBAL_ROUTE_TCL):
# it runs right after this one.
if { [info exists ::env(APSTEP_USER_PRE_GLOBAL_ROUTE_TCL)] && $::env(APSTEP_USER_PRE_GLOBAL_ROUTE_TCL) != "" } {
  source $::env(APSTEP_USER_PRE_GLOBAL_ROUTE_TCL)
}
