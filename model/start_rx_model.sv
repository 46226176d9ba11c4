// Start receiver, real-number model
`timescale 1ns / 1fs

`include "kaoringstamp_parameters.svh"

module start_rx_model #(
    `KAORINGSTAMP_PARAMETERS
) (
    input  logic start,
    input  logic clear,
    output logic start_fast,
    output logic run,
    output logic start_level
);

  logic armed = 1'b0;
  integer arm_token = 0;

  assign start_level = start;

  // Set the arming latch only with clear and the Start pin both low; clear resets it at once
  always @(clear or start) begin
    arm_token = arm_token + 1;
    if (clear) armed = 1'b0;
    else if (!start && !armed)
      fork
        arm_after(arm_token);
      join_none
  end

  task automatic arm_after(input integer token);
    #(ARM_DELAY);
    if (token == arm_token && !clear) armed = 1'b1;
  endtask

  // Pass gate: the Start edge itself releases the ring
  assign start_fast = start & armed;

  // Run latch, reset dominant
  logic run_set = 1'b0;
  always @(posedge start_fast) run_set = 1'b1;
  always @(posedge clear) run_set = 1'b0;
  always @(run_set or clear) run <= #(RUN_DELAY) run_set & ~clear;

  initial run = 1'b0;

endmodule
