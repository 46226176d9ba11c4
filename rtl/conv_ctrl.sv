// Conversion control
`timescale 1ns / 1ps

module conv_ctrl (
    input  logic       clk_ref,
    input  logic       ring_clk,
    input  logic       run,
    input  logic       start_level,
    input  logic       rst_n,
    input  logic       test,
    output logic       fast,
    output logic       clear,
    output logic [5:0] count_ring,
    output logic [2:0] count_ref,
    output logic       count_valid,
    output logic       done,
    output logic       div
);

  logic rst_ref_n;
  logic ring_rst;
  logic flag_ref;
  logic flag_ref_late;
  logic flag_ring;
  logic test_mode;
  logic [5:0] snapshot_rise;
  logic [5:0] snapshot_fall;
  logic div_raw;
  logic fast_logic;

  reset_sync u_reset_sync (
      .clk      (clk_ref),
      .rst_n    (rst_n),
      .rst_out_n(rst_ref_n)
  );

  ref_side u_ref_side (
      .clk_ref    (clk_ref),
      .rst_n      (rst_ref_n),
      .run        (run),
      .test       (test),
      .flag_ring  (flag_ring),
      .snapshot_rise(snapshot_rise),
      .snapshot_fall(snapshot_fall),
      .flag_ref   (flag_ref),
      .flag_ref_late(flag_ref_late),
      .clear      (clear),
      .ring_rst   (ring_rst),
      .test_mode  (test_mode),
      .count_ring (count_ring),
      .count_ref  (count_ref),
      .count_valid(count_valid),
      .done       (done)
  );

  ring_side u_ring_side (
      .ring_clk  (ring_clk),
      .ring_rst  (ring_rst),
      .flag_ref  (flag_ref_late),
      .flag_ring (flag_ring),
      .snapshot_rise(snapshot_rise),
      .snapshot_fall(snapshot_fall),
      .divided   (div_raw)
  );

  // Each flag changes on its own clock edge and only one at a time, so the XNOR is glitch free
  assign fast_logic = test_mode ? start_level : ~(flag_ref ^ flag_ring);

  // One named kit cell drives the ring's fast-line drivers, in the netlist and in the d_cosim
  // view alike, so that both views switch the ring with the same edge
  (* keep *) sky130_fd_sc_hd__buf_4 u_fast_driver (
      .A(fast_logic),
      .X(fast)
  );
  assign div  = test_mode & div_raw;

endmodule

// Reset synchronizer, asynchronous assertion
module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_out_n
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_out_n, stage} <= 2'b00;
    else {rst_out_n, stage} <= {stage, 1'b1};

endmodule

// Reference domain: Start and flag hand-overs, sequencing, reference counter, outputs
module ref_side (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       run,
    input  logic       test,
    input  logic       flag_ring,
    input  logic [5:0] snapshot_rise,
    input  logic [5:0] snapshot_fall,
    output logic       flag_ref,
    output logic       flag_ref_late,
    output logic       clear,
    output logic       ring_rst,
    output logic       test_mode,
    output logic [5:0] count_ring,
    output logic [2:0] count_ref,
    output logic       count_valid,
    output logic       done
);

  localparam int unsigned LastCycle = 9;

  typedef enum logic [2:0] {
    HOLD    = 3'd0,
    RELEASE = 3'd1,
    IDLE    = 3'd2,
    CONVERT = 3'd3,
    TEST    = 3'd4
  } state_t;

  state_t state;
  logic run_meta, flag_ring_meta, test_meta, test_sync;
  logic [3:0] cycle;
  logic [2:0] ref_count;
  logic [5:0] ring_last;
  logic [5:0] ring_now;

  // Ring count before E_i, from the snapshot that flag_ring froze in this cycle. Cycle 0 counts
  // from the release, so the count before it starts at -1.
  assign ring_now = flag_ref ? snapshot_rise : snapshot_fall;

  // First flip-flops of each hand-over on the falling edge, so a metastable one has half a period
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) {run_meta, flag_ring_meta, test_meta} <= 3'b000;
    else {run_meta, flag_ring_meta, test_meta} <= {run, flag_ring, test};

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) test_sync <= 1'b0;
    else test_sync <= test_meta;

  // The ring side sees the flag half a period late, so every E_i comes from a ring that has
  // settled slow. Seen at once, E_i could fall inside the switch and move the next one.
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) flag_ref_late <= 1'b0;
    else flag_ref_late <= flag_ref;

  // The ring domain leaves reset one period before clear re-arms the Start receiver
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state       <= HOLD;
      clear       <= 1'b1;
      ring_rst    <= 1'b1;
      test_mode   <= 1'b0;
      flag_ref    <= 1'b0;
      cycle       <= '0;
      ref_count   <= '0;
      ring_last   <= '0;
      count_ring  <= '0;
      count_ref   <= '0;
      count_valid <= 1'b0;
      done        <= 1'b0;
    end else begin
      count_valid <= 1'b0;
      done        <= 1'b0;
      case (state)
        HOLD: begin
          ring_rst <= 1'b0;
          state    <= RELEASE;
        end

        RELEASE: begin
          clear     <= 1'b0;
          test_mode <= test_sync;
          if (test_sync) state <= TEST;
          else state <= IDLE;
        end

        IDLE:
        if (test_sync) begin
          test_mode <= 1'b1;
          state     <= TEST;
        end else if (run_meta) begin
          // R_0: the ring goes slow until the ring side answers
          flag_ref  <= 1'b1;
          cycle     <= '0;
          ref_count <= '0;
          ring_last <= '1;
          state     <= CONVERT;
        end

        CONVERT:
        if (test_sync || ref_count == 3'd7) begin
          // Abort on test, or on a ring that stopped answering
          flag_ref <= 1'b0;
          clear    <= 1'b1;
          ring_rst <= 1'b1;
          state    <= HOLD;
        end else if (flag_ref == flag_ring_meta) begin
          // R_(i+1) ends cycle i. The snapshot froze at E_i, more than half a period ago, and
          // the edges after E_(i-1) are its difference from the one before.
          count_ring  <= ring_now - ring_last;
          ring_last   <= ring_now;
          count_ref   <= ref_count + 3'd1;
          count_valid <= 1'b1;
          ref_count   <= '0;
          if (cycle == 4'(LastCycle)) begin
            done     <= 1'b1;
            clear    <= 1'b1;
            ring_rst <= 1'b1;
            state    <= HOLD;
          end else begin
            cycle    <= cycle + 4'd1;
            flag_ref <= ~flag_ref;
          end
        end else begin
          ref_count <= ref_count + 3'd1;
        end

        TEST:
        if (!test_sync) begin
          test_mode <= 1'b0;
          clear     <= 1'b1;
          ring_rst  <= 1'b1;
          state     <= HOLD;
        end

        default: begin
          clear    <= 1'b1;
          ring_rst <= 1'b1;
          state    <= HOLD;
        end
      endcase
    end
  end

endmodule

// Ring domain: flag hand-over, free-running ring counter and its snapshots, reset while the ring is held
module ring_side (
    input  logic       ring_clk,
    input  logic       ring_rst,
    input  logic       flag_ref,
    output logic       flag_ring,
    output logic [5:0] snapshot_rise,
    output logic [5:0] snapshot_fall,
    output logic       divided
);

  logic flag_ref_meta;
  logic [5:0] edges;

  always_ff @(negedge ring_clk or posedge ring_rst)
    if (ring_rst) flag_ref_meta <= 1'b0;
    else flag_ref_meta <= flag_ref;

  // E_i is the edge at which flag_ring takes the new flag. Only flag_ring reads flag_ref_meta,
  // so that one flip-flop alone decides E_i.
  always_ff @(posedge ring_clk or posedge ring_rst)
    if (ring_rst) flag_ring <= 1'b0;
    else flag_ring <= flag_ref_meta;

  // Rising ring edges since the release, modulo 64
  always_ff @(posedge ring_clk or posedge ring_rst)
    if (ring_rst) edges <= '0;
    else edges <= edges + 6'd1;

  // Each snapshot follows the count one edge behind while flag_ring is at one level, and from
  // E_i, the edge at which flag_ring leaves that level, holds the count before E_i until the
  // flag returns. Nothing compares two flags or restarts the counter, so no ring path is deeper
  // than the counter's increment. The snapshots have no reset, so that each bit maps to an
  // enable flip-flop whose enable setup is shorter than a multiplexer and a data setup; every
  // snapshot is loaded at E_i before the reference side reads it.
  always_ff @(posedge ring_clk)
    if (flag_ring) snapshot_fall <= edges;
    else snapshot_rise <= edges;

  // In test mode no flag moves, so the count from the release divides the ring by 16
  assign divided = edges[3];

endmodule
