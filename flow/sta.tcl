# one Liberty corner at a time, on the routed design with the flow's own extraction
read_liberty $::env(LANE_LIBERTY)
read_db $::env(LANE_ODB)

set ::clock_tree_built 1
read_sdc $::env(LANE_SDC_FILE)
read_spef $::env(LANE_SPEF)

# unannotated drivers are the tree's dummy loads and the unused upper bits of reg_wdata_i
puts "lane: parasitics"
report_parasitic_annotation

puts "lane: check_setup"
check_setup -verbose

puts "lane: setup paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "lane: hold paths"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "lane: check types"
report_check_types -max_delay -min_delay -recovery -removal -max_slew -max_capacitance -max_fanout -violators

puts "lane: worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
