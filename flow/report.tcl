read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set corner $::env(CORNER)

# CHECKS THAT THE TIMING IS COMPLETE
# An unconstrained endpoint or a net without parasitics would make the slack look better than it is.
report_parasitic_annotation -report_unannotated
if { ![check_setup -verbose] } {
  error "check_setup found gaps in the constraints"
}

proc finite { name value } {
  if { ![string is double -strict $value] || abs($value) > 1e20 } {
    error "$name is not a finite number: $value"
  }
  return $value
}

# TIMING
set setup [finite setup [sta::worst_slack -max]]
set hold [finite hold [sta::worst_slack -min]]
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
puts [format "hold_slack_%s_ns = %.3f" $corner $hold]

# POWER
# There are no vectors, so every input toggles once in ten cycles and the registers pass that on. Most of the
# figure is the clock tree and the registers' clock pins, which do not depend on that guess.
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 6
set power [sta::design_power [sta::cmd_scene]]
puts [format "logic_power_%s_uw = %.3f" $corner [expr {[finite power [lindex $power 3]] * 1e6}]]

# SIZE
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] ne "CORE" } {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
puts [format "cell_count = %d" $cells]
puts [format "cell_area_um2 = %.1f" $area]
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
