// Tester's calibration sequence on the model
`timescale 1ns / 1fs

`include "kaoringstamp_parameters.svh"

module calibration_tb #(
    `KAORINGSTAMP_PARAMETERS,
    parameter int SEED = 1,
    // Start edge after a rising clk_ref pin edge, ns
    parameter real START_OFFSET = 3.0,
    // reference periods from the settled ring to the gates, which sets the ring's phase at the gates
    parameter int GATE_DELAY = 0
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
  always begin
    #(Period / 2) clk_ref = 1'b1;
    #(Period / 2) clk_ref = 1'b0;
  end

  // Rising div_out edges since the gates opened
  logic gating = 1'b0;
  integer edges = 0;
  always @(posedge div_out) if (gating) edges = edges + 1;

  // Drop the divided period that holds the switch, or the runt on TEST entry
  task automatic settle();
    repeat (2) @(posedge div_out);
  endtask

  // Gates of whole reference periods, all opened on one rising clk_ref edge, each closed on its own
  localparam int MaxGates = 64;
  integer lengths[0:MaxGates-1];
  integer counted[0:MaxGates-1];
  integer gates;

  task automatic measure();
    integer index, elapsed;
    repeat (GATE_DELAY + 1) @(posedge clk_ref);
    edges   = 0;
    gating  = 1'b1;
    elapsed = 0;
    for (index = 0; index < gates; index = index + 1) begin
      repeat (lengths[index] - elapsed) @(posedge clk_ref);
      elapsed = lengths[index];
      counted[index] = edges;
    end
    gating = 1'b0;
  endtask

  // Gate times from a file, in reference periods and rising; the fast ring is counted, then the slow one
  integer file, periods, index;
  integer fast_edges[0:MaxGates-1];
  string path;
  initial begin
    if (!$value$plusargs("gates=%s", path)) $fatal(1, "no +gates=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    gates = 0;
    while ($fscanf(file, "%d", periods) == 1) begin
      if (gates == MaxGates) $fatal(1, "more than %0d gates", MaxGates);
      if (periods < 1 || (gates > 0 && periods <= lengths[gates-1])) $fatal(1, "gate of %0d periods out of order", periods);
      lengths[gates] = periods;
      gates = gates + 1;
    end
    $fclose(file);
    if (gates == 0) $fatal(1, "no gate in %s", path);

    #(2.5 * Period) rst_n = 1'b1;
    #(2 * Period) test = 1'b1;
    repeat (8) @(posedge clk_ref);

    // the Start edge starts the ring and its level holds it fast; low holds it slow
    #(START_OFFSET) start = 1'b1;
    settle();
    measure();
    for (index = 0; index < gates; index = index + 1) fast_edges[index] = counted[index];
    start = 1'b0;
    settle();
    measure();
    for (index = 0; index < gates; index = index + 1)
      $display("gate %0d fast %0d slow %0d", lengths[index], fast_edges[index], counted[index]);
    $display("gates %0d", gates);
    $finish;
  end

endmodule
