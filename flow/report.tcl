# Slack of the routed logic at one corner, with power and cell count at the typical corner

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

report_units
report_parasitic_annotation

# worst path of each group, in the report's time unit
foreach {check delay} {setup max hold min} {
  foreach path [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack] {
    set endpoint [get_full_name [get_property $path endpoint]]
    puts [format "slack %s %s %s" $check [get_property $path slack] $endpoint]
  }
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

if { $::env(FLOW_POWER) } {
  # Vectorless propagation through the multipliers' XOR trees gives toggle densities far above one a
  # cycle (about 90 mW at 2 MHz), so every net gets 0.1 transitions a clock period instead.
  set_power_activity -global -activity 0.1 -duty 0.5
  report_power -digits 6

  # standard cells without fillers
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set count 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master isFiller] } {
      continue
    }
    incr count
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
  puts [format "standard cells %d area %.3f um2" $count $area]
}
