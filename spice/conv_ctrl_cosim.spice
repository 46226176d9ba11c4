* conv_ctrl, Icarus view through d_cosim

.subckt conv_ctrl clk_ref ring_clk run start_level rst_n test fast clear
+ count_ring_5 count_ring_4 count_ring_3 count_ring_2 count_ring_1 count_ring_0
+ count_ref_2 count_ref_1 count_ref_0 count_valid done div vdd vss

* Input loads, each near the capacitance of the flip-flop and gate pins that it meets
xload_ref1 clk_ref vss vss vdd vdd load_ref1 sky130_fd_sc_hd__inv_8
xload_ref2 clk_ref vss vss vdd vdd load_ref2 sky130_fd_sc_hd__inv_8
xload_ref3 clk_ref vss vss vdd vdd load_ref3 sky130_fd_sc_hd__inv_8
xload_ref4 clk_ref vss vss vdd vdd load_ref4 sky130_fd_sc_hd__inv_2
xload_ring1 ring_clk vss vss vdd vdd load_ring1 sky130_fd_sc_hd__inv_8
xload_ring2 ring_clk vss vss vdd vdd load_ring2 sky130_fd_sc_hd__inv_4
xload_run run vss vss vdd vdd load_run sky130_fd_sc_hd__inv_1
xload_level start_level vss vss vdd vdd load_level sky130_fd_sc_hd__inv_2
xload_rst rst_n vss vss vdd vdd load_rst sky130_fd_sc_hd__inv_2
xload_test test vss vss vdd vdd load_test sky130_fd_sc_hd__inv_1

* Bridges into Icarus
aadc [clk_ref ring_clk run start_level rst_n test]
+ [d_clk_ref d_ring_clk d_run d_start_level d_rst_n d_test] cosim_in
acosim [d_clk_ref d_ring_clk d_run d_start_level d_rst_n d_test]
+ [d_fast d_clear d_ring_5 d_ring_4 d_ring_3 d_ring_2 d_ring_1 d_ring_0
+ d_ref_2 d_ref_1 d_ref_0 d_valid d_done d_div] cosim_logic
adac_high [d_fast d_clear] [a_fast a_clear] cosim_out_high
adac_low [d_ring_5 d_ring_4 d_ring_3 d_ring_2 d_ring_1 d_ring_0
+ d_ref_2 d_ref_1 d_ref_0 d_valid d_done d_div]
+ [a_ring_5 a_ring_4 a_ring_3 a_ring_2 a_ring_1 a_ring_0
+ a_ref_2 a_ref_1 a_ref_0 a_valid a_done a_div] cosim_out_low

* Output cells, as the flip-flops and gates that drive the pins
xdrv_fast a_fast vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
xdrv_clear a_clear vss vss vdd vdd clear sky130_fd_sc_hd__buf_2
xdrv_ring5 a_ring_5 vss vss vdd vdd count_ring_5 sky130_fd_sc_hd__buf_1
xdrv_ring4 a_ring_4 vss vss vdd vdd count_ring_4 sky130_fd_sc_hd__buf_1
xdrv_ring3 a_ring_3 vss vss vdd vdd count_ring_3 sky130_fd_sc_hd__buf_1
xdrv_ring2 a_ring_2 vss vss vdd vdd count_ring_2 sky130_fd_sc_hd__buf_1
xdrv_ring1 a_ring_1 vss vss vdd vdd count_ring_1 sky130_fd_sc_hd__buf_1
xdrv_ring0 a_ring_0 vss vss vdd vdd count_ring_0 sky130_fd_sc_hd__buf_1
xdrv_ref2 a_ref_2 vss vss vdd vdd count_ref_2 sky130_fd_sc_hd__buf_1
xdrv_ref1 a_ref_1 vss vss vdd vdd count_ref_1 sky130_fd_sc_hd__buf_1
xdrv_ref0 a_ref_0 vss vss vdd vdd count_ref_0 sky130_fd_sc_hd__buf_1
xdrv_valid a_valid vss vss vdd vdd count_valid sky130_fd_sc_hd__buf_1
xdrv_done a_done vss vss vdd vdd done sky130_fd_sc_hd__buf_1
xdrv_div a_div vss vss vdd vdd div sky130_fd_sc_hd__buf_1

* Thresholds at half supply. The logic's own delay, near a flip-flop's clock to output at
* typical, sits in d_cosim, so every output moves 250 ps after the edge that caused it.
* Before Icarus has evaluated its reset the outputs are unknown; the bridges then drive the
* reset levels, because a half-supply clear leaves the receiver's latches with no operating point.
.model cosim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model cosim_logic d_cosim(simulation="ivlng" sim_args=["conv_ctrl_cosim.vvp"] delay=250p)
.model cosim_out_high dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=60p t_fall=60p)
.model cosim_out_low dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=60p t_fall=60p)
.ends
