# Time the routed seq at one corner: the kit Liberty of that corner alone, the
# routed database, the project's SDC, the flow's extracted SPEF, clocks propagated,
# and the specification's 5% derate, early and late. flow/run.py runs it once for
# each corner (openroad -exit -no_init -threads 1 flow/sta.tcl) and parses the
# "flow_sta" lines and the three reports printed between markers.
#
# Inputs (environment): FLOW_CORNER, FLOW_LIB, FLOW_ODB, FLOW_SDC, FLOW_SPEF.
foreach name {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF} {
  if {![info exists ::env($name)] || ![file readable $::env($name)] && $name ne "FLOW_CORNER"} {
    puts "flow_sta error: $name is unset or names no readable file"
    exit 1
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
# The SDC sets the same derate; set here again so that the figure never depends on it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Slacks in ns: the kit's Liberty has a 1 ns time unit.
if {[sta::unit_suffix time] ne "s" || abs([sta::unit_scale time] - 1e-9) > 1e-12} {
  puts "flow_sta error: time unit is [sta::unit_scale time] [sta::unit_suffix time], not ns"
  exit 1
}

puts "flow_sta corner = $::env(FLOW_CORNER)"
puts "flow_sta begin check_setup"
check_setup -verbose
puts "flow_sta end check_setup"
puts "flow_sta begin annotation"
report_parasitic_annotation
puts "flow_sta end annotation"
# Slews, loads and fanouts inside the Liberty's limits (fanout 8 on IHP): outside
# them a delay is read beyond its table, and the slacks below mean nothing.
puts "flow_sta begin electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "flow_sta end electrical"
# Setup, recovery and clock-gating setup; hold, removal and clock-gating hold.
puts "flow_sta setup_slack_ns = [worst_slack -max]"
puts "flow_sta hold_slack_ns = [worst_slack -min]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
