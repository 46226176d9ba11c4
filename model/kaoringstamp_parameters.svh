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
    parameter real F_HIGH = 0.621991, \
    parameter real F_LOW = 0.26656, \
    parameter real DUTY_HIGH = 0.48963, \
    parameter real DUTY_LOW = 0.495178, \
    parameter real PHASE_START = -0.159607, \
    parameter real STEP_SLOW_0 = 0.140822, \
    parameter real STEP_SLOW_C1 = 0.000253468, \
    parameter real STEP_SLOW_S1 = 0.000661867, \
    parameter real STEP_SLOW_C2 = 3.13833e-05, \
    parameter real STEP_SLOW_S2 = 4.29757e-05, \
    parameter real STEP_FAST_0 = -0.147772, \
    parameter real STEP_FAST_C1 = -9.75004e-06, \
    parameter real STEP_FAST_S1 = -4.80748e-06, \
    parameter real STEP_FAST_C2 = 8.94366e-05, \
    parameter real STEP_FAST_S2 = 5.84944e-05, \
    parameter real NOISE_HIGH = 0.0, \
    parameter real NOISE_LOW = 0.0, \
    parameter real REF_DELAY_RISE = 0.142001, \
    parameter real REF_DELAY_FALL = 0.143672, \
    parameter real INPUT_DELAY = 0.01, \
    parameter real SLOW_DELAY_FLAG_RISE = 0.598067, \
    parameter real SLOW_DELAY_FLAG_FALL = 0.624758, \
    parameter real FAST_DELAY_FLAG_RISE = 0.630868, \
    parameter real FAST_DELAY_FLAG_FALL = 0.699486, \
    parameter real ARM_DELAY = 0.372048, \
    parameter real RUN_DELAY = 0.318415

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
