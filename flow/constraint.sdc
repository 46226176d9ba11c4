# conv_ctrl constraints

# Ring clock period of each Liberty corner, 1 / (1.1 f_H), from the fastest held-fast ring
# at that library's process, supply and temperature:
#   slow, sky130_fd_sc_hd__ss_100C_1v60: f_H = 424.15 MHz, 2.143 ns
#     (signoff sim benches/timing_corners.toml ring --corner lib_slow --samples 0)
#   fast, sky130_fd_sc_hd__ff_n40C_1v95: f_H = 833.93 MHz, 1.090 ns
#     (signoff sim benches/timing_corners.toml ring --corner lib_fast --samples 0)
# TIMING_CORNER picks one. The flow repairs both corners in one session, and so takes the fast
# corner's period, the tighter one, by default.
set ring_periods {slow 2.143 fast 1.090}
set timing_corner fast
if {[info exists ::env(TIMING_CORNER)] && $::env(TIMING_CORNER) ne ""} {
    set timing_corner $::env(TIMING_CORNER)
}
if {![dict exists $ring_periods $timing_corner]} {
    error "TIMING_CORNER is $timing_corner, not one of [dict keys $ring_periods]"
}

# Clocks
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name ring_clk -period [dict get $ring_periods $timing_corner] [get_ports ring_clk]

# Flags cross through two-flip-flop synchronizers, the ring count is read once steady, and ring_rst falls while the ring is held
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks ring_clk]

# Propagate clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Input drive
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Asynchronous inputs
# run and test are taken by falling-edge first stages of two-flip-flop synchronizers.
# start_level reaches fast only in test mode, with the ring bypassed.
# rst_n asserts asynchronously and is released through the reset synchronizer.
set_false_path -from [get_ports {run test start_level rst_n}]

# Outputs to registers of the chip on the rising edge of clk_ref
set ref_outputs [get_ports {count_ring[*] count_ref[*] count_valid done clear}]
set_output_delay -clock clk_ref -max 2.0 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs
set_load 0.010 $ref_outputs

# Analog loads
# fast drives the ring's fast-line drivers (about 5.2 um2 of gate and 11 fF of wire), and div
# the divider driver; neither is sampled by a clock, so they get a load and no output delay.
set_load 0.060 [get_ports fast]
set_load 0.015 [get_ports div]
