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
    parameter real F_HIGH = 0.597218, \
    parameter real F_LOW = 0.270448, \
    parameter real DUTY_HIGH = 0.490739, \
    parameter real DUTY_LOW = 0.494251, \
    parameter real PHASE_START = -0.160738, \
    parameter real STEP_SLOW_0 = 0.148564, \
    parameter real STEP_SLOW_C1 = -2.56779e-05, \
    parameter real STEP_SLOW_S1 = -0.000178122, \
    parameter real STEP_SLOW_C2 = -5.3185e-05, \
    parameter real STEP_SLOW_S2 = 4.36265e-05, \
    parameter real STEP_FAST_0 = -0.148999, \
    parameter real STEP_FAST_C1 = -4.89062e-05, \
    parameter real STEP_FAST_S1 = -8.82514e-05, \
    parameter real STEP_FAST_C2 = -4.43574e-05, \
    parameter real STEP_FAST_S2 = -2.66668e-05, \
    parameter real NOISE_HIGH = 0.0, \
    parameter real NOISE_LOW = 0.0, \
    parameter real REF_DELAY_RISE = 0.148984, \
    parameter real REF_DELAY_FALL = 0.148338, \
    parameter real INPUT_DELAY = 0.01, \
    parameter real SLOW_DELAY_FLAG_RISE = 0.881918, \
    parameter real SLOW_DELAY_FLAG_FALL = 0.784266, \
    parameter real FAST_DELAY_FLAG_RISE = 0.927531, \
    parameter real FAST_DELAY_FLAG_FALL = 0.858312, \
    parameter real ARM_DELAY = 0.372213, \
    parameter real RUN_DELAY = 0.318411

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
