// Conversions of the model at given Start phases
`timescale 1ns / 1fs

module sweep_tb #(
    parameter real F_HIGH = 0.621981,
    parameter real F_LOW = 0.266538,
    parameter real DUTY_HIGH = 0.489675,
    parameter real DUTY_LOW = 0.495247,
    parameter real PHASE_START = -0.159363,
    parameter real STEP_SLOW_0 = 0.213885,
    parameter real STEP_SLOW_C1 = -0.000104896,
    parameter real STEP_SLOW_S1 = 0.000611347,
    parameter real STEP_SLOW_C2 = -5.08377e-06,
    parameter real STEP_SLOW_S2 = 4.96292e-05,
    parameter real STEP_FAST_0 = -0.22118,
    parameter real STEP_FAST_C1 = -1.79789e-05,
    parameter real STEP_FAST_S1 = 4.08332e-06,
    parameter real STEP_FAST_C2 = -3.98706e-06,
    parameter real STEP_FAST_S2 = 1.23452e-05,
    parameter real NOISE_HIGH = 0.0,
    parameter real NOISE_LOW = 0.0,
    parameter int SEED = 1,
    parameter real REF_DELAY_RISE = 0.141979,
    parameter real REF_DELAY_FALL = 0.143745,
    parameter real INPUT_DELAY = 0.01,
    parameter real FAST_DELAY = 0.616033,
    parameter real FAST_DELAY_RISE = 0.619203,
    parameter real ARM_DELAY = 0.372045,
    parameter real RUN_DELAY = 0.318322
);

  localparam real Period = 10.0;

  logic start = 1'b0, clk_ref = 1'b0, rst_n = 1'b0, test = 1'b0;
  logic [5:0] count_ring;
  logic [2:0] count_ref;
  logic count_valid, done, div_out;

  kaoringstamp_model #(
      .F_HIGH(F_HIGH),
      .F_LOW(F_LOW),
      .DUTY_HIGH(DUTY_HIGH),
      .DUTY_LOW(DUTY_LOW),
      .PHASE_START(PHASE_START),
      .STEP_SLOW_0(STEP_SLOW_0),
      .STEP_SLOW_C1(STEP_SLOW_C1),
      .STEP_SLOW_S1(STEP_SLOW_S1),
      .STEP_SLOW_C2(STEP_SLOW_C2),
      .STEP_SLOW_S2(STEP_SLOW_S2),
      .STEP_FAST_0(STEP_FAST_0),
      .STEP_FAST_C1(STEP_FAST_C1),
      .STEP_FAST_S1(STEP_FAST_S1),
      .STEP_FAST_C2(STEP_FAST_C2),
      .STEP_FAST_S2(STEP_FAST_S2),
      .NOISE_HIGH(NOISE_HIGH),
      .NOISE_LOW(NOISE_LOW),
      .SEED(SEED),
      .REF_DELAY_RISE(REF_DELAY_RISE),
      .REF_DELAY_FALL(REF_DELAY_FALL),
      .INPUT_DELAY(INPUT_DELAY),
      .FAST_DELAY(FAST_DELAY),
      .FAST_DELAY_RISE(FAST_DELAY_RISE),
      .ARM_DELAY(ARM_DELAY),
      .RUN_DELAY(RUN_DELAY)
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
