# apstep_rows.tcl - POST_DETAIL_PLACE_TCL for an ORFS design with the apstep row cells.
#
# What the detailed placer (OpenROAD dpl, 26Q2) does not know about the apstep cells, and
# what this hook does about it, before re-running the detailed placer on everything else:
#
# 1. Row parity. A two-row apstep cell has VSS at its bottom and top and VDD in its middle,
#    so it is legal only on a row pair whose bottom rail is VSS (even rows when row 0 is R0,
#    as ORFS makes them). dpl also puts such cells on odd rows, flipped (MX), shorting their
#    VSS rails onto the VDD followpins (apstep_edge: 5 of 9 up shifters).
# 2. Vertical neighbours. The apstep cells' tap diffusion and implant on the rails stop
#    0.57 um or more inside their edges (kit cells run theirs across the full width). Where
#    two apstep cells face each other across one rail, the kit or fill cells beside them
#    end or start under the other cell's rail tap: Act.b (0.09 um) and pSD.k (a fill cell's
#    isolated pSD) in the kit DRC. So no two apstep cells share a rail within
#    APSTEP_HALO_X um (default 1.0) of each other sideways.
# 3. apstep_lsdn_*'s right edge: its NWell steps 0.74 um in below the VDD rail, and any kit
#    cell beside it (its NWell 0.24 um past its left edge) leaves a 0.50 um notch (NW.b,
#    0.62). One site right of each down shifter is kept empty by a placement blockage (no
#    cell, no fill: apstep_fill.tcl checks), and apstep cells are never mirrored in x (R0 on
#    even rows, MX on odd ones) so that the step stays on the right.
# 4. No apstep cell one site from the core's left or right edge: the lone sg13g2_fill_1
#    there has too small a rail pSD (pSD.k) when no other pSD meets it.
# Each cell the placer left in conflict moves to the nearest free spot (rows of its parity,
# x within 8 rows' height);
# all apstep cells are then locked (FIRM), so CTS and the routing steps leave them alone.
# Stops the flow when a cell cannot be placed or the placement is not legal.

proc apstep_rows_info { } {
  set block [ord::get_db_block]
  set ys {}
  set row0 ""
  foreach r [$block getRows] {
    set y [lindex [$r getOrigin] 1]
    lappend ys $y
    if { $row0 == "" || $y < [lindex [$row0 getOrigin] 1] } { set row0 $r }
  }
  if { [$row0 getOrient] != "R0" } {
    utl::error FLW 9110 "apstep: row 0 is [$row0 getOrient], expected R0 (VSS at its bottom)"
  }
  set ys [lsort -integer -unique $ys]
  return [list [lindex $ys 0] [[$row0 getSite] getHeight] [llength $ys] [[$row0 getSite] getWidth]]
}

proc apstep_place_cells { } {
  set block [ord::get_db_block]
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  lassign [apstep_rows_info] y0 rh nrows sw
  set core [$block getCoreArea]
  set cx0 [$core xMin]
  set cx1 [$core xMax]
  set halo [expr {round(([info exists ::env(APSTEP_HALO_X)] ? $::env(APSTEP_HALO_X) : 1.0) * $dbu)}]

  set cells {}
  foreach inst [$block getInsts] {
    if { [string match apstep_* [[$inst getMaster] getName]] } { lappend cells $inst }
  }
  # two-row cells first (fewer choices), then by y
  set cells [lsort -command {apply {{a b} {
    set ha [[$a getMaster] getHeight]; set hb [[$b getMaster] getHeight]
    if { $ha != $hb } { return [expr {$hb - $ha}] }
    return [expr {[lindex [$a getLocation] 1] - [lindex [$b getLocation] 1]}]
  }}} $cells]

  set taken {}
  set moved 0
  foreach inst $cells {
    set m [$inst getMaster]
    set h [expr {[$m getHeight] / $rh}]
    set w [$m getWidth]
    set step [expr {$h == 2 ? 2 : 1}]
    lassign [$inst getLocation] x y
    set k [expr {($y - $y0) / $rh}]
    set right [expr {[string match apstep_lsdn_* [$m getName]] ? $sw : 0}]
    # candidate spots: rows of the right parity, x on the site grid inside the core,
    # nearest first (row distance in um plus x distance)
    set cands {}
    for { set nk 0 } { $nk + $h <= $nrows } { incr nk } {
      if { $h == 2 && $nk % 2 } { continue }
      set dy [expr {abs($nk - $k) * $rh}]
      for { set nx $cx0 } { $nx + $w + $right <= $cx1 } { incr nx $sw } {
        # a one-site gap to the core's side would hold a lone sg13g2_fill_1, whose
        # rail pSD (0.62 x 0.36 um) meets no other pSD there: pSD.k (0.25 um2)
        if { $nx - $cx0 == $sw || $cx1 - ($nx + $w + $right) == $sw } { continue }
        set dx [expr {abs($nx - $x)}]
        if { $dx > $rh * 8 } { continue }
        lappend cands [list [expr {$dx + $dy}] $nk $nx]
      }
    }
    set done 0
    foreach c [lsort -integer -index 0 $cands] {
      lassign $c cost nk nx
      # rows nk .. nk+h-1; conflict with a taken cell whose rows touch nk-1 .. nk+h
      set ok 1
      foreach t $taken {
        lassign $t tx0 tx1 tk0 tk1
        if { $nx - $halo < $tx1 && $nx + $w + $right + $halo > $tx0 && $nk - 1 <= $tk1 && $nk + $h >= $tk0 } {
          set ok 0
          break
        }
      }
      if { !$ok } { continue }
      # orientation of the row, never mirrored in x: the down shifters' NWell step is on
      # their right, where the free site is
      set ny [expr {$y0 + $nk * $rh}]
      set no [expr {$nk % 2 == 0 ? "R0" : "MX"}]
      if { $nk != $k || $nx != $x || [$inst getOrient] != $no } {
        $inst setOrient $no
        $inst setLocation $nx $ny
        incr moved
      }
      lappend taken [list $nx [expr {$nx + $w + $right}] $nk [expr {$nk + $h - 1}]]
      if { $right > 0 } {
        odb::dbBlockage_create $block [expr {$nx + $w}] [expr {$y0 + $nk * $rh}] \
          [expr {$nx + $w + $right}] [expr {$y0 + ($nk + 1) * $rh}]
      }
      set done 1
      break
    }
    if { !$done } {
      utl::error FLW 9111 "apstep: no free row for [$inst getName]"
    }
    $inst setPlacementStatus FIRM
  }
  utl::info FLW 9112 "apstep: [llength $cells] apstep cells locked, $moved moved (row parity, vertical neighbours)"
  detailed_placement {*}[env_var_or_empty DETAIL_PLACEMENT_ARGS]
  optimize_mirroring
  utl::info FLW 9113 "apstep: placement violations after re-legalizing: [check_placement -verbose]"
  estimate_parasitics -placement
}

apstep_place_cells

# A hook the design had set itself (flow/openroad/apstep.mk keeps it as APSTEP_USER_POST_DETAIL_PLACE_TCL):
# it runs right after this one.
if { [info exists ::env(APSTEP_USER_POST_DETAIL_PLACE_TCL)] && $::env(APSTEP_USER_POST_DETAIL_PLACE_TCL) != "" } {
  source $::env(APSTEP_USER_POST_DETAIL_PLACE_TCL)
}
