# Worst slack of each corner
read_db $::env(RESULTS_DIR)/6_final.odb

# Read both corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}

read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Print setup and hold of each corner
foreach corner {slow fast} {
  puts "corner_slack $corner setup [worst_slack -corner $corner -max]"
  puts "corner_slack $corner hold [worst_slack -corner $corner -min]"
}
