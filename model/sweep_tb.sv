// Conversions of the model at given Start phases
`timescale 1ns / 1fs

`include "kaoringstamp_parameters.svh"

module sweep_tb #(
    `KAORINGSTAMP_PARAMETERS,
    parameter int SEED = 1
);

  localparam real Period = 10.0;

  logic start = 1'b0, clk_ref = 1'b0, rst_n = 1'b0, test = 1'b0;
  logic [5:0] count_ring;
  logic [2:0] count_ref;
  logic count_valid, done, div_out;

  kaoringstamp_model #(
      `KAORINGSTAMP_OVERRIDES,
      .SEED(SEED)
  ) u_model (.*);

  // 100 MHz reference clock at the pin, rising at whole periods
  real last_rise = 0.0;
  always begin
    #(Period / 2) clk_ref = 1'b1;
    last_rise = $realtime;
    #(Period / 2) clk_ref = 1'b0;
  end

  // Counts of each cycle, read at the falling pin edge as a register of the chip would
  integer cycle = 0;
  integer ring [0:9];
  integer reference [0:9];
  real done_rise;
  integer finished = 0;
  always @(negedge clk_ref)
    if (count_valid === 1'b1) begin
      if (cycle < 10) begin
        ring[cycle] = count_ring;
        reference[cycle] = count_ref;
      end
      cycle = cycle + 1;
      if (done === 1'b1) begin
        done_rise = last_rise;
        finished = finished + 1;
      end
    end

  // Starts from a file: the delay after a rising pin edge, and the width, in ns
  integer file, conversions, index, waited;
  real offset, width, start_time;
  string path;
  initial begin
    if (!$value$plusargs("starts=%s", path)) $fatal(1, "no +starts=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    #(2.5 * Period) rst_n = 1'b1;
    conversions = 0;
    while ($fscanf(file, "%f %f", offset, width) == 2) begin
      // wait for re-arm with the Start pin low, then start on the next period
      #(6 * Period);
      @(posedge clk_ref);
      cycle = 0;
      #(offset) start = 1'b1;
      start_time = $realtime;
      fork
        begin
          #(width) start = 1'b0;
        end
      join_none
      waited = 0;
      while (finished == conversions && waited < 60) begin
        @(posedge clk_ref);
        waited = waited + 1;
      end
      if (finished == conversions) $display("conversion %0d start %.6f no done", conversions, start_time);
      else begin
        $write("conversion %0d start %.6f done %.6f cycles %0d ring", conversions, start_time, done_rise, cycle);
        for (index = 0; index < 10; index = index + 1) $write(" %0d", ring[index]);
        $write(" ref");
        for (index = 0; index < 10; index = index + 1) $write(" %0d", reference[index]);
        $write("\n");
      end
      conversions = conversions + 1;
      finished = conversions;
      wait (start == 1'b0);
    end
    $fclose(file);
    $display("conversions %0d", conversions);
    $finish;
  end

endmodule
