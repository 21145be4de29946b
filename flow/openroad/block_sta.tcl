# block_sta.tcl - OpenSTA (in openroad) on the routed block at tt and ss: the kit's Liberty
# and the apstep Liberty of each corner, the block's SDC and SPEF; the worst slacks and
# the timing paths through each level shifter.
# Environment: BLOCK_ODB, BLOCK_SDC, BLOCK_SPEF (optional), BLOCK_LIBS_TT, BLOCK_LIBS_SS,
# BLOCK_STA_OUT (the path reports).
# Prints, for block_check.py: "worst_setup|worst_hold CORNER worst slack S from START to END";
# per level shifter, "through INST CORNER START END SLACK PIN CELL_DELAY" for the worst setup
# path through it (max delay), and "through_hold INST CORNER START END SLACK" (hold, min delay).
define_corners tt ss
foreach f $::env(BLOCK_LIBS_TT) { read_liberty -corner tt $f }
foreach f $::env(BLOCK_LIBS_SS) { read_liberty -corner ss $f }
read_db $::env(BLOCK_ODB)
read_sdc $::env(BLOCK_SDC)
if { [info exists ::env(BLOCK_SPEF)] && [file exists $::env(BLOCK_SPEF)] } {
  read_spef -corner tt $::env(BLOCK_SPEF)
  read_spef -corner ss $::env(BLOCK_SPEF)
  puts "parasitics spef"
} else {
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -placement
  puts "parasitics estimated"
}
set_propagated_clock [all_clocks]
proc apstep_worst { scene delay } {
  set worst ""
  set from ""
  set to ""
  foreach p [find_timing_paths -scenes $scene -path_delay $delay -group_path_count 1 -sort_by_slack] {
    set s [get_property $p slack]
    if { $worst == "" || $s < $worst } {
      set worst $s
      set from [get_full_name [get_property $p startpoint]]
      set to [get_full_name [get_property $p endpoint]]
    }
  }
  return "$worst from $from to $to"
}
foreach c {tt ss} {
  puts "worst_setup $c worst slack [apstep_worst $c max]"
  puts "worst_hold $c worst slack [apstep_worst $c min]"
}
# The worst setup path through each level shifter: every path group's worst path through
# its output X (which every path through A or ISO also crosses), the smallest slack kept.
# Printed with the pin it entered by and the cell's own delay on it (arrival at X minus
# arrival at that pin), then the full report of that path.
proc apstep_through { inst scene } {
  set worst ""
  foreach p [find_timing_paths -through [get_pins $inst/X] -scenes $scene -path_delay max \
               -group_path_count 100 -sort_by_slack] {
    if { $worst == "" || [get_property $p slack] < [get_property $worst slack] } { set worst $p }
  }
  return $worst
}
close [open $::env(BLOCK_STA_OUT) w]
foreach inst [get_cells -filter "ref_name =~ apstep_*"] {
  set name [get_full_name $inst]
  foreach c {tt ss} {
    set p [apstep_through $name $c]
    if { $p == "" } { continue }
    set via "-"
    set cell_delay "-"
    set prev ""
    foreach pt [get_property $p points] {
      set pin [get_full_name [get_property $pt pin]]
      if { $pin == "$name/X" && $prev != "" } {
        set via [lindex [split [get_full_name [get_property $prev pin]] /] end]
        set cell_delay [format %.4f [expr {[get_property $pt arrival] - [get_property $prev arrival]}]]
      }
      set prev $pt
    }
    puts "through $name $c [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]] [get_property $p slack] $via $cell_delay"
    foreach ph [find_timing_paths -through [get_pins $name/X] -scenes $c -path_delay min] {
      puts "through_hold $name $c [get_full_name [get_property $ph startpoint]] [get_full_name [get_property $ph endpoint]] [get_property $ph slack]"
    }
    report_checks -through [get_pins $name/X] -scenes $c -path_delay max \
      -fields {slew capacitance input_pin} >> $::env(BLOCK_STA_OUT)
  }
}
