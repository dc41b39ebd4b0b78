# korq_ctrl routed layout: antenna check, cell count and core area

# Environment: KORQ_ODB.
read_db $::env(KORQ_ODB)
check_antennas

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  # Count logic cells: fill, taps and antenna diodes have other types
  if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "logic cells: $cells"
puts [format "core area: %.4f um^2" [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]]
