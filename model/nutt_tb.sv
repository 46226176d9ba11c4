// Nutt intervals of two model channels and the main counter
`timescale 1ns / 1fs

`include "kaoringstamp_parameters.svh"

module nutt_tb #(
    `KAORINGSTAMP_PARAMETERS,
    parameter int SEED_FIRST = 1,
    parameter int SEED_SECOND = 2
);

  localparam real Period = 10.0;
  localparam int Channels = 2;
  localparam int Cycles = 10;

  logic clk_ref = 1'b0, rst_n = 1'b0, test = 1'b0;
  logic [Channels-1:0] start = '0;

  // 100 MHz reference clock at the pin, rising at whole periods
  always begin
    #(Period / 2) clk_ref = 1'b1;
    #(Period / 2) clk_ref = 1'b0;
  end

  // Main counter of the chip on rising clk_ref
  logic [15:0] main_count = '0;
  always @(posedge clk_ref) main_count <= main_count + 16'd1;

  integer ring[0:Channels-1][0:Cycles-1];
  integer reference[0:Channels-1][0:Cycles-1];
  integer cycle[0:Channels-1];
  integer done_count[0:Channels-1];
  integer finished[0:Channels-1];

  for (genvar channel = 0; channel < Channels; channel++) begin : channels
    logic [5:0] count_ring;
    logic [2:0] count_ref;
    logic count_valid, done, div_out;

    kaoringstamp_model #(
        `KAORINGSTAMP_OVERRIDES,
        .SEED(channel == 0 ? SEED_FIRST : SEED_SECOND)
    ) u_model (
        .start      (start[channel]),
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .test       (test),
        .count_ring (count_ring),
        .count_ref  (count_ref),
        .count_valid(count_valid),
        .done       (done),
        .div_out    (div_out)
    );

    // Counts of each cycle, and the main counter at the rising edge that raised done,
    // read at the falling pin edge as the chip's registers would
    initial begin
      cycle[channel] = 0;
      finished[channel] = 0;
    end
    always @(negedge clk_ref)
      if (count_valid === 1'b1) begin
        if (cycle[channel] < Cycles) begin
          ring[channel][cycle[channel]] = count_ring;
          reference[channel][cycle[channel]] = count_ref;
        end
        cycle[channel] = cycle[channel] + 1;
        if (done === 1'b1) begin
          done_count[channel] = main_count;
          finished[channel] = finished[channel] + 1;
        end
      end
  end

  task automatic write_channel(input integer channel);
    integer index;
    $write(" count %0d cycles %0d ring", done_count[channel], cycle[channel]);
    for (index = 0; index < Cycles; index = index + 1) $write(" %0d", ring[channel][index]);
    $write(" ref");
    for (index = 0; index < Cycles; index = index + 1) $write(" %0d", reference[channel][index]);
  endtask

  // Pairs from a file: the first Start's delay after a rising pin edge, the interval to the
  // second Start and the width of both, in ns
  integer file, pairs, waited, limit, channel;
  real offset, interval, width, first_time, second_time;
  string path;
  initial begin
    if (!$value$plusargs("pairs=%s", path)) $fatal(1, "no +pairs=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    #(2.5 * Period) rst_n = 1'b1;
    pairs = 0;
    while ($fscanf(file, "%f %f %f", offset, interval, width) == 3) begin
      // wait for re-arm with both Start pins low, then start on the next period
      #(6 * Period);
      @(posedge clk_ref);
      for (channel = 0; channel < Channels; channel = channel + 1) cycle[channel] = 0;
      #(offset);
      first_time = $realtime;
      fork
        begin
          start[0] = 1'b1;
          #(width) start[0] = 1'b0;
        end
        begin
          #(interval) start[1] = 1'b1;
          second_time = $realtime;
          #(width) start[1] = 1'b0;
        end
      join_none

      // bound the wait by count: the interval, a conversion and some margin
      limit = $rtoi(interval / Period) + 60;
      waited = 0;
      while ((finished[0] == pairs || finished[1] == pairs) && waited < limit) begin
        @(posedge clk_ref);
        waited = waited + 1;
      end
      if (finished[0] == pairs || finished[1] == pairs)
        $display("pair %0d start %.6f %.6f no done", pairs, first_time, second_time);
      else begin
        $write("pair %0d start %.6f %.6f first", pairs, first_time, second_time);
        write_channel(0);
        $write(" second");
        write_channel(1);
        $write("\n");
      end
      pairs = pairs + 1;
      for (channel = 0; channel < Channels; channel = channel + 1) finished[channel] = pairs;
      wait (start == '0);
    end
    $fclose(file);
    $display("pairs %0d", pairs);
    $finish;
  end

endmodule
