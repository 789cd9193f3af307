# Worst slack of the routed logic at one Liberty corner, and its cell area
read_liberty $::env(STA_LIBERTY)
puts "corner library [get_name [get_libs *]]"
read_db $::env(STA_ODB)

set ::clock_tree_built 1
source $::env(STA_SDC)

if {[info exists ::env(STA_SPEF)]} {
  read_spef $::env(STA_SPEF)
} else {
  estimate_parasitics -placement
}

# paths for the log
report_checks -path_delay max -group_path_count 2 -format end
report_checks -path_delay min -group_path_count 2 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Cells with a signal output are the logic, so taps, fill, decaps and
# antenna diodes are left out.
set count 0
set area 0.0
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set drives 0
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] eq "SIGNAL" && [$mterm getIoType] eq "OUTPUT"} {
      set drives 1
      break
    }
  }
  if {$drives} {
    incr count
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
  }
}
puts "logic cells $count"
puts [format "logic area %.2f um2" $area]
