# block_sta.tcl - OpenSTA (in openroad) on the routed block at tt and ss: the kit's Liberty
# and the apstep Liberty of each corner, the block's SDC and SPEF; the worst slacks and
# the timing paths through each level shifter.
# Environment: BLOCK_ODB, BLOCK_SDC, BLOCK_SPEF (optional), BLOCK_LIBS_TT, BLOCK_LIBS_SS,
# BLOCK_STA_OUT (the path reports).
# Prints, for block_check.py: "worst_setup|worst_hold CORNER worst slack S from START to END"
# and, per level shifter, "through INST CORNER START END SLACK" (setup, max delay) and
# "through_hold INST CORNER START END SLACK" (hold, min delay).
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
close [open $::env(BLOCK_STA_OUT) w]
foreach inst [get_cells -filter "ref_name =~ apstep_*"] {
  set name [get_full_name $inst]
  foreach c {tt ss} {
    set paths [find_timing_paths -through [get_pins $name/X] -scenes $c -path_delay max]
    foreach p $paths {
      puts "through $name $c [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]] [get_property $p slack]"
    }
    foreach p [find_timing_paths -through [get_pins $name/X] -scenes $c -path_delay min] {
      puts "through_hold $name $c [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]] [get_property $p slack]"
    }
    report_checks -through [get_pins $name/X] -scenes $c -path_delay max \
      -fields {slew capacitance input_pin} >> $::env(BLOCK_STA_OUT)
  }
}
