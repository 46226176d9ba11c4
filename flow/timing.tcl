# Routed timing at one Liberty corner

# Read the corner's Liberty, the routed design and its constraints
puts "liberty $::env(TIMING_LIBERTY)"
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
set ::clock_tree_built 1
read_sdc $::env(CONSTRAINT_SDC)

# Read the parasitics after every load is set
read_spef $::env(TIMING_SPEF)

# Derate cell and net delays by 5%, late and early
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# Report the clocks and the worst path of each group
report_clock_properties
puts "checks setup"
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 4
puts "checks hold"
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout} -digits 4
puts "checks end"

# Report electrical limits
report_check_types -max_slew -max_capacitance -max_fanout -violators
