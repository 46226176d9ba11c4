* conv_ctrl, digital view in XSPICE

.subckt conv_ctrl clk_ref ring_clk run start_level rst_n test fast clear
+ count_ring_5 count_ring_4 count_ring_3 count_ring_2 count_ring_1 count_ring_0
+ count_ref_2 count_ref_1 count_ref_0 count_valid done div vdd vss

* Input loads, the gate width that each input meets in the synthesized netlist outside the
* timing path
xload_clk_ref clk_ref vdd vss conv_ctrl_load_clk_ref
xload_ring_clk ring_clk vdd vss conv_ctrl_load_ring_clk
xload_run run vdd vss conv_ctrl_load_run
xload_start_level start_level vdd vss conv_ctrl_load_start_level
xload_rst_n rst_n vdd vss conv_ctrl_load_rst_n
xload_test test vdd vss conv_ctrl_load_test

* Bridges into the logic, synthesized onto XSPICE's own gates and flip-flops
* The gates switch within 1 ps. Icarus through d_cosim lost output changes and input edges
* whenever XSPICE abandoned an analog step, which these native models do not.
aadc [clk_ref ring_clk run start_level rst_n test]
+ [d_clk_ref d_ring_clk d_run d_start_level d_rst_n d_test] bridge_in
xgates d_clk_ref d_ring_clk d_run d_start_level d_rst_n d_test
+ e_fast_shadow e_clear e_ring_5 e_ring_4 e_ring_3 e_ring_2 e_ring_1 e_ring_0
+ e_ref_2 e_ref_1 e_ref_0 e_valid e_done e_div
+ e_test_mode e_flag_ref_next e_flag_ref_reset_b e_flag_ring_next e_flag_ring_reset_b conv_ctrl_gates

* Clock to output of the flip-flops
aq_clear e_clear d_clear clock_to_output
aq_ring_5 e_ring_5 d_ring_5 clock_to_output
aq_ring_4 e_ring_4 d_ring_4 clock_to_output
aq_ring_3 e_ring_3 d_ring_3 clock_to_output
aq_ring_2 e_ring_2 d_ring_2 clock_to_output
aq_ring_1 e_ring_1 d_ring_1 clock_to_output
aq_ring_0 e_ring_0 d_ring_0 clock_to_output
aq_ref_2 e_ref_2 d_ref_2 clock_to_output
aq_ref_1 e_ref_1 d_ref_1 clock_to_output
aq_ref_0 e_ref_0 d_ref_0 clock_to_output
aq_valid e_valid d_valid clock_to_output
aq_done e_done d_done clock_to_output
aq_div e_div d_div clock_to_output

* Timing path to fast as kit-cell transistors, clocked straight from the clock buffers.
* A bridge sees a clock crossing only at a time point, which would move every switch by up
* to one time step. The gates keep their own copies of both flags for the counters and the
* state, and feed the path's inputs, which settle half a period or more before their clocks.
aq_test_mode e_test_mode d_test_mode clock_to_output
aq_flag_ref_next e_flag_ref_next d_flag_ref_next clock_to_output
aq_flag_ref_reset_b e_flag_ref_reset_b d_flag_ref_reset_b clock_to_output
aq_flag_ring_next e_flag_ring_next d_flag_ring_next clock_to_output
aq_flag_ring_reset_b e_flag_ring_reset_b d_flag_ring_reset_b clock_to_output
adac_path [d_test_mode d_flag_ref_next d_flag_ref_reset_b d_flag_ring_next d_flag_ring_reset_b]
+ [test_mode flag_ref_next flag_ref_reset_b flag_ring_next flag_ring_reset_b] bridge_out_low
xpath clk_ref ring_clk start_level test_mode flag_ref_next flag_ref_reset_b flag_ring_next flag_ring_reset_b
+ fast vdd vss conv_ctrl_path

* Other outputs, each the output stage of the cell that drives it, driven inverted
adac_clear [d_clear] [b_clear] bridge_out_inverted_high
adac_rest [d_ring_5 d_ring_4 d_ring_3 d_ring_2 d_ring_1 d_ring_0
+ d_ref_2 d_ref_1 d_ref_0 d_valid d_done d_div]
+ [b_ring_5 b_ring_4 b_ring_3 b_ring_2 b_ring_1 b_ring_0
+ b_ref_2 b_ref_1 b_ref_0 b_valid b_done b_div] bridge_out_inverted_low
xoutputs b_clear b_ring_5 b_ring_4 b_ring_3 b_ring_2 b_ring_1 b_ring_0
+ b_ref_2 b_ref_1 b_ref_0 b_valid b_done b_div
+ clear count_ring_5 count_ring_4 count_ring_3 count_ring_2 count_ring_1 count_ring_0
+ count_ref_2 count_ref_1 count_ref_0 count_valid done div vdd vss conv_ctrl_outputs

* Thresholds at half supply. Every output moves logic_delay after the clock edge that
* caused it, a flip-flop's clock to output from the kit's Liberty at the corner.
* Before the logic has evaluated its reset the outputs are unknown; the bridges then drive the
* reset levels, because a half-supply clear leaves the receiver's latches with no operating point.
* The path's resets are then asserted.
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model clock_to_output d_buffer(rise_delay={logic_delay} fall_delay={logic_delay} input_load=0)
.model bridge_out_low dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=60p t_fall=60p)
.model bridge_out_inverted_high dac_bridge(out_low={vdd} out_high=0 out_undef=0 t_rise=60p t_fall=60p)
.model bridge_out_inverted_low dac_bridge(out_low={vdd} out_high=0 out_undef={vdd} t_rise=60p t_fall=60p)
.ends
