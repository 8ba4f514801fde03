# SESSION
define_corners slow fast
foreach corner {slow fast} {
  set key "[string toupper $corner]_LIB_FILES"
  foreach lib $::env($key) { read_liberty -corner $corner $lib }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(BIST_SDC)

# CONSTRAINTS
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# SLACK
foreach corner {slow fast} {
  puts "setup_slack $corner [worst_slack -corner $corner -max]"
  puts "hold_slack $corner [worst_slack -corner $corner -min]"
}
