// Reset of conv_ctrl from power-up
`timescale 1ns / 1fs

module reset_tb;

  localparam real Period = 10.0;
  localparam real RingPeriod = 1.0 / 0.622;
  // Power-up, reset asserted, reset released, end, ns
  localparam real ResetFall = 23.0;
  localparam real ResetRise = 53.0;
  localparam real Finish = 453.0;
  localparam real Step = 0.25;
  // Scenarios: bit 0 test, bit 1 run (and the Start level), bit 2 ring clock running
  localparam int Scenarios = 8;
  localparam int Outputs = 14;

  logic clk_ref = 1'b0, ring_clk = 1'b0, rst_n = 1'b1;
  wire [Scenarios-1:0] fast, clear, count_valid, done, div;
  wire [5:0] count_ring[0:Scenarios-1];
  wire [2:0] count_ref[0:Scenarios-1];

  // Clocks run from power-up; the ring clock reaches only the scenarios that keep it running
  always #(Period / 2) clk_ref = ~clk_ref;
  always #(RingPeriod / 2) ring_clk = ~ring_clk;

  genvar scenario;
  for (scenario = 0; scenario < Scenarios; scenario++) begin : g_scenario
    conv_ctrl u_logic (
        .clk_ref    (clk_ref),
        .ring_clk   ((scenario & 4) != 0 ? ring_clk : 1'b0),
        .run        ((scenario & 2) != 0),
        .start_level((scenario & 2) != 0),
        .rst_n      (rst_n),
        .test       ((scenario & 1) != 0),
        .fast       (fast[scenario]),
        .clear      (clear[scenario]),
        .count_ring (count_ring[scenario]),
        .count_ref  (count_ref[scenario]),
        .count_valid(count_valid[scenario]),
        .done       (done[scenario]),
        .div        (div[scenario])
    );
  end

  function automatic int unknown_bits(input logic [Outputs-1:0] value);
    unknown_bits = 0;
    for (int bit_index = 0; bit_index < Outputs; bit_index++)
      if (value[bit_index] === 1'bx || value[bit_index] === 1'bz) unknown_bits = unknown_bits + 1;
  endfunction

  function automatic logic [Outputs-1:0] outputs_of(input int index);
    outputs_of = {fast[index], clear[index], count_ring[index], count_ref[index], count_valid[index], done[index],
                  div[index]};
  endfunction

  // Unknown output bits from the reset on, at a fine step and at every output change
  int unknown[0:Scenarios-1];
  int samples = 0;
  int powerup = 0;
  bit watching = 1'b0;
  task automatic sample_all();
    for (int index = 0; index < Scenarios; index++)
      unknown[index] = unknown[index] + unknown_bits(outputs_of(index));
    samples = samples + 1;
  endtask

  always @(fast or clear or count_valid or done or div or count_ring[0] or count_ring[1] or count_ring[2] or count_ring[3]
           or count_ring[4] or count_ring[5] or count_ring[6] or count_ring[7] or count_ref[0] or count_ref[1]
           or count_ref[2] or count_ref[3] or count_ref[4] or count_ref[5] or count_ref[6] or count_ref[7])
    if (watching) begin
      #0;
      sample_all();
    end

  string names[0:Scenarios-1];
  initial begin
    for (int index = 0; index < Scenarios; index++) begin
      unknown[index] = 0;
      names[index] = $sformatf("test %0d run %0d ring %s", index & 1, (index >> 1) & 1,
                               (index & 4) != 0 ? "running" : "stopped");
    end

    // Count the unknown bits before reset too, to show that the sampling sees them
    for (int step = 1; step * Step < ResetFall; step++) begin
      #(Step);
      for (int index = 0; index < Scenarios; index++) powerup = powerup + unknown_bits(outputs_of(index));
    end

    // Assert reset after power-up, away from the clock edges
    #(ResetFall - $realtime);
    rst_n = 1'b0;
    #0.001 watching = 1'b1;
    while ($realtime < ResetRise) begin
      sample_all();
      #(Step);
    end
    rst_n = 1'b1;
    while ($realtime < Finish) begin
      sample_all();
      #(Step);
    end

    for (int index = 0; index < Scenarios; index++)
      $display("scenario %s unknown %0d", names[index], unknown[index]);
    $display("powerup unknown %0d", powerup);
    $display("summary scenarios %0d samples %0d unknown %0d", Scenarios, samples,
             unknown[0] + unknown[1] + unknown[2] + unknown[3] + unknown[4] + unknown[5] + unknown[6] + unknown[7]);
    $finish;
  end

endmodule
