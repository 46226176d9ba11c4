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

# Report the worst path of each timing exception, for the bench to check that it applies
set exceptions [list \
    half_cycle [get_cells {u_ring_side.flag_ref_meta*}] [get_cells {u_ring_side.flag_ring*}] \
    ring_count [get_cells {u_ring_side.snapshot_*}] [get_clocks clk_ref] \
    flag_ring_sync [get_cells {u_ring_side.flag_ring*}] [get_cells {u_ref_side.flag_ring_meta*}] \
    flag_ref_sync [get_cells {u_ref_side.flag_ref_late*}] [get_cells {u_ring_side.flag_ref_meta*}] \
    ring_reset [get_cells {u_ref_side.ring_rst*}] [get_clocks ring_clk]]
foreach {name from to} $exceptions {
    puts "exception $name"
    report_checks -path_delay max -from $from -to $to -digits 4
}

# Report every path between the clocks, setup and hold
puts "crossings setup"
report_checks -path_delay max -from [get_clocks ring_clk] -to [get_clocks clk_ref] -group_path_count 100 -format end
report_checks -path_delay max -from [get_clocks clk_ref] -to [get_clocks ring_clk] -group_path_count 100 -format end
puts "crossings hold"
report_checks -path_delay min -from [get_clocks ring_clk] -to [get_clocks clk_ref] -group_path_count 100 -format end
report_checks -path_delay min -from [get_clocks clk_ref] -to [get_clocks ring_clk] -group_path_count 100 -format end
puts "crossings end"

# Report electrical limits
report_check_types -max_slew -max_capacitance -max_fanout -violators
