# one corner's Liberty alone on the routed design
foreach lib $::env(CORNER_LIBS) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(HOUVEX_SDC)
# a load set after the parasitics is timed wrongly until they are read again
read_spef $::env(RESULTS_DIR)/6_final.spef
puts "check_setup begins"
check_setup -verbose
puts "check_setup ends"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -max -digits 3
report_tns -min -digits 3
