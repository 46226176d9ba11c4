// Self-checking conversions of conv_ctrl around the model
`timescale 1ns / 1fs

module logic_tb;

  localparam real Period = 10.0;
  localparam real Never = 1.0e30;
  localparam int Seed = 20261;
  localparam int FailLines = 60;
  localparam int LogSize = 32768;

  // Cases of each group
  localparam int PhaseCases = 400;
  localparam int BusyCases = 24;
  localparam int RearmCases = 24;
  localparam int EarlyCases = 8;
  localparam int HeldCases = 16;
  localparam int TestCases = 16;
  localparam int ResetCases = 16;
  localparam int DividerCases = 4;
  localparam int WatchdogCases = 8;

  // Event kinds of the log
  localparam int RefRise = 0, RefFall = 1, RingRise = 2, RingFall = 3, FastRise = 4, FastFall = 5;
  localparam int RunRise = 6, Release = 7, StartRise = 8, Valid = 9, ClearRise = 10, ClearFall = 11;
  localparam int DivChange = 12;

  // Check kinds
  localparam int CheckRelease = 0, CheckSlowSwitch = 1, CheckFastSwitch = 2, CheckValidTime = 3;
  localparam int CheckRingCount = 4, CheckRefCount = 5, CheckCycles = 6, CheckRingResidue = 7;
  localparam int CheckRefResidue = 8, CheckRingSettled = 9, CheckFastAtRingEdge = 10, CheckSwitchCount = 11;
  localparam int CheckRearm = 12, CheckAbort = 13, CheckRepeat = 14, CheckIgnored = 15, CheckRecord = 16;
  localparam int CheckDivider = 17, CheckDivLow = 18, CheckOutputTiming = 19, CheckKnown = 20, CheckLog = 21;
  localparam int CheckKinds = 22;

  logic start = 1'b0, clk_ref = 1'b0, rst_n = 1'b0, test = 1'b0;
  logic [5:0] count_ring;
  logic [2:0] count_ref;
  logic count_valid, done, div_out;

  kaoringstamp_model u_model (.*);

  // Model figures that the checks use
  real f_high, f_low, duty_low, arm_delay, line_delay, line_delay_rise, ref_low;
  initial begin
    f_high = u_model.F_HIGH;
    f_low = u_model.F_LOW;
    duty_low = u_model.DUTY_LOW;
    arm_delay = u_model.ARM_DELAY;
    // Start pin to the ring's fast line in test mode, falling and rising; test mode leaves
    // flag_ref and flag_ring low
    line_delay = u_model.SLOW_DELAY_FLAG_FALL;
    line_delay_rise = u_model.FAST_DELAY_FLAG_FALL;
    // low time of the logic's reference clock
    ref_low = Period / 2 + u_model.REF_DELAY_RISE - u_model.REF_DELAY_FALL;
  end

  // 100 MHz reference clock at the pin, rising at odd half periods
  real pin_rise = 0.0;
  always begin
    #(Period / 2) clk_ref = 1'b1;
    pin_rise = $realtime;
    #(Period / 2) clk_ref = 1'b0;
  end

  // Tallies
  int checks[0:CheckKinds-1];
  int failed[0:CheckKinds-1];
  int total_checks = 0, failures = 0, cases = 0;
  string group = "reset";
  int seed = Seed;
  real ring_residue_min = Never, ring_residue_max = -Never;
  real ref_residue_min = Never, ref_residue_max = -Never;

  function automatic string check_name(input int kind);
    case (kind)
      CheckRelease: check_name = "release";
      CheckSlowSwitch: check_name = "slow_switch";
      CheckFastSwitch: check_name = "fast_switch";
      CheckValidTime: check_name = "valid_time";
      CheckRingCount: check_name = "ring_count";
      CheckRefCount: check_name = "ref_count";
      CheckCycles: check_name = "cycles";
      CheckRingResidue: check_name = "ring_residue";
      CheckRefResidue: check_name = "ref_residue";
      CheckRingSettled: check_name = "ring_settled";
      CheckFastAtRingEdge: check_name = "fast_at_ring_edge";
      CheckSwitchCount: check_name = "switch_count";
      CheckRearm: check_name = "rearm";
      CheckAbort: check_name = "abort";
      CheckRepeat: check_name = "repeat";
      CheckIgnored: check_name = "ignored";
      CheckRecord: check_name = "record";
      CheckDivider: check_name = "divider";
      CheckDivLow: check_name = "div_low";
      CheckOutputTiming: check_name = "output_timing";
      CheckKnown: check_name = "outputs_known";
      default: check_name = "log";
    endcase
  endfunction

  // A failure is reported at the Start of the conversion under analysis, else at the time found
  real subject_time = -1.0;

  function automatic string time_text(input real at);
    if (at == Never || at == -Never) time_text = "none";
    else time_text = $sformatf("%.6f", at);
  endfunction

  task automatic check(input int kind, input bit ok, input string text);
    checks[kind] = checks[kind] + 1;
    total_checks = total_checks + 1;
    if (!ok) begin
      failed[kind] = failed[kind] + 1;
      failures = failures + 1;
      if (failures <= FailLines)
        $display("fail %s %s case %0d at %.6f ns: %s", check_name(kind), group, cases,
                 subject_time >= 0.0 ? subject_time : $realtime, text);
    end
  endtask

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Event log, one time-ordered list a kind, cleared at the start of each case
  localparam int Kinds = 13;
  real log_time[0:Kinds-1][0:LogSize-1];
  int log_value[0:Kinds-1][0:LogSize-1];
  int log_count[0:Kinds-1];
  bit log_full = 1'b0;
  real window_begin = 0.0, window_end = Never;

  task automatic note_at(input int kind, input real at, input int value);
    if (log_count[kind] < LogSize) begin
      log_time[kind][log_count[kind]] = at;
      log_value[kind][log_count[kind]] = value;
      log_count[kind] = log_count[kind] + 1;
    end else log_full = 1'b1;
  endtask

  task automatic note(input int kind);
    note_at(kind, $realtime, 0);
  endtask

  task automatic log_reset();
    check(CheckLog, !log_full, $sformatf("the event log overflowed at %0d entries of a kind", LogSize));
    for (int kind = 0; kind < Kinds; kind++) log_count[kind] = 0;
    log_full = 1'b0;
  endtask

  // Index of the first event of a kind after a time, or at it when inclusive
  function automatic int lower_index(input int kind, input real at, input bit inclusive);
    int low, high, middle;
    low = 0;
    high = log_count[kind];
    while (low < high) begin
      middle = (low + high) / 2;
      if (log_time[kind][middle] > at || (inclusive && log_time[kind][middle] == at)) high = middle;
      else low = middle + 1;
    end
    lower_index = low;
  endfunction

  // Same, and not before the window
  function automatic int window_index(input int kind, input real at, input bit inclusive);
    int first;
    window_index = lower_index(kind, at, inclusive);
    first = lower_index(kind, window_begin, 1'b1);
    if (first > window_index) window_index = first;
  endfunction

  // First event of a kind in the window after a time, or at it when inclusive
  function automatic real next_of(input int kind, input real after, input bit inclusive);
    int index;
    index = window_index(kind, after, inclusive);
    next_of = (index < log_count[kind] && log_time[kind][index] <= window_end) ? log_time[kind][index] : Never;
  endfunction

  function automatic real last_before(input int kind, input real limit);
    int index;
    index = lower_index(kind, limit, 1'b1) - 1;
    last_before = (index >= 0 && log_time[kind][index] >= window_begin && log_time[kind][index] <= window_end)
                ? log_time[kind][index] : -Never;
  endfunction

  // Events of a kind in the window after one time, up to (or before) another
  function automatic int count_of(input int kind, input real after, input real upto, input bit inclusive);
    int first, last;
    first = window_index(kind, after, 1'b0);
    last = lower_index(kind, upto, !inclusive);
    if (lower_index(kind, window_end, 1'b0) < last) last = lower_index(kind, window_end, 1'b0);
    count_of = (last > first) ? last - first : 0;
  endfunction

  // Index of the k-th count_valid in the window before a time, or -1
  function automatic int nth_valid(input int k, input real limit);
    nth_valid = window_index(Valid, window_begin, 1'b1) + k;
    if (nth_valid >= log_count[Valid] || log_time[Valid][nth_valid] >= limit || log_time[Valid][nth_valid] > window_end)
      nth_valid = -1;
  endfunction

  function automatic real before_abort(input real at, input real abort_time);
    before_abort = (at >= abort_time) ? Never : at;
  endfunction

  // Logged events, all as the logic sees them
  real last_ref_rise = -Never, last_ring_rise = -Never, last_reset_fall = -Never;
  real test_fall = -Never;
  bit unknown_seen = 1'b0;
  bit monitoring = 1'b0;
  int done_count = 0;

  // Outputs are read just after the rising edge, since a reset can cut count_valid short
  always @(posedge u_model.ref_clk) begin
    last_ref_rise = $realtime;
    note(RefRise);
    #0.001;
    if (count_valid === 1'b1) note_at(Valid, last_ref_rise, {done, count_ring, count_ref});
  end

  always @(negedge u_model.ref_clk) begin
    note(RefFall);
    // Reduction XOR rather than $isunknown, whose result Icarus 13 takes as true in an if
    if (monitoring && (^{count_ring, count_ref, count_valid, done, div_out, u_model.fast, u_model.clear}) === 1'bx)
      unknown_seen = 1'b1;
  end

  always @(posedge u_model.ring_clk_in) begin
    last_ring_rise = $realtime;
    note(RingRise);
  end
  always @(negedge u_model.ring_clk_in) note(RingFall);
  always @(posedge u_model.fast) note(FastRise);
  always @(negedge u_model.fast) note(FastFall);
  always @(posedge u_model.run_in) note(RunRise);
  always @(posedge u_model.u_ring.released) note(Release);
  always @(posedge start) note(StartRise);
  always @(posedge u_model.clear) note(ClearRise);
  always @(negedge u_model.clear) note(ClearFall);
  always @(div_out) note_at(DivChange, $realtime, div_out);
  always @(posedge done) done_count = done_count + 1;
  always @(negedge rst_n) last_reset_fall = $realtime;
  always @(negedge test) test_fall = $realtime;

  // Check that fast rises only at a rising ring edge, or while the ring is being held
  real fast_rise_time;
  always @(posedge u_model.fast)
    if (monitoring) begin
      fast_rise_time = $realtime;
      #0.001;
      if (u_model.u_logic.test_mode !== 1'b1) begin
        if (fast_rise_time == last_ring_rise) check(CheckFastAtRingEdge, 1'b1, "");
        else if (u_model.clear === 1'b1 || rst_n === 1'b0) begin
          // The abort that raises clear also returns fast high; the ring must be held before it sees fast
          #((u_model.FAST_DELAY_FLAG_RISE < u_model.FAST_DELAY_FLAG_FALL ? u_model.FAST_DELAY_FLAG_RISE
                                                                         : u_model.FAST_DELAY_FLAG_FALL)
            - u_model.INPUT_DELAY - 0.002);
          check(CheckFastAtRingEdge, u_model.u_ring.released === 1'b0,
                $sformatf("fast rose at %.6f with clear, and reached a ring still running", fast_rise_time));
        end else
          check(CheckFastAtRingEdge, 1'b0, $sformatf("fast rose at %.6f, not at a rising ring edge (last %.6f)",
                                                      fast_rise_time, last_ring_rise));
      end
    end

  // Check that the outputs change only at rising reference edges, or at a reset
  real output_change = -Never;
  always @(count_ring or count_ref or count_valid or done)
    if (monitoring && $realtime != output_change) begin
      output_change = $realtime;
      check(CheckOutputTiming, $realtime == last_ref_rise || $realtime == last_reset_fall,
            $sformatf("outputs changed at %.6f, the last rising reference edge was at %.6f", $realtime, last_ref_rise));
    end

  // Check that div_out moves only in test mode
  always @(div_out)
    if (monitoring)
      check(CheckDivLow, test === 1'b1 || $realtime < test_fall + 3 * Period,
            $sformatf("div_out changed to %b outside test mode", div_out));

  // Records: a done closes exactly the tenth count_valid since the ring's release, never an aborted record
  bit record_open = 1'b0;
  int record_valids = 0;
  int aborted_records = 0;
  always @(posedge u_model.u_ring.released) begin
    record_open = 1'b1;
    record_valids = 0;
  end
  always @(negedge u_model.ref_clk)
    if (monitoring) begin
      if (count_valid === 1'b1) begin
        record_valids = record_valids + 1;
        check(CheckRecord, record_open, "count_valid with no conversion open");
        if (done === 1'b1) begin
          check(CheckRecord, record_open && record_valids == 10,
                $sformatf("done with count_valid %0d of its record (open %b)", record_valids, record_open));
          record_open = 1'b0;
        end
      end else if (done === 1'b1) check(CheckRecord, 1'b0, "done without count_valid");
      if (u_model.clear === 1'b1 && record_open) begin
        aborted_records = aborted_records + 1;
        record_open = 1'b0;
      end
    end

  // Counts of the last checked conversion and of an undisturbed one
  int got_ring[0:9];
  int got_ref[0:9];
  int reference_ring[0:9];
  int reference_ref[0:9];

  // Hand-overs predicted from the logged clock edges, against the logged fast and count_valid.
  // R_0 is the first rising reference edge after the falling edge that samples run. In cycle i,
  // flag_ref changes at R_i and flag_ref_late at the next falling reference edge, F_i. The ring
  // side samples it at the first falling ring edge after F_i, and E_i is the rising ring edge
  // after that. The reference side samples flag_ring at the first falling reference edge after
  // E_i, and R_(i+1) is the rising edge after that. N_ro(0) counts the ring edges from the
  // ring's release by the Start edge.
  // The ring residue is the time from F_i to E_i in slow ring periods. It lies in (1 - d, 2 - d]
  // for a ring clock that is high for a share d of its period, which is 0.5 to 1.5 periods for a
  // symmetric clock. The reference residue is the time from E_i to R_(i+1) in reference periods,
  // and lies in (l, 1 + l] for the share l of the period that the logic's clock is low.
  // An edge that coincides with the sampling edge is accepted either way, because the order of
  // events inside one time step is not defined.
  task automatic check_conversion(input real start_time, input real abort_time, input real end_time);
    real release_time, run_time, sample, sample_early, edge_late, edge_early, seen, residue, previous;
    real ref_edge[0:10];
    real ring_edge[0:9];
    int cycles, valids, rises, falls, index, ring_edges, ref_edges, value;
    bit stopped, complete;

    window_begin = start_time;
    window_end = end_time;
    subject_time = start_time;
    complete = abort_time == Never;
    for (int i = 0; i < 10; i++) begin
      got_ring[i] = -1;
      got_ref[i] = -1;
    end

    // Release by the Start edge, once
    release_time = next_of(Release, start_time, 1'b1);
    check(CheckRelease, release_time == start_time,
          $sformatf("the ring was released at %s, the Start rose at %.6f", time_text(release_time), start_time));
    check(CheckRelease, count_of(Release, start_time - 1.0, end_time, 1'b1) == 1,
          $sformatf("the ring was released %0d times", count_of(Release, start_time - 1.0, end_time, 1'b1)));

    // R_0 from the run hand-over
    run_time = next_of(RunRise, start_time, 1'b1);
    sample = next_of(RefFall, run_time, 1'b0);
    sample_early = next_of(RefFall, run_time, 1'b1);
    edge_late = next_of(RefRise, sample, 1'b0);
    edge_early = next_of(RefRise, sample_early, 1'b0);
    seen = before_abort(next_of(FastFall, start_time, 1'b0), abort_time);
    stopped = 1'b0;
    cycles = 0;
    rises = 0;
    falls = 0;
    if (edge_late >= abort_time && edge_early >= abort_time) begin
      check(CheckSlowSwitch, seen == Never, $sformatf("fast fell at %s before R_0", time_text(seen)));
      stopped = 1'b1;
    end else begin
      check(CheckSlowSwitch, seen == edge_late || seen == edge_early,
            $sformatf("fast fell at %s, R_0 expected at %s", time_text(seen), time_text(edge_late)));
      ref_edge[0] = (seen == edge_early) ? edge_early : edge_late;
      falls = 1;
    end

    for (int i = 0; i < 10 && !stopped; i++) begin
      // E_i
      sample = next_of(RefFall, ref_edge[i], 1'b0);
      edge_late = next_of(RingRise, next_of(RingFall, sample, 1'b0), 1'b0);
      edge_early = next_of(RingRise, next_of(RingFall, sample, 1'b1), 1'b0);
      seen = before_abort(next_of(FastRise, ref_edge[i], 1'b0), abort_time);
      if (edge_late >= abort_time && edge_early >= abort_time) begin
        check(CheckFastSwitch, seen == Never, $sformatf("cycle %0d: fast rose at %s before the abort", i, time_text(seen)));
        stopped = 1'b1;
      end else begin
        check(CheckFastSwitch, seen == edge_late || seen == edge_early,
              $sformatf("cycle %0d: fast rose at %s, E_%0d expected at %s", i, time_text(seen), i, time_text(edge_late)));
        ring_edge[i] = (seen == edge_early) ? edge_early : edge_late;
        rises = rises + 1;

        residue = (ring_edge[i] - sample) * f_low;
        if (residue < ring_residue_min) ring_residue_min = residue;
        if (residue > ring_residue_max) ring_residue_max = residue;
        check(CheckRingResidue, residue > 1.0 - duty_low - 1e-9 && residue <= 2.0 - duty_low + 1e-9,
              $sformatf("cycle %0d: ring residue %.6f periods", i, residue));
        previous = last_before(RingRise, ring_edge[i]);
        check(CheckRingSettled, (ring_edge[i] - previous) * f_low > 0.9999 && (ring_edge[i] - previous) * f_low < 1.0001,
              $sformatf("cycle %0d: ring period %.6f ns before E_%0d, %.6f ns slow", i, ring_edge[i] - previous, i, 1.0 / f_low));
        ring_edges = count_of(RingRise, i == 0 ? release_time : ring_edge[i - 1], ring_edge[i], 1'b1);

        // R_(i+1)
        sample = next_of(RefFall, ring_edge[i], 1'b0);
        sample_early = next_of(RefFall, ring_edge[i], 1'b1);
        edge_late = next_of(RefRise, sample, 1'b0);
        edge_early = next_of(RefRise, sample_early, 1'b0);
        if (edge_late >= abort_time && edge_early >= abort_time) stopped = 1'b1;
        else begin
          index = nth_valid(i, abort_time);
          seen = (index >= 0) ? log_time[Valid][index] : Never;
          check(CheckValidTime, seen == edge_late || seen == edge_early,
                $sformatf("cycle %0d: count_valid at %s, R_%0d expected at %s", i, time_text(seen), i + 1, time_text(edge_late)));
          ref_edge[i + 1] = (seen == edge_early) ? edge_early : edge_late;

          residue = (ref_edge[i + 1] - ring_edge[i]) / Period;
          if (residue < ref_residue_min) ref_residue_min = residue;
          if (residue > ref_residue_max) ref_residue_max = residue;
          check(CheckRefResidue, residue > ref_low / Period - 1e-9 && residue <= 1.0 + ref_low / Period + 1e-9,
                $sformatf("cycle %0d: reference residue %.6f periods", i, residue));

          if (i < 9) begin
            seen = before_abort(next_of(FastFall, ring_edge[i], 1'b0), abort_time);
            check(CheckSlowSwitch, seen == ref_edge[i + 1],
                  $sformatf("cycle %0d: fast fell at %s, R_%0d expected at %.6f", i, time_text(seen), i + 1, ref_edge[i + 1]));
            falls = falls + 1;
          end

          ref_edges = count_of(RefRise, ref_edge[i], ref_edge[i + 1], 1'b1);
          value = 0;
          if (index >= 0) begin
            value = log_value[Valid][index];
            got_ring[i] = value[8:3];
            got_ref[i] = value[2:0];
          end
          check(CheckRingCount, index >= 0 && got_ring[i] == ring_edges,
                $sformatf("cycle %0d: count_ring %0d, the ring gave %0d edges", i, got_ring[i], ring_edges));
          check(CheckRefCount, index >= 0 && got_ref[i] == ref_edges,
                $sformatf("cycle %0d: count_ref %0d, the reference gave %0d edges", i, got_ref[i], ref_edges));
          check(CheckCycles, index >= 0 && value[9] == (i == 9),
                $sformatf("cycle %0d: done %0d, count_valid %0d", i, value[9], index >= 0));
          cycles = i + 1;
        end
      end
    end

    // Whole conversion
    valids = count_of(Valid, start_time - 1.0, abort_time, 1'b0);
    check(CheckCycles, valids == cycles, $sformatf("%0d count_valid, %0d expected from the clocks", valids, cycles));
    check(CheckSwitchCount, count_of(FastRise, start_time, complete ? end_time : abort_time, complete) == rises,
          $sformatf("fast rose %0d times, %0d expected", count_of(FastRise, start_time, complete ? end_time : abort_time, complete), rises));
    check(CheckSwitchCount, count_of(FastFall, start_time, complete ? end_time : abort_time, complete) == falls,
          $sformatf("fast fell %0d times, %0d expected", count_of(FastFall, start_time, complete ? end_time : abort_time, complete), falls));
    if (complete) begin
      check(CheckCycles, cycles == 10, $sformatf("%0d cycles, ten expected", cycles));
      if (cycles == 10) begin
        seen = next_of(ClearRise, ref_edge[10], 1'b1);
        check(CheckRearm, seen == ref_edge[10], $sformatf("clear rose at %s, done at %.6f", time_text(seen), ref_edge[10]));
        edge_late = next_of(RefRise, next_of(RefRise, ref_edge[10], 1'b0), 1'b0);
        seen = next_of(ClearFall, ref_edge[10], 1'b0);
        check(CheckRearm, seen == edge_late, $sformatf("clear fell at %s, two periods after done is %s", time_text(seen), time_text(edge_late)));
      end
    end else begin
      check(CheckAbort, cycles < 10 && count_of(Valid, start_time - 1.0, end_time, 1'b1) == valids,
            $sformatf("%0d cycles before the abort and %0d count_valid in all", cycles, count_of(Valid, start_time - 1.0, end_time, 1'b1)));
      index = (cycles > 0) ? nth_valid(cycles - 1, Never) : -1;
      value = (index >= 0) ? log_value[Valid][index] : 0;
      check(CheckAbort, value[9] == 1'b0, "done with an aborted conversion");
      seen = next_of(ClearRise, abort_time, 1'b1);
      check(CheckAbort, seen == abort_time, $sformatf("clear rose at %s, the abort was at %.6f", time_text(seen), abort_time));
    end
    check(CheckDivLow, count_of(DivChange, start_time - 1.0, end_time, 1'b1) == 0 && div_out === 1'b0,
          "div_out moved during a conversion");
    check(CheckKnown, !unknown_seen, "an output was unknown at a falling reference edge");
    unknown_seen = 1'b0;
    window_begin = 0.0;
    window_end = Never;
    subject_time = -1.0;
  endtask

  task automatic keep_reference();
    for (int i = 0; i < 10; i++) begin
      reference_ring[i] = got_ring[i];
      reference_ref[i] = got_ref[i];
    end
  endtask

  task automatic compare_reference(input string what);
    for (int i = 0; i < 10; i++) begin
      check(CheckRepeat, got_ring[i] == reference_ring[i],
            $sformatf("%s: cycle %0d count_ring %0d, %0d undisturbed", what, i, got_ring[i], reference_ring[i]));
      check(CheckRepeat, got_ref[i] == reference_ref[i],
            $sformatf("%s: cycle %0d count_ref %0d, %0d undisturbed", what, i, got_ref[i], reference_ref[i]));
    end
  endtask

  // Nothing may start or count in a window with an ignored Start
  task automatic check_quiet(input real from, input real upto, input string what);
    window_begin = from;
    window_end = upto;
    check(CheckIgnored, count_of(Release, from - 1.0, upto, 1'b1) == 0, $sformatf("%s: the ring was released", what));
    check(CheckIgnored, count_of(RingRise, from - 1.0, upto, 1'b1) == 0, $sformatf("%s: the ring ran", what));
    check(CheckIgnored, count_of(Valid, from - 1.0, upto, 1'b1) == 0, $sformatf("%s: count_valid rose", what));
    window_begin = 0.0;
    window_end = Never;
  endtask

  // Stimulus helpers
  real start_time;
  task automatic start_pulse(input real width);
    start = 1'b1;
    start_time = $realtime;
    fork
      begin
        #(width) start = 1'b0;
      end
    join_none
  endtask

  task automatic wait_done(input int periods);
    int seen;
    seen = done_count;
    for (int n = 0; n < periods && done_count == seen; n++) @(posedge clk_ref);
  endtask

  // Re-armed: clear low and the Start pin low, then three periods more
  task automatic wait_rearm(input int periods);
    int n;
    for (n = 0; n < periods && !(u_model.clear === 1'b0 && start === 1'b0); n++) @(posedge clk_ref);
    check(CheckRearm, n < periods, $sformatf("not re-armed within %0d periods", periods));
    repeat (3) @(posedge clk_ref);
  endtask

  // The falling edge of clear that re-arms the receiver, given up after a number of periods
  task automatic wait_clear_fall(input int periods);
    bit fell;
    fell = 1'b0;
    fork
      begin
        @(negedge u_model.clear) fell = 1'b1;
      end
      begin
        #(periods * Period);
      end
    join_any
    disable fork;
    check(CheckRearm, fell, $sformatf("clear did not fall within %0d periods", periods));
  endtask

  // One undisturbed conversion at a delay after a rising pin edge
  task automatic convert(input real offset, input real width);
    log_reset();
    @(posedge clk_ref);
    #(offset) start_pulse(width);
    wait_done(40);
    @(posedge clk_ref);
    wait_rearm(60);
    check_conversion(start_time, Never, $realtime);
    cases = cases + 1;
  endtask

  // Abort edge of a TEST pin rise: the falling edge after it, then the second rising edge
  function automatic real test_abort_edge(input real rise);
    test_abort_edge = next_of(RefRise, next_of(RefRise, next_of(RefFall, rise, 1'b0), 1'b0), 1'b0);
  endfunction

  int group_cases, group_checks, group_failures;
  task automatic begin_group(input string name);
    group = name;
    group_cases = cases;
    group_checks = total_checks;
    group_failures = failures;
  endtask

  task automatic end_group();
    $display("group %s cases %0d checks %0d failures %0d", group, cases - group_cases, total_checks - group_checks,
             failures - group_failures);
  endtask

  // Test mode: the ring divided by 16 while TEST is high, fast while the Start pin is high.
  // Each div_out edge must come at a rising ring edge, eight ring edges after the last, and
  // a half period that lies wholly in one frequency must be 8 / f_H or 8 / f_L.
  real divider_sum[0:1];
  int divider_halves[0:1];
  task automatic check_divider(input real start_at, input real fall_at, input real test_low);
    real up, down, previous, edge_time, expected, measured, seen;
    int toggles, level;

    window_begin = start_at;
    window_end = test_low;
    subject_time = start_at;
    check(CheckDivider, next_of(Release, start_at, 1'b1) == start_at, "the ring was not released by the Start edge");
    // fast follows the Start level, one input delay later
    seen = next_of(FastRise, start_at, 1'b1) - start_at - u_model.INPUT_DELAY;
    check(CheckDivider, seen > -1e-6 && seen < 1e-6, $sformatf("fast rose %.6f ns late in test mode", seen));
    seen = next_of(FastFall, start_at, 1'b1) - fall_at - u_model.INPUT_DELAY;
    check(CheckDivider, seen > -1e-6 && seen < 1e-6, $sformatf("fast fell %.6f ns late in test mode", seen));
    up = start_at + line_delay_rise;
    down = fall_at + line_delay;
    previous = start_at;
    toggles = 0;
    for (int n = window_index(DivChange, start_at, 1'b1); n < log_count[DivChange] && log_time[DivChange][n] <= test_low; n++) begin
      edge_time = log_time[DivChange][n];
      check(CheckDivider, log_value[DivChange][n] == ((toggles % 2) == 0),
            $sformatf("div_out edge %0d went to %0d", toggles, log_value[DivChange][n]));
      check(CheckDivider, next_of(RingRise, edge_time, 1'b1) == edge_time,
            $sformatf("div_out moved at %.6f, not at a rising ring edge", edge_time));
      check(CheckDivider, count_of(RingRise, previous, edge_time, 1'b1) == 8,
            $sformatf("%0d ring edges before div_out edge %0d", count_of(RingRise, previous, edge_time, 1'b1), toggles));
      if (toggles > 0 && !(previous <= up && edge_time >= up) && !(previous <= down && edge_time >= down)) begin
        level = (previous > up && edge_time < down) ? 1 : 0;
        expected = 8.0 / (level ? f_high : f_low);
        measured = edge_time - previous;
        divider_sum[level] = divider_sum[level] + 8.0 / measured;
        divider_halves[level] = divider_halves[level] + 1;
        check(CheckDivider, measured > expected * 0.9999 && measured < expected * 1.0001,
              $sformatf("div_out half period %.6f ns, %.6f expected", measured, expected));
      end
      previous = edge_time;
      toggles = toggles + 1;
    end
    check(CheckDivider, toggles >= $rtoi((fall_at - start_at) * f_high / 8 + (test_low - fall_at) * f_low / 8) - 2,
          $sformatf("only %0d div_out edges", toggles));
    window_begin = 0.0;
    window_end = Never;
    subject_time = -1.0;
  endtask

  // Cases
  real offset, width, delay, length, first_start, rearm_time, second_start, abort_time, release_at, test_rise;
  real widths[0:3];
  real rearm_delays[0:9];

  initial begin
    for (int kind = 0; kind < CheckKinds; kind++) begin
      checks[kind] = 0;
      failed[kind] = 0;
    end
    divider_sum[0] = 0.0;
    divider_sum[1] = 0.0;
    divider_halves[0] = 0;
    divider_halves[1] = 0;
    widths[0] = 1.0;
    widths[1] = 2.5;
    widths[2] = 40.0;
    widths[3] = 300.0;
    rearm_delays[0] = 0.005;
    rearm_delays[1] = 0.02;
    rearm_delays[2] = 0.05;
    rearm_delays[3] = 0.1;
    rearm_delays[4] = 0.2;
    rearm_delays[5] = 0.5;
    rearm_delays[6] = 1.0;
    rearm_delays[7] = 2.0;
    rearm_delays[8] = 4.0;
    rearm_delays[9] = 8.0;

    // Power up in reset
    #(2.5 * Period) rst_n = 1'b1;
    repeat (6) @(posedge clk_ref);
    monitoring = 1'b1;

    // Start phases spread over the reference period
    begin_group("phases");
    for (int k = 0; k < PhaseCases; k++) convert(Period * (k + uniform(0.0, 1.0)) / PhaseCases, widths[k % 4]);
    end_group();

    // A second Start while busy, against the same phase undisturbed
    begin_group("busy");
    for (int k = 0; k < BusyCases; k++) begin
      offset = uniform(0.0, Period);
      convert(offset, 1.0);
      keep_reference();
      log_reset();
      @(posedge clk_ref);
      #(offset) start_pulse(1.0);
      first_start = start_time;
      #(uniform(3.0, 190.0)) start_pulse(uniform(1.0, 8.0));
      wait_done(40);
      @(posedge clk_ref);
      wait_rearm(60);
      check_conversion(first_start, Never, $realtime);
      compare_reference("Start while busy");
      cases = cases + 1;
    end
    end_group();

    // A Start shortly after the receiver re-arms, an arming delay after clear falls, against the
    // same phase undisturbed
    begin_group("rearm");
    for (int k = 0; k < RearmCases; k++) begin
      log_reset();
      @(posedge clk_ref);
      #(uniform(0.0, Period)) start_pulse(1.0);
      first_start = start_time;
      wait_done(40);
      wait_clear_fall(40);
      delay = (k < 10) ? rearm_delays[k] : uniform(0.005, 10.0);
      #(arm_delay + delay);
      check_conversion(first_start, Never, $realtime - 0.001);
      cases = cases + 1;
      offset = $realtime - pin_rise;
      start_pulse(1.0);
      second_start = start_time;
      wait_done(40);
      @(posedge clk_ref);
      wait_rearm(60);
      check_conversion(second_start, Never, $realtime);
      keep_reference();
      cases = cases + 1;
      convert(offset, 1.0);
      compare_reference($sformatf("Start %.3f ns after re-arm", delay));
    end
    end_group();

    // A Start while clear is low but before the receiver has re-armed is ignored
    begin_group("early");
    for (int k = 0; k < EarlyCases; k++) begin
      log_reset();
      @(posedge clk_ref);
      #(uniform(0.0, Period)) start_pulse(1.0);
      first_start = start_time;
      wait_done(40);
      wait_clear_fall(40);
      rearm_time = $realtime;
      #(uniform(0.02, arm_delay - 0.02));
      check_conversion(first_start, Never, $realtime - 0.001);
      cases = cases + 1;
      width = (k % 2) ? 20.0 : 1.0;
      start_pulse(width);
      #(width + 30.0);
      check_quiet(rearm_time, $realtime, "Start before re-arm");
      wait_rearm(20);
      convert(uniform(0.0, Period), 1.0);
    end
    end_group();

    // A Start held high over re-arm is ignored until it falls and rises again
    begin_group("held");
    for (int k = 0; k < HeldCases; k++) begin
      log_reset();
      @(posedge clk_ref);
      #(uniform(0.0, Period)) start_pulse(1.0);
      first_start = start_time;
      #(uniform(60.0, 190.0)) start = 1'b1;
      wait_done(40);
      wait_clear_fall(40);
      rearm_time = $realtime;
      #(uniform(0.5, 100.0)) start = 1'b0;
      #(uniform(0.1, 40.0));
      check_conversion(first_start, Never, rearm_time);
      cases = cases + 1;
      check_quiet(rearm_time, $realtime, "Start held over re-arm");
      #(arm_delay + uniform(0.0, 2.0));
      offset = $realtime - pin_rise;
      log_reset();
      start_pulse(1.0);
      second_start = start_time;
      wait_done(40);
      @(posedge clk_ref);
      wait_rearm(60);
      check_conversion(second_start, Never, $realtime);
      keep_reference();
      cases = cases + 1;
      convert(offset, 1.0);
      compare_reference("Start after one held over re-arm");
    end
    end_group();

    // TEST raised and dropped mid-conversion aborts it, and the next conversion is good
    begin_group("test_abort");
    for (int k = 0; k < TestCases; k++) begin
      offset = uniform(0.0, Period);
      convert(offset, 1.0);
      keep_reference();
      log_reset();
      @(posedge clk_ref);
      #(offset) start_pulse(1.0);
      first_start = start_time;
      #(uniform(10.0, 160.0)) test = 1'b1;
      test_rise = $realtime;
      length = (k % 4 == 0) ? 15.0 : (k % 4 == 1) ? 25.0 : (k % 4 == 2) ? 60.0 : 150.0;
      #(length + uniform(0.0, 5.0)) test = 1'b0;
      // clear stays low in the test state, so wait until the macro has left it
      repeat (6) @(posedge clk_ref);
      wait_rearm(40);
      check_conversion(first_start, test_abort_edge(test_rise), $realtime);
      cases = cases + 1;
      convert(offset, 1.0);
      compare_reference("conversion after a TEST abort");
    end
    end_group();

    // Reset mid-conversion, then a good conversion
    begin_group("reset_abort");
    for (int k = 0; k < ResetCases; k++) begin
      offset = uniform(0.0, Period);
      convert(offset, 1.0);
      keep_reference();
      log_reset();
      @(posedge clk_ref);
      #(offset) start_pulse(1.0);
      first_start = start_time;
      #(uniform(5.0, 190.0)) rst_n = 1'b0;
      abort_time = $realtime;
      length = (k % 4 == 0) ? 0.5 : (k % 4 == 1) ? 3.0 : (k % 4 == 2) ? 12.0 : 40.0;
      #(length + uniform(0.0, 2.0)) rst_n = 1'b1;
      release_at = $realtime;
      repeat (6) @(posedge clk_ref);
      wait_rearm(40);
      check_conversion(first_start, abort_time, $realtime);
      window_begin = first_start;
      window_end = $realtime;
      delay = next_of(RefRise, next_of(RefRise, next_of(RefRise, next_of(RefRise, release_at, 1'b0), 1'b0), 1'b0), 1'b0);
      check(CheckRearm, next_of(ClearFall, release_at, 1'b0) == delay,
            $sformatf("clear fell at %s after reset, %s expected", time_text(next_of(ClearFall, release_at, 1'b0)), time_text(delay)));
      window_begin = 0.0;
      window_end = Never;
      cases = cases + 1;
      convert(offset, 1.0);
      compare_reference("conversion after a reset");
    end
    end_group();

    // A ring that stops answering mid-conversion: the reference side gives up eight periods after
    // its last R_i, and the next conversion is good. The logic's ring clock is forced low.
    begin_group("watchdog");
    for (int k = 0; k < WatchdogCases; k++) begin
      offset = uniform(0.0, Period);
      convert(offset, 1.0);
      keep_reference();
      log_reset();
      @(posedge clk_ref);
      #(offset) start_pulse(1.0);
      first_start = start_time;
      #(uniform(20.0, 180.0)) force u_model.ring_clk_in = 1'b0;
      abort_time = $realtime;
      wait_clear_fall(30);
      release u_model.ring_clk_in;
      wait_rearm(20);
      delay = last_before(FastFall, abort_time + 3 * Period);
      for (int n = 0; n < 8; n++) delay = next_of(RefRise, delay, 1'b0);
      check_conversion(first_start, delay, $realtime);
      cases = cases + 1;
      convert(offset, 1.0);
      compare_reference("conversion after a stopped ring");
    end
    end_group();

    // Divider in test mode, Start high (fast) then low (slow), then a good conversion
    begin_group("divider");
    for (int k = 0; k < DividerCases; k++) begin
      offset = uniform(0.0, Period);
      convert(offset, 1.0);
      keep_reference();
      log_reset();
      @(posedge clk_ref);
      #(uniform(0.0, Period)) test = 1'b1;
      repeat (5) @(posedge clk_ref);
      width = (k % 2) ? 1.0 : 300.0;
      #(uniform(0.0, Period)) start_pulse(width);
      first_start = start_time;
      #(width + 600.0);
      @(posedge clk_ref);
      #(uniform(0.0, Period)) test = 1'b0;
      repeat (4) @(posedge clk_ref);
      check(CheckDivLow, div_out === 1'b0, "div_out high after test mode");
      check_divider(first_start, first_start + width, test_fall);
      window_begin = test_fall + 3 * Period;
      check(CheckDivLow, count_of(DivChange, test_fall + 3 * Period, $realtime, 1'b1) == 0, "div_out moved after test mode");
      window_begin = 0.0;
      wait_rearm(40);
      cases = cases + 1;
      convert(offset, 1.0);
      compare_reference("conversion after test mode");
    end
    end_group();
    $display("divider fast %.6f GHz slow %.6f GHz", divider_halves[1] ? divider_sum[1] / divider_halves[1] : 0.0,
             divider_halves[0] ? divider_sum[0] / divider_halves[0] : 0.0);

    // Summary
    log_reset();
    $display("residue ring %.4f to %.4f periods", ring_residue_min, ring_residue_max);
    $display("residue reference %.4f to %.4f periods", ref_residue_min, ref_residue_max);
    $display("aborted records %0d", aborted_records);
    for (int kind = 0; kind < CheckKinds; kind++)
      $display("check %s %0d failed %0d", check_name(kind), checks[kind], failed[kind]);
    $display("summary cases %0d checks %0d failures %0d", cases, total_checks, failures);
    $finish;
  end

endmodule
