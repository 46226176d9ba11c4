// Switched-frequency ring, real-number model
`timescale 1ns / 1fs

`include "kaoringstamp_parameters.svh"

module sro_ring_model #(
    `KAORINGSTAMP_PARAMETERS,
    parameter int SEED = 1,
    parameter int STAGES = 15
) (
    input  logic released,
    input  logic fast,
    output logic ring_clk
);

  localparam real TwoPi = 6.283185307179586;

  real  phase = 0.0;
  real  phase_time = 0.0;
  real  frequency = F_HIGH;
  real  duty = DUTY_HIGH;
  real  next_edge = 0.0;
  real  theta_slow = 0.0;
  logic next_rising = 1'b1;
  logic running = 1'b0;
  event changed;
  integer seed = SEED;
  real noise_time = 0.0;

  initial ring_clk = 1'b0;

  // Phase within one pair of stage transits, where the ring's pattern repeats
  function automatic real theta_of(input real at);
    theta_of = STAGES * at - $floor(STAGES * at);
  endfunction

  function automatic real harmonics(input real theta, input real mean, input real c1, input real s1,
                                    input real c2, input real s2);
    harmonics = mean + c1 * $cos(TwoPi * theta) + s1 * $sin(TwoPi * theta)
              + c2 * $cos(2.0 * TwoPi * theta) + s2 * $sin(2.0 * TwoPi * theta);
  endfunction

  function automatic real phase_now();
    phase_now = phase + frequency * ($realtime - phase_time);
  endfunction

  function automatic real gaussian();
    gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Random walk of the phase since the last update, in the mode that ran
  task automatic add_noise();
    real rms;
    rms = (frequency == F_HIGH) ? NOISE_HIGH : NOISE_LOW;
    if (rms > 0.0 && $realtime > noise_time)
      phase = phase + gaussian() * rms * 1.0e-3 * $sqrt($realtime - noise_time) * frequency;
    noise_time = $realtime;
  endtask

  // Start from the held phase, or hold
  always @(released) begin
    if (released) begin
      phase = PHASE_START;
      phase_time = $realtime;
      frequency = fast ? F_HIGH : F_LOW;
      duty = fast ? DUTY_HIGH : DUTY_LOW;
      next_edge = $ceil(PHASE_START);
      next_rising = 1'b1;
      noise_time = $realtime;
      running = 1'b1;
    end else begin
      running = 1'b0;
      ring_clk = 1'b0;
    end
    ->changed;
  end

  // Switch frequency, with the ring's phase step
  always @(fast) begin
    if (running) begin
      phase = phase_now();
      phase_time = $realtime;
      add_noise();
      if (!fast) begin
        theta_slow = theta_of(phase);
        phase = phase + harmonics(theta_slow, STEP_SLOW_0, STEP_SLOW_C1, STEP_SLOW_S1, STEP_SLOW_C2, STEP_SLOW_S2);
      end else begin
        phase = phase + harmonics(theta_slow, STEP_FAST_0, STEP_FAST_C1, STEP_FAST_S1, STEP_FAST_C2, STEP_FAST_S2);
      end
      frequency = fast ? F_HIGH : F_LOW;
      duty = fast ? DUTY_HIGH : DUTY_LOW;
      if (!next_rising) next_edge = $floor(next_edge) + duty;
      ->changed;
    end
  end

  // Edges: wait for the next one, or start again after a change. The wait is a delayed
  // assignment of a token rather than a disabled fork, whose threads Icarus never frees.
  real wait_time;
  integer token = 0, expired = 0;
  always begin
    if (!running) @(changed);
    else begin
      wait_time = (next_edge - phase_now()) / frequency;
      if (wait_time < 0.0) wait_time = 0.0;
      token = token + 1;
      expired <= #(wait_time) token;
      @(expired or changed);
      if (expired == token && running) begin
        // a step can carry the phase past the edge, which then fires at once
        phase = phase_now();
        if (phase < next_edge) phase = next_edge;
        phase_time = $realtime;
        add_noise();
        ring_clk = next_rising;
        next_edge = next_rising ? next_edge + duty : $floor(next_edge) + 1.0;
        next_rising = ~next_rising;
      end
    end
  end

endmodule
