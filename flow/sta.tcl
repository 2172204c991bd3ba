# =============================================================================
# sta.tcl            Routed sequencer timed at one Liberty corner
# =============================================================================

# Inputs by environment: SEQ_LIB, SEQ_ODB, SEQ_SPEF, SEQ_SDC and SEQ_CHECK
# (setup or hold). One corner is loaded in each run, so no other corner's
# slews or latencies enter the paths.
set check $::env(SEQ_CHECK)
switch -- $check {
  setup   { set delay max }
  hold    { set delay min }
  default { error "SEQ_CHECK must be setup or hold, not $check" }
}

# -----------------------------------------------------------------------------
# Design and parasitics
# -----------------------------------------------------------------------------
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# Set here again, so the check holds whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late  1.05

puts "library = [get_name [lindex [get_libs *] 0]]"
puts "check = $check"

# -----------------------------------------------------------------------------
# Routing left open
# -----------------------------------------------------------------------------
# A signal net that joins two or more pins and has no wire is unrouted
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
puts "antenna_nets = [check_antennas]"

# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------
# check_setup is true only with every port and register constrained
puts "constraints = [expr { [check_setup -verbose] ? {clean} : {faulty} }]"

set paths [find_timing_paths -path_delay $delay -group_path_count 100000 \
             -endpoint_path_count 1 -unique_paths_to_endpoint]
puts "timed_endpoints = [llength $paths]"

report_checks -path_delay $delay -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap} -digits 3
puts [format "worst_slack_ns = %.4f" [worst_slack -$delay]]
