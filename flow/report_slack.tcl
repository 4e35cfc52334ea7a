set results $::env(FLOW_RESULTS)

# DESIGN AND CORNERS
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(FLOW_SDC)
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# CHECKS
check_setup -verbose

foreach corner {slow fast} {
  puts "corner $corner"
  puts [format "worst slack max %.4f" [sta::worst_slack -max -corner $corner]]
  puts [format "worst slack min %.4f" [sta::worst_slack -min -corner $corner]]
}

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
