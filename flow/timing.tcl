# One corner of the routed logic, read alone, as the bench's lines.

# The kit's Liberty has timing groups on output pins, as the platform itself notes.
suppress_message STA 1212

foreach library $::env(BEACLK_LIBS) {
  read_liberty $library
}
read_db $::env(BEACLK_ODB)
read_sdc $::env(BEACLK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(BEACLK_SPEF)

# 5 % DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
set reports $::env(BEACLK_REPORTS)
report_checks -path_delay max -sort_by_slack -group_path_count 20 -fields {slew cap fanout} -digits 1 > $reports/setup.rpt
report_checks -path_delay min -sort_by_slack -group_path_count 20 -fields {slew cap fanout} -digits 1 > $reports/hold.rpt
report_check_types -max_slew -max_capacitance -violators > $reports/electrical.rpt
puts "beaclk: setup_slack_ps = [format %.2f [worst_slack -max]]"
puts "beaclk: hold_slack_ps = [format %.2f [worst_slack -min]]"
puts "beaclk: endpoints = [sta::endpoint_count]"

# SIZE
# Logic cells only: taps, fillers and decaps are not counted.
set block [ord::get_db_block]
set units [[$block getTech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] == "CORE" } {
    incr cells
    set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $units / $units }]
  }
}
puts "beaclk: cells = $cells"
puts "beaclk: area_um2 = [format %.2f $area]"

# POWER
report_power > $reports/power.rpt
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "beaclk: power_w = [format %.4e $total]"
