# ROUTED DESIGN AT ONE CORNER
read_liberty $::env(LADREM_LIBERTY)
read_db $::env(LADREM_ODB)

set ::clock_tree_built 1
read_sdc $::env(LADREM_SDC)
set_propagated_clock [all_clocks]

# One extraction, with the platform's rules, serves both corners.
read_spef $::env(LADREM_SPEF)

# The derate is set here as well as in the SDC, so that no figure is ever taken without it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CELLS AND AREA
# Fill and tap cells are left out of the count.
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts [format "design %s cells %d area_um2 %.1f die_um %.2f %.2f" [$block getName] $cells \
  [expr {$area / $micron / $micron}] [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]

# TIMING
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
