* kaoringstamp top level

.subckt kaoringstamp start clk_ref rst_n test
+ count_ring_5 count_ring_4 count_ring_3 count_ring_2 count_ring_1 count_ring_0
+ count_ref_2 count_ref_1 count_ref_0 count_valid done div_out vdd vss

* Start receiver and ring
xstart_rx start clear start_fast run start_level vdd vss start_rx
xring start_fast run fast tap tapb vdd vss sro_ring
xring_buf tap ring_clk vdd vss ring_buf
* tapb sees the same load as tap
xring_dummy tapb ring_dummy vdd vss ring_buf

* Reference clock
xref_buf clk_ref ref_clk vdd vss ref_buf

* Conversion control
xlogic ref_clk ring_clk run start_level rst_n test fast clear
+ count_ring_5 count_ring_4 count_ring_3 count_ring_2 count_ring_1 count_ring_0
+ count_ref_2 count_ref_1 count_ref_0 count_valid done div vdd vss conv_ctrl

* Divider driver
xdiv_drv div div_out vdd vss div_drv

* Wire estimates
cw_ring_clk ring_clk vss 10f
cw_ring_dummy ring_dummy vss 10f
cw_ref_clk ref_clk vss 20f
cw_fast fast vss 8f
cw_clear clear vss 5f
cw_run run vss 5f
cw_start_fast start_fast vss 3f
cw_start_level start_level vss 5f
cw_div div vss 5f
.ends
