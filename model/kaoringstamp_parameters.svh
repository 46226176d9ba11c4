// Parameters of the real-number model
//
// This is the only list of the model's parameters and their defaults. Every block model, the
// model and each testbench around it declare it and hand it down, so that iverilog -P can set
// a corner's values on the testbench. SEED is each testbench's own. The defaults come from the
// sweep's ring block runs at typical, on the extracted ring.
//   F_HIGH, F_LOW          held-ring frequencies, GHz
//   DUTY_HIGH, DUTY_LOW    share of a period that ring_clk is high, in each mode
//   PHASE_START            ring phase when the Start pin crosses, in periods; ring_clk rises
//                          at whole periods
//   STEP_SLOW_*, STEP_FAST_*  phase step at a switch to slow and back to fast, in periods:
//                          mean, then cosine and sine of the first and second harmonic of
//                          the phase within a pair of stage transits (for the step back to
//                          fast, that of the switch to slow before it)
//   NOISE_HIGH, NOISE_LOW  rms time jitter the ring accumulates over 1 ns of running, ps
//   REF_DELAY_RISE/FALL    clk_ref pin to the logic's clock, ns
//   INPUT_DELAY            every logic input's own delay, ns
//   SLOW_DELAY_FLAG_RISE/FALL  ref_buf's output to the fast pin's fall, ns, with flag_ref
//                          rising or falling; the ring's own delay is in its steps
//   FAST_DELAY_FLAG_RISE/FALL  ring_buf's output to the fast pin's rise, ns, with flag_ring
//                          rising or falling
//   ARM_DELAY, RUN_DELAY   clear and Start low to armed, and Start pin to run, ns
`ifndef KAORINGSTAMP_PARAMETERS_SVH
`define KAORINGSTAMP_PARAMETERS_SVH

`define KAORINGSTAMP_PARAMETERS \
    parameter real F_HIGH = 0.621981, \
    parameter real F_LOW = 0.266538, \
    parameter real DUTY_HIGH = 0.489675, \
    parameter real DUTY_LOW = 0.495247, \
    parameter real PHASE_START = -0.159363, \
    parameter real STEP_SLOW_0 = 0.213885, \
    parameter real STEP_SLOW_C1 = -0.000104896, \
    parameter real STEP_SLOW_S1 = 0.000611347, \
    parameter real STEP_SLOW_C2 = -5.08377e-06, \
    parameter real STEP_SLOW_S2 = 4.96292e-05, \
    parameter real STEP_FAST_0 = -0.22118, \
    parameter real STEP_FAST_C1 = -1.79789e-05, \
    parameter real STEP_FAST_S1 = 4.08332e-06, \
    parameter real STEP_FAST_C2 = -3.98706e-06, \
    parameter real STEP_FAST_S2 = 1.23452e-05, \
    parameter real NOISE_HIGH = 0.0, \
    parameter real NOISE_LOW = 0.0, \
    parameter real REF_DELAY_RISE = 0.141979, \
    parameter real REF_DELAY_FALL = 0.143745, \
    parameter real INPUT_DELAY = 0.01, \
    parameter real SLOW_DELAY_FLAG_RISE = 0.6, \
    parameter real SLOW_DELAY_FLAG_FALL = 0.6, \
    parameter real FAST_DELAY_FLAG_RISE = 0.6, \
    parameter real FAST_DELAY_FLAG_FALL = 0.6, \
    parameter real ARM_DELAY = 0.372045, \
    parameter real RUN_DELAY = 0.318322

`define KAORINGSTAMP_OVERRIDES \
    .F_HIGH(F_HIGH), \
    .F_LOW(F_LOW), \
    .DUTY_HIGH(DUTY_HIGH), \
    .DUTY_LOW(DUTY_LOW), \
    .PHASE_START(PHASE_START), \
    .STEP_SLOW_0(STEP_SLOW_0), \
    .STEP_SLOW_C1(STEP_SLOW_C1), \
    .STEP_SLOW_S1(STEP_SLOW_S1), \
    .STEP_SLOW_C2(STEP_SLOW_C2), \
    .STEP_SLOW_S2(STEP_SLOW_S2), \
    .STEP_FAST_0(STEP_FAST_0), \
    .STEP_FAST_C1(STEP_FAST_C1), \
    .STEP_FAST_S1(STEP_FAST_S1), \
    .STEP_FAST_C2(STEP_FAST_C2), \
    .STEP_FAST_S2(STEP_FAST_S2), \
    .NOISE_HIGH(NOISE_HIGH), \
    .NOISE_LOW(NOISE_LOW), \
    .REF_DELAY_RISE(REF_DELAY_RISE), \
    .REF_DELAY_FALL(REF_DELAY_FALL), \
    .INPUT_DELAY(INPUT_DELAY), \
    .SLOW_DELAY_FLAG_RISE(SLOW_DELAY_FLAG_RISE), \
    .SLOW_DELAY_FLAG_FALL(SLOW_DELAY_FLAG_FALL), \
    .FAST_DELAY_FLAG_RISE(FAST_DELAY_FLAG_RISE), \
    .FAST_DELAY_FLAG_FALL(FAST_DELAY_FLAG_FALL), \
    .ARM_DELAY(ARM_DELAY), \
    .RUN_DELAY(RUN_DELAY)

`endif
