# LOAD
read_db $::env(TUS_ODB)
read_liberty $::env(TUS_LIB)
read_sdc $::env(TUS_SDC)
read_spef $::env(TUS_SPEF)
set_propagated_clock [all_clocks]
# 5 % derate both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACK
# No timed path at all leaves an infinite slack: fail rather than pass.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach v [list $setup $hold] {
  if {![string is double -strict $v] || abs($v) > 1e6} {
    puts "sta.tcl: no timed path ($v)"
    exit 1
  }
}
puts [format "worst_setup_ns = %.3f" $setup]
puts [format "worst_hold_ns = %.3f" $hold]
