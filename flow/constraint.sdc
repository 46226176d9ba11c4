# conv_ctrl constraints

# Ring clock of each Liberty corner, from the held-fast and held-slow extracted ring at that
# library's process, supply and temperature (make timing-corners, which runs
# signoff sim benches/timing_corners.toml ring_clock --corner CORNER --samples 0):
#   slow, sky130_fd_sc_hd__ss_n40C_1v60 (corner lib_slow, ss, 1.60 V, -40 C):
#     f_H 388.99 MHz, f_L 182.14 MHz; ring_clk duty 0.483 fast and 0.489 slow, high and low
#     times at most 88.3 ps apart fast and 125.6 ps slow, periods within 0.07 ps
#   fast, sky130_fd_sc_hd__ff_n40C_1v95 (corner lib_fast, ff, 1.95 V, -40 C):
#     f_H 801.33 MHz, f_L 353.01 MHz; ring_clk duty 0.497 fast and 0.497 slow, high and low
#     times at most 7.2 ps apart fast and 17.1 ps slow, periods within 0.09 ps
# The period is 1 / (1.1 f_H) and the slow period 1 / (1.1 f_L). The uncertainty is half the
# largest high-low difference plus the period spread, in the worse mode, rounded up to 5 ps: an
# edge sits that far from where the 50% waveform puts it.
# TIMING_CORNER picks one. The flow repairs both corners in one session under one clock set,
# and takes the slow corner's figures by default, because the slow library binds: under the fast
# period the slow corner's ring paths miss by over a nanosecond and repair gives up on them.
set ring_periods {slow 2.337 fast 1.134}
set ring_slow_periods {slow 4.991 fast 2.575}
set ring_uncertainties {slow 0.065 fast 0.010}
set timing_corner slow
if {[info exists ::env(TIMING_CORNER)] && $::env(TIMING_CORNER) ne ""} {
    set timing_corner $::env(TIMING_CORNER)
}
if {![dict exists $ring_periods $timing_corner]} {
    error "TIMING_CORNER is $timing_corner, not one of [dict keys $ring_periods]"
}
set ring_period [dict get $ring_periods $timing_corner]
set ring_slow_period [dict get $ring_slow_periods $timing_corner]

# Clocks
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]
set_clock_uncertainty [dict get $ring_uncertainties $timing_corner] [get_clocks ring_clk]

# Propagate clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Half-cycle hand-over on the ring side
# flag_ref_meta, on the falling ring edge, moves only half a reference period after fast fell,
# so its new value always reaches flag_ring while the ring runs slow. The path is held to half
# the slow period; every other ring path keeps the fast period. The max delay counts from the
# falling edge itself, with both ends' clock latency.
set_max_delay [expr {$ring_slow_period / 2}] \
    -from [get_cells {u_ring_side.flag_ref_meta*}] -to [get_cells {u_ring_side.flag_ring*}]

# Crossings between clk_ref and ring_clk
# Each crossing is bounded on its own and has no hold check. OpenSTA has no -datapath_only, so
# its max delays take -ignore_clock_latency with a hold false path, which time the data path alone.
set ring_cells [get_cells {u_ring_side.*}]
set ref_cells [get_cells {u_ref_side.*}]
set_false_path -hold -from $ring_cells -to $ref_cells
set_false_path -hold -from $ref_cells -to $ring_cells

# The ring count is read once steady. A snapshot freezes at E_i, on the edge that moves
# flag_ring, and the reference side reads it half a reference period after it first samples
# flag_ring, so the path from a snapshot may take 5 ns; 1 ns of it is left to the two clock
# trees and the synchronizer's settling.
set_max_delay -ignore_clock_latency 4.0 -from [get_cells {u_ring_side.snapshot_*}] -to [get_clocks clk_ref]

# The flags enter two-flip-flop synchronizers. Their paths are held within one fast ring
# period, so that each synchronizer's latency stays a fixed part of the offset.
set_max_delay -ignore_clock_latency $ring_period \
    -from [get_cells {u_ring_side.flag_ring*}] -to [get_cells {u_ref_side.flag_ring_meta*}]
set_max_delay -ignore_clock_latency $ring_period \
    -from [get_cells {u_ref_side.flag_ref_late*}] -to [get_cells {u_ring_side.flag_ref_meta*}]

# ring_rst asserts asynchronously, and falls while the ring is held, one reference period
# before clear lets a Start release the ring; its release is held to half that period.
set_max_delay -ignore_clock_latency 5.0 -from [get_cells {u_ref_side.ring_rst*}] -to [get_clocks ring_clk]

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
