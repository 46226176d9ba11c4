// kaoringstamp, analog blocks as real-number models around the logic
`timescale 1ns / 1fs

`include "kaoringstamp_parameters.svh"

module kaoringstamp_model #(
    `KAORINGSTAMP_PARAMETERS,
    parameter int SEED = 1
) (
    input  logic       start,
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       test,
    output logic [5:0] count_ring,
    output logic [2:0] count_ref,
    output logic       count_valid,
    output logic       done,
    output logic       div_out
);

  logic start_fast, run, start_level, clear, fast, div;
  logic ring_clk;
  logic ref_clk = 1'b0, ring_clk_in = 1'b0, run_in = 1'b0, level_in = 1'b0;
  logic fast_line = 1'b1;

  start_rx_model #(
      `KAORINGSTAMP_OVERRIDES
  ) u_start_rx (
      .start      (start),
      .clear      (clear),
      .start_fast (start_fast),
      .run        (run),
      .start_level(start_level)
  );

  sro_ring_model #(
      `KAORINGSTAMP_OVERRIDES,
      .SEED(SEED)
  ) u_ring (
      .released(start_fast | run),
      .fast    (fast_line),
      .ring_clk(ring_clk)
  );

  // Reference buffer and the logic's input delays, as transport delays
  always @(clk_ref)
    if (clk_ref) ref_clk <= #(REF_DELAY_RISE + INPUT_DELAY) 1'b1;
    else ref_clk <= #(REF_DELAY_FALL + INPUT_DELAY) 1'b0;
  always @(ring_clk) ring_clk_in <= #(INPUT_DELAY) ring_clk;
  always @(run) run_in <= #(INPUT_DELAY) run;
  always @(start_level) level_in <= #(INPUT_DELAY) start_level;

  conv_ctrl u_logic (
      .clk_ref    (ref_clk),
      .ring_clk   (ring_clk_in),
      .run        (run_in),
      .start_level(level_in),
      .rst_n      (rst_n),
      .test       (test),
      .fast       (fast),
      .clear      (clear),
      .count_ring (count_ring),
      .count_ref  (count_ref),
      .count_valid(count_valid),
      .done       (done),
      .div        (div)
  );

  // fast through the path's kit cells, from the clock buffer's output to the fast pin. The
  // latency follows the flag that moved, rising or falling, because the flip-flop's two edges
  // and the XOR's two arcs differ. The logic sees each clock INPUT_DELAY after the buffer.
  always @(fast)
    if (fast) fast_line <= #((u_logic.flag_ring ? FAST_DELAY_FLAG_RISE : FAST_DELAY_FLAG_FALL) - INPUT_DELAY) 1'b1;
    else fast_line <= #((u_logic.flag_ref ? SLOW_DELAY_FLAG_RISE : SLOW_DELAY_FLAG_FALL) - INPUT_DELAY) 1'b0;

  assign div_out = div;

endmodule
