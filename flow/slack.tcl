# ESTRAB search logic slack at each corner

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc

# Read the parasitics once for each corner
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

foreach corner {slow fast} {
  foreach delay {max min} {
    puts "slack section $corner $delay"
    report_checks -scenes $corner -path_delay $delay -format slack_only
  }
}
puts "slack section end"
