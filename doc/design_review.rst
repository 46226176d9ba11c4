Design review
=============

The plan was reviewed before any design work, from the specification and the plan alone, by reviewers who had no part in it. They worked concrete cases by hand, ran no simulation, and reported only faults that they could show. The plan was then fixed. The table keeps each fault, its severity, the fix, and the test or run that now covers it. A second reading of the plan against the specification added the cases under S1 and later.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first-edge row counts from the Start pin, but the first budget ran from the run latch alone. With the receiver and the latch in the path, the first edge lands near 330 to 450 ps at ss_cold against the limit of 200 ps.
     - serious
     - The starting stage is released by start_fast or run, whichever comes first, and the tap sits on that stage. The path from the Start pin is budgeted at 80 ps at tt.
     - ``ring`` bench, first_edge_ps from the Start pin crossing, at every corner.
   * - R2
     - One ``clear`` both re-armed the receiver and released the ring-domain reset. A Start up to 300 ps after re-arm met ring flip-flops in recovery, so N_ro(0) lost an edge and the result was off by about 1.3 ns.
     - serious
     - The ring-domain reset is released one clk_ref period before ``clear`` re-arms the receiver (states HOLD and RELEASE of conv_ctrl).
     - ``macro`` bench, second Start 100 ps after the receiver re-arms, logic as transistors. The bench aims the Start source there; at the pin it lands about 150 ps after ``armed`` rises, behind the 1 kOhm source and the pin's load. The pair's first Start is now held over re-arm (S1), so re-arm comes when it falls, well after the ring-domain reset is released.
   * - R3
     - Ended on the reference residue, the decoding step is beta1^10 T_ref, 2.4 ps at a ratio of 2.3. A model and transistors 0.5 ps apart then decode one step apart at some phase, and the model row of 3 ps fails.
     - serious
     - The decoding ends on the tenth ring residue, taken at the middle of its interval, so the step is beta1^10 T_L, 0.6 ps at a ratio of 2.35.
     - Decoding unit tests (``tests/test_decode.py``) with known residues, a half-step bound and phase sweeps. The model row of the ``sweep`` bench: the real-number model, with its parameters from four ring block runs in the same bench, decodes every one of the 16 phases within 1.96 ps of the transistors at tt, against the 3 ps of the specification, and within 2.62 and 3.00 ps at ss_cold and ff_hot, where the row is printed and not judged (CI of 758ea69, with the timing path as transistors, D9, and the ring of D11). In CI of 81d58c3, before D11, the figures were 1.83, 3.66 and 1.37 ps. Before D9 phase 5 stood 4.88 ps away at tt (see Records). The model carries the ring's phase step at each switch against the phase at which the switch lands, fitted to a mean and two harmonics over a pair of stage transits.
   * - R4
     - The macro's conversion pair, about 2,000 transistors over 1.28 us, costs 27 to 30 CPU minutes.
     - serious
     - The second Start follows re-arm, and the current at 1 MHz is one conversion's charge plus idle charge, both from the same transient.
     - ``macro`` bench time, printed by the bench and by CI. With the drawn ring the three runs took 2,669 CPU seconds at tt in CI, of which the conversion pair took about 1,700 at a 20 ps largest step.
   * - R5
     - signoff runs a command once per corner, so a sweep of 18 simulations in series takes 27 minutes at one corner.
     - serious
     - Each command bench runs its simulations in parallel worker folders, one ngspice thread each, at most its own ``--workers`` at once. Every run also holds one of the machine's cores through a lock file shared by all benches, so that the benches that signoff starts side by side never run more ngspice processes than there are cores. One core is kept for the macro's conversion pair, the longest run.
     - Bench times and CI wall time, printed by ``.ci/run``. On 8 cores CI took 2,000 s on one machine and 4,643 s on a machine about half as fast, where each sweep corner took 8,300 to 8,500 CPU seconds: far over the 30 minutes aimed at. Each sweep run costs about five times the plan's 1.5 CPU minutes, and a cycle of two reference periods (see E_i inside the frequency switch, in the failure notes) doubles the conversion that each run simulates. Each command bench's time-out is 1.5 times or more its wall time in CI on the slower machine. The simulation cost was then cut (D5).
   * - R6
     - A circuit fault caught by the sweep reruns 54 conversions, which takes CI past 30 minutes.
     - serious
     - Circuit faults are aimed at the ring bench. A ring with no edge in its window prints the window's length as first_edge_ps, so a fault fails a row instead of voiding the run.
     - ``ring`` bench deck (no-edge figure). The planted faults are aimed at the ring bench and the layout: the fast branch at half width fails the ratio row, the starting stage released by run alone fails the first-edge row with no edge in its window, and a switch gate left off its fast line fails LVS of sro_ring. Each reruns only its row, in seconds.
   * - R7
     - The last residue leaves up to 1.2 ps at a ratio of 2.3 and 3.8 ps at 2.05.
     - minor
     - Superseded by R3. The quantization term is carried in the error budget.
     - Decoding unit tests.
   * - R8
     - A logic fault that moves only the offset is removed by the bench, and Icarus has no metastability.
     - minor
     - The planned logic fault is a reference counter not cleared between cycles. The logic bench also checks the residue window and that ``fast`` rises only at a rising ring edge.
     - ``logic`` bench (model/logic_tb.sv around the model, Icarus): 101,754 checks and no failure over 716 conversions, among them the residue window on both hand-overs, ``fast`` rising only at a rising ring edge, a Start while busy, at re-arm and held over re-arm, TEST and reset mid-conversion, the ring-side watchdog and the divider. The reset test finds no unknown output bit after reset in eight input states. The planted fault (reference counter not cleared between cycles) fails the bench with 8,341 failed checks.
   * - R9
     - Benches share no results, so the flow cannot read the ring period from the ring bench.
     - minor
     - The SDC holds constant ring periods from named ring runs, one for each timing corner (S3).
     - ``flow`` bench (S3).
   * - R10
     - The switch branch is a stack, which slows more than an inverter at ss_cold, so a ratio centred at 2.30 falls to 2.08 there. f_H at ff_hot is near 1.1 GHz.
     - minor
     - The ratio is centred at 2.35 and the counters and ring-side logic are sized for 1.1 GHz.
     - ``ring`` bench ratio row at every corner and in the 30-sample mismatch run.
   * - S1
     - A Start pulse longer than a conversion (300 ns), or a short one spanning re-arm, is still high when ``clear`` falls. The buffered Start then releases the ring again, the ring-domain reset is already released, and the ring counter counts until Start falls. No conversion follows to reset it, so the next conversion reports N_ro(0) more than 20 edges too high.
     - serious
     - In start_rx, Start reaches start_fast only while the receiver is armed. ``clear`` disarms it, and it re-arms only once ``clear`` is low and Start is low, so a Start that is high at re-arm is ignored until it falls and rises again.
     - Folded into runs that exist already (D5). The macro pair's first Start is held over re-arm and falls two idle periods later: rows rearm_interval (the pair's Nutt interval, within 30 ps) and rearm_idle_edges (no ring edge from re-arm to the second Start), at tt with the logic as transistors. Sweep phase 2 takes a second Start that rises during the conversion and falls 10 ns after re-arm: row span_idle_edges (no ring edge from re-arm to the end of the run) at every corner. Before the fold, with the arming taken out of a scratch copy of start_rx, the same checks failed with 197 ring edges while idle and interval errors of -228 ns and -133 ns.
   * - S2
     - Calibration measures f_H with Start high and f_L with Start low, while a conversion after a short Start runs on ``run`` alone. If the starting stage were slower with one release than with both, by 2 ps in a fast period, f_H would be off by 1.5e-3 against the 2e-4 allowed, about 15 ps over a reference period, and the error would change with the Start width.
     - serious
     - Already handled by the ring's structure: ``start_fast`` and ``run`` meet in a separate release gate (sro_nor2), whose output sits at the rail with one input high or both, and no device of the starting stage takes either signal. A ring run at tt with Start held high against one with a 1 ns Start read ratios of 2.337175 and 2.337180, 2e-6 apart.
     - ``sweep`` bench: its 16 phases take a 1 ns Start and a 300 ns Start in turn, so a release that followed the Start level would split the errors into two groups. In CI the two groups' mean errors differed by 0.15, 0.39 and 0.53 ps at tt, ss_cold and ff_hot, within each corner's rms.
   * - S3
     - One ring clock period for all timing corners, from the fastest f_H (near 1.1 GHz at ff_hot) less 10%, is 0.82 ns. At the slow library corner the falling-to-rising hand-over on the ring side then has 0.41 ns, about half of what a kit flip-flop needs there, although the ring runs near 330 MHz at ss_cold. No logic could meet that setup row.
     - serious
     - The SDC gives each timing corner its own ring clock period: the fastest f_H simulated at that library's process, supply and temperature, less 10%, with the 5% derate.
     - ``flow`` bench: the kit's stock OpenROAD flow on conv_ctrl, each corner timed on its own with its Liberty and the routed parasitics, 5% derate. The slow corner is now the kit's slowest library, ss_n40C_1v60 (D10). The ring runs at 388.99 MHz at its process, supply and temperature (ss, 1.60 V, -40 C) and 801.33 MHz at the fast one's (ff, 1.95 V, -40 C), ``make timing-corners`` on the extracted ring with its widened n switches, so the SDC gives ring_clk 2.337 and 1.134 ns. Slack figures under D10.
   * - D1
     - The first edge was 173 ps at ss_cold with 1 fF of wire on each ring node, and 189 ps with drawn-wire estimates (3.5 fF a node, 5 fF on release and releaseb, 35 fF on each fast line, 3 fF on start_fast), which left 11 ps for what extraction adds. The ring bench also left out the top level's wire loads on start_fast and run.
     - serious
     - On the schematic with the estimates: a low-threshold 10 um pass n-device in start_rx with the p-device cut to 6 um, and a wider low-threshold start_fast input in the release NOR, for 151.8 ps at ss_cold (four recorded attempts, ring bench). The ring bench took the top level's loads. The drawn ring then carried 12 to 14 fF a node, four times the estimate, and its extracted first edge was 209 ps, so the stages, fast drivers, enables and release gate were widened about 2.3 times for the drawn wiring.
     - ``ring`` bench on the extracted ring: first_edge_ps 102.6, 180.0 and 64.9 ps at tt, ss_cold and ff_hot, and 101.5 to 103.9 ps in the 30 mismatch samples at tt.
   * - D2
     - The jitter bench took running times of 110 ns fast and 30 ns slow from one reference period a cycle. Cycles take two periods, and the ring runs slow for about T_ref/2 + T_L of each.
     - serious
     - The bench forms the running times from conv_ctrl's cycle timing and the slow frequency of its own ring run at the corner: T_ref/2 + T_L slow in each of ten two-period cycles, the rest of each cycle and one period before R_0 fast. It prints how it got them. The stage is the schematic's, with the extracted wiring of the ring's middle nodes (13.1 to 13.4 fF).
     - ``jitter`` bench: 122.1 ns fast and 87.9 ns slow, 2.91 ps at tt; 106.2 and 103.8 ns, 3.24 ps at ss_cold; 128.3 and 81.7 ns, 3.91 ps at ff_hot (estimates from .noise).
   * - D3
     - fast_line and fast_line_b are single nodes of about 0.13 and 0.3 pF. Drawn as minimum met1 along 15 stages, the far switch would see the edge about 20 ps after the near one, so the switch instant would move with the ring's phase.
     - serious
     - The lines run on 1 um met3 from drivers in the middle of the row. The layout script computes each line's R and C from the kit's extraction rules at the maximum corner and fails above 2 ps: 14.1 Ohm, 134 fF and 1.89 ps for fast_line, 12.2 Ohm, 125 fF and 1.53 ps for fast_line_b. ``make ladder`` runs the sweep once with each line split into a ladder of those resistors along the stage order (bench ``sweep_ladder``, no row).
     - ``make ladder`` at tt: 0.92 ps rms and 1.73 ps peak with the ladders, against 0.94 and 1.72 ps with each line as one node (CI of 81d58c3), so the lines' RC adds nothing that the sweep can see. The run before the timing path ran as transistors (1.61 against 1.93 ps rms) differed by less than the bridge's scatter (D9) and could not show this.
   * - D4
     - The corner rows ran conv_ctrl in d_cosim with one 250 ps output delay at every corner, and ``fast`` came from a buf_2 there but from an o21ai_0 in the synthesized netlist.
     - serious
     - ``fast`` leaves conv_ctrl through one named kit cell, a sky130_fd_sc_hd__buf_4 (u_fast_driver), kept through synthesis, where the kit's Liberty supplies it as a black box. The digital view instantiates the same cell as transistors. Its delays come from the kit's Liberty at the corner's process, supply and temperature (nearest library): a dfrtp_1 clock to output for every output (364, 740 and 247 ps at tt, ss_cold and ff_hot), and for ``fast`` the xor2_1 and o21ai_0 that the synthesized netlist places in front of the named cell (243, 452 and 162 ps). A unit test checks that the synthesized netlist holds exactly that path. ``make logic-corners`` runs the macro bench, with the logic as transistors, at ss_cold and ff_hot.
     - ``make logic-corners``: Nutt interval error +0.92 ps at ss_cold and -5.39 ps at ff_hot, with the logic as transistors, on the ring with its widened n switches (commit e051722; -2.46 and -3.26 ps on commit 24adea3; records below).
   * - D5
     - Each conversion run cost 400 to 480 CPU seconds, and CI took 4,540 s of its 7,200 s limit. 170 of 533 device instances were bench loads and output cells, and about 65 ns of each 290 ns run came before the Start.
     - serious
     - Loads and output stages as a few kit transistors (the first step merged the kit cells' fingers with m; the final view takes each input's gate width and each output's stage from the synthesized netlist), 14 ns or less before the Start (the logic leaves reset on four 2.2 ns clock pulses), the re-arm cases folded into the macro pair and one sweep phase, the extracted ring's fingers merged back to the schematic's 312 transistors, and shared cores for all command benches (R5).
     - One sweep conversion run at tt, the landed deck against the new one on the same circuit, started together on one machine: phase 0 took 234.1 and 146.7 CPU seconds (0.63), phase 8 took 241.9 and 153.3 s (0.63), with the same ten ring and reference counts and decoded times 0.001 and 0.011 ps apart. Phase 5 lies on a code boundary: either change alone moved one ring count between its seventh and eighth cycles, and its decoded time by 1.8 ps. With the drawn ring, which is larger and slower, and the fault and analog checks added, CI took 1,940 s on an 8-core machine of the kind on which the landed deck took about 2,000 s: the command benches used 11,925 ngspice CPU seconds, the whole kaoringstamp sign-off 12,819, and the macro's conversion pair, the longest run, set the wall time.
   * - D6
     - The ring bench loaded ring_clk with three inv_4, the d_cosim view with an inv_8 and an inv_4, and the logic itself with 14 flip-flop clock pins. Its 42 ns window held four slow periods only while T_L was under 5.25 ns.
     - serious
     - Both views and the ring bench take the logic's input loads from the synthesized netlist (6.3 um n and 9.6 um p of gate on ring_clk), and the dummy buffer drives only its wire, as at the top level. The bench counts edges: six fast ones from the Start, then it switches to slow, then five slow ones, and stops. Its bound, 90 ns, holds a ring 30% slower than the slowest drawn ring.
     - ``ring`` bench at every corner and in the mismatch samples; the drawn ring at ss_cold (T_L 5.3 ns) gives a ratio of 2.246.
   * - D7
     - At ss_cold the decoded error grew steadily with the Start phase, about 3.7 ps across one period, as a gain error near 4e-4 would.
     - serious
     - Cause found, and not removed. It is not a calibration gain error: at ss_cold the ring's periods inside a conversion and during calibration agree within 1e-4, and betas formed from the tap itself and from the divided clock differ by only 1e-5 (beta2) and 6e-5 (beta1). Its cause is the step in ring phase at each switch from fast to slow, which depends on where the switch lands within a pair of stage transits. Calibration holds the ring in one mode and cannot see a step at a switch. Rerun with the ring clock and the fast line saved, the sweep's phases 0, 7, 12 and 15 at ss_cold show it inside a conversion: the delay that each fast, slow and fast round trip adds to the ring edges follows one smooth curve between 43.8 and 53.1 ps as the switch moves across two stage delays (T_H/15, 158 ps), through all 40 switches of the four runs, while the switch back to fast, which always comes a fixed time after E_i, adds the same 348 ps each time. Weighted by beta1^i and summed, these delays give the error differences between the four phases within 1 ps (phase 7 less phase 0: 9.8 ps from the delays, 10.8 ps decoded). The 16 Start phases lie 625 ps apart, almost exactly four of those 158 ps periods, so the fast ripple reaches them as the slow drift across phases seen before. The ring alone shows the same step: with the ring bench's switch moved in 26.4 ps steps at ss_cold on the extracted ring, the settled slow edges move by 22 ps peak to peak (about 10 ps of fast time) with a period of 158 ps, and four of those points rerun at a 2 ps largest step agree within 4 ps. Changes were tried on the schematic ring with the drawn node loads, each at eight switch times over 211 ps at ss_cold, against 28 ps peak to peak without them. Stages 1 to 14 without their series enables gave 56 ps, so the halves' different enables are not the cause. A supply of 1 mOhm in place of the bench's 1 Ohm gave 26 ps, so the drivers' current through the supply is not the cause either. The p-switch line's driver made 2.4 times wider, so that the line's edge (20 to 80%) shortens from 258 to 118 ps, near the n line's 100 ps, gave 24 ps, with that line then switching 140 ps before the other. Wider drivers on both lines (p 56 um, first inverter 16 and 8 um, n line 24 and 12 um), which switch the two lines 19 ps apart with 113 and 73 ps edges, gave 28 ps. Only ideal complementary sources on the two fast lines gave less: 13 ps when they follow ``fast``, and 12, 12 and 16 ps as linear ramps of 40, 100 and 200 ps, and still 16 and 19 ps with one line 20 ps after the other. A 400 ps ramp gave 46 ps, most of it at one switch phase. At the 10 ps largest step these figures scatter by about 4 ps. So the lines' skew, the supply and the drivers' strength account for little of it. What the ideal ramps do that the real drivers do not was not pinned down, and the next suspect is the slow tail of a real edge, in which the switches turn off. The rows held at ss_cold with margin (4.4 ps rms and 7.4 ps peak against 12 and 30 ps), and the model carries the step as a function of the switch phase (kaoringstamp architecture, Benches and rows). The mechanism was then found (D11) and removed at its source in the ring's sizing.
     - ``sweep`` at ss_cold, error against phase, and the switch-step runs, in the records below; ``make switch-step`` since D11.
   * - D8
     - The decoded offset moves by about 417 ps between 1.62 and 1.98 V at tt (about 1.2 ps per mV), and by -94 ps from -30 to 85 C, on the schematic. The Nutt subtraction removes it only as far as both conversions of a measurement see the same supply.
     - serious for the user
     - The datasheet states the offset's sensitivity to supply and temperature, and the supply difference between the two conversions of a measurement that keeps the 12 ps.
     - ``make sensitivity``: one conversion (phase 0) at 1.75, 1.80 and 1.85 V and at -30, 27 and 85 C at tt, extracted ring. On the ring with its widened n switches (commit e051722), each calibrated at its own setting, the offset moves by 1.99 ps per mV and -1.00 ps per C. With the calibration held at 1.8 V and 27 C it moves by -24.6 ps per mV and 9.87 ps per C, because the ring's frequency moves by about 0.1% per mV and the decoding weighs about 28 ns of ring running with the calibrated period. In the datasheet.
   * - D9
     - XSPICE's analog-to-digital bridge sees a crossing only at an accepted time point, so on the 10 ps largest step it passed each clock edge on to the logic 0 to 10 ps late at random, and every switch of ``fast`` with it. The first switch to slow of sweep phase 5 at tt fell 6.6 ps late, which moved that conversion by about 3.8 ps and left the model row at 4.88 ps against 3 ps. The same lag carried about a third of the variance of the 1.93 ps rms at tt.
     - serious
     - The timing path from ref_buf's and ring_buf's outputs to ``fast`` runs as kit-cell transistors in every conversion bench, clocked straight from the buffers: the two dfrtp_1 that hold flag_ref and flag_ring, the xor2_1, the o21ai_0 with the nand2_1 on its input, and the named buf_4, cut from the synthesized netlist by the build, with the gates that the rest of the logic hangs on both flags. The digital gates keep their own copies of both flags for the counters and the state, and feed the path's data, reset and test inputs through bridges that settle half a period or more before the clocks. The model's block runs switch the ring through the same cells.
     - ``sweep``, which prints the delay of each conversion's first switch to slow after R_0 (from ref_buf's output crossing) and first switch back after E_0 (from ring_buf's output crossing). At tt, the landed bench (``signoff sim signoff/kaoringstamp.toml sweep --corner tt`` on commit 24adea3, with those three nodes saved) gave 829.41 to 837.34 ps for the first switch to slow (7.94 ps spread) and 830.04 to 839.71 ps for the first switch back (9.67 ps), and CI of commit 81d58c3 gives 881.48 to 882.13 ps (0.65 ps) and 927.41 to 927.69 ps (0.28 ps), both on one machine. The spreads are 0.98 and 0.40 ps at ss_cold and 0.43 and 0.16 ps at ff_hot. What spread is left follows the Start pulse: a long one leaves start_level high on the nand2_1 in front of the o21ai_0, and those conversions switch to slow 0.45 ps later at tt and 0.85 ps later at ss_cold. The sweep's error went from 1.93 to 0.94 ps rms and 5.62 to 1.72 ps peak at tt, from 4.43 to 2.99 ps and 7.44 to 7.39 ps at ss_cold, and from 0.85 to 0.42 ps and 1.65 to 0.86 ps at ff_hot (CI of bea338c against CI of 81d58c3). The model row went from 4.88 to 1.83 ps at tt, and from 2.03 to 3.66 ps at ss_cold and 2.49 to 1.37 ps at ff_hot, where it is printed and not judged. At ss_cold that is over the 2 ps budget; see the failure note on the model at ss_cold. One conversion run costs 1.21 times the landed one (413 against 342 CPU seconds for phase 5 at tt, the two started together, before the flags carried their loads).
   * - D10
     - The flow timed its slow corner with ss_100C_1v60, although ss_n40C_1v60 is slower for the cells that conv_ctrl uses (dfrtn_1 clock to output 8%, xor2_1 16%) and is the library nearest ss_cold. Timed there with the landed SDC (ring_clk 2.143 ns) and the 5% derate, the routed design missed setup on the ring counter's restart (flag_ring_last through xnor2_4 and nand2_1 into edges[0]) by 0.19 ns, on the ring count's load by 0.11 ns and on the half-cycle hand-over into flag_ring by 0.10 ns. The SDC set no clock uncertainty and left every crossing between clk_ref and ring_clk unconstrained.
     - serious
     - The slow corner is ss_n40C_1v60, with the ring clock of the extracted ring at ss, 1.60 V, -40 C. The ring counter runs free from the release. Two snapshots follow it one edge behind, each while flag_ring is at one level, and each freezes at E_i, the edge that moves flag_ring, with the count before E_i. At R_(i+1) the reference side subtracts the snapshot before from the one just frozen, starting from -1 for cycle 0, so count_ring keeps its meaning. No ring path compares two flags or restarts the counter, and the snapshots have no reset, so that each bit is an enable flip-flop (edfxtp_1). The SDC sets an uncertainty on ring_clk from the measured duty, holds the half-cycle hand-over to half the slow period (T3), bounds the snapshots' read at 4 ns, the two synchronizer inputs at one ring period and ring_rst's release at 5 ns, each without clock latency, and removes the hold checks between the clocks. Synthesis maps adders through ABC instead of the kit's adder cells, and the flow repairs under the slow corner's clock.
     - ``flow`` bench (``signoff sim signoff/kaoringstamp.toml flow``, routed design, 5% derate): setup and hold slack 0.064 and 0.081 ns at ss_n40C_1v60 (ring_clk 2.337 ns, uncertainty 65 ps), 0.501 and 0.104 ns at ff_n40C_1v95 (1.134 ns, 10 ps), no routing violation (CI of 758ea69). The bench checks that the worst path of each exception runs between its registers under its max_delay (the snapshots' read has 0.064 ns of slack at the slow corner, the half-cycle hand-over 1.238 ns under its 2.496 ns), and that all 22 endpoints between the clocks are under a max_delay with no hold check (``tests/test_flow.py``). ``make timing-corners`` on the extracted ring with its widened n switches: f_H 388.99 and f_L 182.14 MHz at ss, 1.60 V, -40 C, 801.33 and 353.01 MHz at ff, 1.95 V, -40 C; ring_clk's high and low times at most 125.6 and 17.1 ps apart, periods within 0.09 ps, so the uncertainty is half the difference plus the spread, rounded up, 65 and 10 ps. ``logic`` bench: no failure in 101,728 checks with the new counter, its stalled-ring cases included. ``macro`` bench at tt with the logic as kit-cell transistors (CI of 758ea69, extracted ring with its widened n switches): Nutt interval error -0.97 ps after a first Start held over re-arm, no ring edge from re-arm to the second Start, supply 0.382 mA.
   * - D11
     - D7's mechanism: a stage's rising transit, pulled up by the p branches, sped up from slow to fast by less than its falling one. On the extracted ring (``make transit``, commit dcfdc95) the speed-ups were 2.193 and 2.485 at tt, 13.3% apart, and 9.4% apart at ss_cold, 10.1% at ff_hot, 12.2% at sf and 13.3% at fs. A switch landing in one kind of transit then steps the ring's phase differently from one landing in the other, with a period of two stage delays.
     - moderate
     - The n switch of each fast branch is 13 um, 6.5 times its 2.0 um driver, so that rising and falling transits speed up alike. The fast-line drivers are as before, because wider ones on fast_line switched the n switches well ahead of the p switches and brought the step back. The changes tried and their figures are in the failure notes (Switch step).
     - ``make transit`` on the extracted ring: split 3.1% at tt (2.174 and 2.242), 0.5% at ss_cold, 0.0% at ff_hot, 1.8% at sf and 3.8% at fs, ratio 2.21, 2.14 and 2.33 at tt, ss_cold and ff_hot, so tt and fs stay above the 2% aimed at. ``make switch-step`` at ss_cold: the settled slow edges move by 4.9 ps peak to peak as the switch moves across 1.4 ripple periods, 19.2 ps before; a copy of the deck with a 2 ps largest step in place of 10 ps gives 5.0 ps (``signoff sim`` at ss_cold, commit e051722), and on an ideal ring whose switch is an instant change of frequency the deck reads 0.17 ps (``tests/test_ring_step_decks.py``). Sweep in CI of 758ea69: 0.40 ps rms and 0.74 ps peak at tt, 1.04 and 2.51 ps at ss_cold and 0.28 and 0.55 ps at ff_hot, against 0.94 and 1.72, 2.99 and 7.39, and 0.42 and 0.86 ps in CI of 81d58c3, and the model within 1.96 ps of the transistors at tt. The first switch of each side spreads over 0.60 and 0.28 ps at tt. ``make inl`` (model, parameters from the ring block runs at each corner, commit e051722): 0.48 ps rms and 1.50 ps peak at tt, 1.26 and 3.37 ps at ss_cold and 0.29 and 0.75 ps at ff_hot, against 0.82 and 1.96, 3.65 and 8.30, and 0.20 and 0.54 ps before the n switches were widened (commit 24adea3).
   * - T3
     - At ss_n40C_1v60 the half-cycle hand-over (flag_ref_meta on the falling ring edge into flag_ring on the rising edge) missed setup by 0.10 ns at half the fast period, and no stronger kit flip-flop has a shorter setup.
     - serious
     - The path carries a new value only while the ring runs slow, because flag_ref_late moves half a reference period after ``fast`` fell. The SDC holds it to half the slow period, 1/(2.2 f_L), as a written exception with that reason, and every other ring path keeps the fast period. flag_ring is the only reader of flag_ref_meta.
     - ``flow`` bench: the exception applies to the path from flag_ref_meta to flag_ring, with the clock trees' latency and the uncertainty, at max_delay 2.510 ns with 1.250 ns of slack at ss_n40C_1v60 (f_L 181.09 MHz) and 1.306 ns with 0.994 ns at ff_n40C_1v95 (f_L 348.14 MHz). ``logic`` bench: both hand-overs' residue windows.
   * - T4
     - A budget of 1 ps of spread over all switches of a conversion fails by construction: a rising and a falling flag_ref, and the XOR's two arcs, differ by tens of picoseconds.
     - minor
     - The spread is budgeted for one switch across the 16 conversions, and the model takes one latency for each side and each direction of the flag that moved.
     - ``sweep``, the spread printed for D9, and the four latencies of the block runs, each over 8 switches (CI of 81d58c3). At tt the switch to slow takes 881.9 ps with flag_ref rising and 784.2 ps with it falling, and the switch back 927.4 ps with flag_ring rising and 858.4 ps with it falling, each within 1 ps over its 8 switches. At ss_cold the four are 1481.2, 1269.8, 1580.7 and 1452.0 ps, and at ff_hot 680.0, 582.0, 713.6 and 628.2 ps.
   * - T5
     - conv_ctrl's die at 30% utilization is 6,982 um2, so the macro with the ring exceeds 10,000 um2 before wiring.
     - minor
     - Placement at 60% utilization (CORE_UTILIZATION 60, PLACE_DENSITY 0.70).
     - ``flow`` bench: a die of 68.0 x 68.0 um, 4,624 um2, holding 3,089 um2 of cells (76% of the core with the clock tree and repair buffers), routed with no violation and timed as in D10. In the datasheet's area table.
   * - U1
     - Start's drive was undocumented (a buf_4 fails the first edge at ss_cold), the decoding step read 0.8 ps for 1.34, and the supply figures' cells carry no wiring.
     - minor
     - Stated in the documents.
     - Datasheet, Driving the Start pin.

Records
-------

These runs cover R3, D3, D4, D7, D8 and D11. They were made outside CI on the extracted ring, on an 8-core machine, with the make targets named, except the first switch-step runs of D7 and the traced conversions of R3, which were made by hand as described below. ``make transit`` and ``make switch-step`` (D11) were run on the ring with its widened n switches, and at their first run on the ring before it. The ladder was run again with the timing path as transistors, on the ring before its n switches were widened. The macro runs at ss_cold and ff_hot (D4), the first switch-step runs (D7) and the offset's sensitivity (D8) were made on the circuit and benches of commit 24adea3 and have not been run again.

The sweep with each fast line split into a resistor ladder along the stage order (``make ladder``, D3, 14.1 and 12.2 Ohm from the middle to the farthest switch) gives 0.92 ps rms and 1.73 ps peak at tt, 16 conversions, against 0.94 and 1.72 ps with each line as one node in CI of 81d58c3, both with the timing path as transistors. On the circuit and benches of commit 24adea3, with the bridges in the path, it gave 1.61 ps rms and 4.81 ps peak against 1.93 and 5.62 ps.

The macro bench with the logic as transistors (``make logic-corners``, D4) converts at both extremes: at ss_cold the Nutt interval error is +0.92 ps and the supply current 0.239 mA, at ff_hot -5.39 ps and 0.549 mA, with no ring edge while the macro is idle (commit e051722). At tt, in CI of commit 758ea69, the figures are -0.97 ps and 0.382 mA.

The switch-step runs of D7 were copies of decks that ``signoff sim`` staged in the CI run above at ss_cold, run by hand with ngspice 45 and not kept in the project: the sweep's conversion decks of phases 0, 7, 12 and 15 with the ring clock, ``fast``, the fast lines and the supply also saved, and the ring bench's deck with its switch set to a fixed time (20 ns plus 26.4 ps steps) and the run extended to 45 ns. The changes tried used that ring bench deck with the schematic ring in place of the extracted one, 13.5 fF on each ring node and 35 fF on each fast line. For each fast-to-slow switch, the step is the time of the settled edges (a line through the last slow edges, or the first fast edges after the switch back) less the time an instant change of frequency would give from the ring phase at the switch.

.. list-table::
   :header-rows: 1

   * - Phase
     - 0
     - 7
     - 12
     - 15
   * - Round-trip delays weighted by beta1^i and summed, less phase 0 (ps)
     - 0
     - 9.78
     - -1.89
     - 1.09
   * - Decoded error less phase 0 (ps)
     - 0
     - 10.77
     - -0.89
     - 0.97

Error against Start phase at ss_cold (D7), in ps with the mean removed. First cut: the schematic ring with the short wake-up of D5 (``signoff sim`` of the sweep, logic in Icarus through d_cosim). Drawn ring: the extracted ring with the digital view (CI of bea338c). The third row is the same ring with the timing path to ``fast`` as transistors (D9), before D7's cause was removed, and the fourth the ring with its n switches widened so that rising and falling transits speed up alike (D11): the drift across the phases is gone, and 1.04 ps rms is left against 2.99 ps before. Phases 0 to 7 take their Start in the high half of a clk_ref period, and R_0 follows it by 9.8 down to 5.4 ns; phases 8 to 15 take it in the low half, and R_0 follows by 14.8 down to 10.4 ns.

.. list-table::
   :header-rows: 1

   * - Phase
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - rms
   * - First cut
     - 4.38
     - -0.19
     - -0.09
     - 6.70
     - 0.04
     - 1.64
     - 1.43
     - 0.24
     - -3.39
     - -1.51
     - -3.31
     - -2.39
     - -1.26
     - -0.90
     - 0.49
     - -1.90
     - 2.57
   * - Drawn ring
     - -3.32
     - -0.79
     - 3.21
     - 5.34
     - 2.87
     - 5.90
     - 7.37
     - 7.45
     - -3.68
     - -1.30
     - -3.70
     - -5.22
     - -4.21
     - -5.04
     - -2.46
     - -2.35
     - 4.43
   * - Drawn ring, timing path as transistors (CI of 81d58c3)
     - -1.63
     - -2.07
     - -0.51
     - -0.08
     - 3.13
     - 1.08
     - 5.29
     - 7.39
     - 1.27
     - -1.39
     - -1.23
     - -1.70
     - -3.78
     - -4.20
     - 0.01
     - -1.51
     - 2.99
   * - Ring with its n switches widened (D11, CI of 758ea69)
     - 1.42
     - 2.51
     - -0.38
     - 0.67
     - -1.17
     - 0.02
     - 0.80
     - -1.73
     - 0.48
     - 0.09
     - -0.60
     - -1.34
     - 0.06
     - 0.31
     - -0.23
     - -0.97
     - 1.04

The model row (R3) was tried three ways on the same transistor conversions at tt, each with the model's parameters from the sweep's four ring block runs. With the phase step after a switch to slow fitted from every slow edge, the largest difference was 7.9 ps and the mean 2.5 ps, because the ring's phase still creeps by about 0.003 periods 1.7 ns after the switch and has settled by 5 ns, where a conversion chooses its E_i. Fitted from slow edges 3 ns or more after the switch, the largest difference was 4.9 ps at phase 5, with the mean within 0.4 ps. With the digital view's path from each clock to the fast cell measured through a probe of XSPICE bridges in the block runs (616.0 ps to the switch to slow and 619.2 ps to the switch back, where 613.6 ps had been assumed from the Liberty delays and 1 ps a gate), phase 5 stayed 4.3 to 4.9 ps away and every other phase came within 2.3 ps. The conversion of phase 5, and those of phases 6 and 7, were then run again by hand from the decks that ``signoff sim`` staged, with the ring clock, ``fast`` and ref_buf's output saved, and compared edge by edge with the model. These copies were run by hand with ngspice 45 and are not kept. The model and the transistors stay within 0.0005 ring periods through the first fast stretch of all three. At the first switch of phase 5 the transistor run's ``fast`` fell 837.3 ps after ref_buf's output crossed, where all other switches took 830.7 ps, and the model's phase then trails by 0.0023 periods, which ten cycles carry into the decoded difference. Switches back to fast in all three runs took 832 to 838 ps from the ring clock's crossing. XSPICE's bridges see a crossing only at a time point of the analog solution, and the sweep's largest step is 10 ps. With the timing path as transistors (D9) and the model taking one latency for each side and each direction of the flag, from block runs that switch the ring through the same cells, every phase agrees within 1.83 ps at tt, with a mean difference of +1.15 ps (CI of 81d58c3). The steps are now timed from the crossing of ``fast`` itself rather than from the bridge's ramp.

