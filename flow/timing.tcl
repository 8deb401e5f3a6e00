# One corner of the final database: its own Liberty, routed parasitics, the flow's SDC

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_ANTENNA} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Slack
puts "setup slack by group"
report_checks -path_delay max -format slack_only -digits 4
puts "hold slack by group"
report_checks -path_delay min -format slack_only -digits 4

# Electrical limits
# The fanout count crashes OpenROAD unless report_check_types has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations: [sta::max_slew_violation_count]"
puts "max capacitance violations: [sta::max_capacitance_violation_count]"
puts "max fanout violations: [sta::max_fanout_violation_count]"

# Antennas and size
if { $::env(FLOW_ANTENNA) } {
  check_antennas

  set block [ord::get_db_block]
  set die [$block getDieArea]
  puts [format "die: %.2f x %.2f um" [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
  set cells 0
  foreach inst [$block getInsts] {
    if { [lsearch {CORE_SPACER CORE_WELLTAP} [[$inst getMaster] getType]] < 0 } {
      incr cells
    }
  }
  puts "logic cells: $cells"
}

# Worst paths, for reading
check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap fanout} -digits 3
