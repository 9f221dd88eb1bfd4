read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# 5 % derate on cells and nets
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# signal and clock nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[lsearch {SIGNAL CLOCK RESET} [$net getSigType]] < 0} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

puts "endpoints [sta::endpoint_count]"
puts "setup_slack_ns [worst_slack -max]"
puts "hold_slack_ns [worst_slack -min]"
puts "unrouted_nets $unrouted"
