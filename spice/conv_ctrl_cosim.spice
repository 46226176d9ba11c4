* conv_ctrl, Icarus view through d_cosim

.subckt conv_ctrl clk_ref ring_clk run start_level rst_n test fast clear
+ count_ring_5 count_ring_4 count_ring_3 count_ring_2 count_ring_1 count_ring_0
+ count_ref_2 count_ref_1 count_ref_0 count_valid done div vdd vss

* Input loads, inverters of the kit's 0.65 and 1 um fingers, one device a polarity
xload_ref_n load_ref clk_ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=26 $ the gates of 3 inv_8 and an inv_2
xload_ref_p load_ref clk_ref vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=26
xload_ring_n load_ring ring_clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=12 $ an inv_8 and an inv_4
xload_ring_p load_ring ring_clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=12
xload_run_n load_run run vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ an inv_1
xload_run_p load_run run vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload_level_n load_level start_level vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=2 $ an inv_2
xload_level_p load_level start_level vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2
xload_rst_n load_rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=2 $ an inv_2
xload_rst_p load_rst rst_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2
xload_test_n load_test test vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ an inv_1
xload_test_p load_test test vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Bridges into Icarus
aadc [clk_ref ring_clk run start_level rst_n test]
+ [d_clk_ref d_ring_clk d_run d_start_level d_rst_n d_test] cosim_in
acosim [d_clk_ref d_ring_clk d_run d_start_level d_rst_n d_test]
+ [d_fast d_clear d_ring_5 d_ring_4 d_ring_3 d_ring_2 d_ring_1 d_ring_0
+ d_ref_2 d_ref_1 d_ref_0 d_valid d_done d_div] cosim_logic
adac_high [d_fast d_clear] [a_fast a_clear] cosim_out_high
adac_inverted [d_ring_5 d_ring_4 d_ring_3 d_ring_2 d_ring_1 d_ring_0
+ d_ref_2 d_ref_1 d_ref_0 d_valid d_done d_div]
+ [b_ring_5 b_ring_4 b_ring_3 b_ring_2 b_ring_1 b_ring_0
+ b_ref_2 b_ref_1 b_ref_0 b_valid b_done b_div] cosim_out_inverted

* fast and clear, a buf_2 each with its two output fingers as one device
xfast_inp fast_mid a_fast vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xfast_inn fast_mid a_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfast_outp fast fast_mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2
xfast_outn fast fast_mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=2
xclear_inp clear_mid a_clear vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
xclear_inn clear_mid a_clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclear_outp clear clear_mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2
xclear_outn clear clear_mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 m=2

* Count, flag and divider outputs, the output stage of a buf_1 each, driven inverted
xcount_ring_5_p count_ring_5 b_ring_5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xcount_ring_5_n count_ring_5 b_ring_5 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xcount_ring_4_p count_ring_4 b_ring_4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xcount_ring_4_n count_ring_4 b_ring_4 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xcount_ring_3_p count_ring_3 b_ring_3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xcount_ring_3_n count_ring_3 b_ring_3 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xcount_ring_2_p count_ring_2 b_ring_2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xcount_ring_2_n count_ring_2 b_ring_2 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xcount_ring_1_p count_ring_1 b_ring_1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xcount_ring_1_n count_ring_1 b_ring_1 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xcount_ring_0_p count_ring_0 b_ring_0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xcount_ring_0_n count_ring_0 b_ring_0 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xcount_ref_2_p count_ref_2 b_ref_2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xcount_ref_2_n count_ref_2 b_ref_2 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xcount_ref_1_p count_ref_1 b_ref_1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xcount_ref_1_n count_ref_1 b_ref_1 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xcount_ref_0_p count_ref_0 b_ref_0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xcount_ref_0_n count_ref_0 b_ref_0 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xcount_valid_p count_valid b_valid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xcount_valid_n count_valid b_valid vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xdone_p done b_done vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xdone_n done b_done vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xdiv_p div b_div vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xdiv_n div b_div vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62

* Thresholds at half supply. The logic's own delay, near a flip-flop's clock to output at
* typical, sits in d_cosim, so every output moves 250 ps after the edge that caused it.
* Before Icarus has evaluated its reset the outputs are unknown; the bridges then drive the
* reset levels, because a half-supply clear leaves the receiver's latches with no operating point.
.model cosim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model cosim_logic d_cosim(simulation="ivlng" sim_args=["conv_ctrl_cosim.vvp"] delay=250p)
.model cosim_out_high dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=60p t_fall=60p)
.model cosim_out_inverted dac_bridge(out_low={vdd} out_high=0 out_undef={vdd} t_rise=60p t_fall=60p)
.ends
