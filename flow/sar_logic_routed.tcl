# The routed register with one Liberty corner loaded, as sign-off times it,
# read by zanvik.bench_flow
set corner  $::env(SAR_CORNER)
set results $::env(FLOW_RESULTS)
set libs    [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib]

read_liberty $::env(CELL_LIB_DIR)/[dict get $libs $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

check_setup -verbose -unconstrained_endpoints -loops -generated_clocks
puts "corner = $corner"

# worst path of every group, then the worst slack
foreach delay {max min} {
  report_checks -path_delay $delay -group_path_count 1 -format end -digits 4
  report_worst_slack -$delay -digits 4
}
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4

# electrical rules
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "slew_violations = %d" [sta::max_slew_violation_count]]
puts [format "capacitance_violations = %d" [sta::max_capacitance_violation_count]]
puts [format "fanout_violations = %d" [sta::max_fanout_violation_count]]

# antennas and footprint
puts [format "antenna_violations = %d" [check_antennas]]
set block [ord::get_db_block]
set die [$block getDieArea]
set units [$block getDbUnitsPerMicron]
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $units / $units}]]
