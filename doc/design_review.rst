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
     - Decoding unit tests (``tests/test_decode.py``) with known residues, a half-step bound and phase sweeps.
   * - R4
     - The macro's conversion pair, about 2,000 transistors over 1.28 us, costs 27 to 30 CPU minutes.
     - serious
     - The second Start follows re-arm, and the current at 1 MHz is one conversion's charge plus idle charge, both from the same transient.
     - ``macro`` bench time, printed by the bench and by CI. With the drawn ring, which runs slower and longer, the three runs took 2,851 CPU seconds at tt, of which the conversion pair took 1,716 at a 20 ps largest step.
   * - R5
     - signoff runs a command once per corner, so a sweep of 18 simulations in series takes 27 minutes at one corner.
     - serious
     - Each command bench runs its simulations in parallel worker folders, one ngspice thread each, at most its own ``--workers`` at once. Every run also holds one of the machine's cores through a lock file shared by all benches, so that the benches that signoff starts side by side never run more ngspice processes than there are cores. One core is kept for the macro's conversion pair, the longest run.
     - Bench times and CI wall time, printed by ``.ci/run``. On 8 cores CI took 2,000 s on one machine and 4,643 s on a machine about half as fast, where each sweep corner took 8,300 to 8,500 CPU seconds: far over the 30 minutes aimed at. Each sweep run costs about five times the plan's 1.5 CPU minutes, and a cycle of two reference periods (see E_i inside the frequency switch, in the failure notes) doubles the conversion that each run simulates. Each command bench's time-out is 1.5 times or more its wall time in CI on the slower machine. The simulation cost was then cut (D5).
   * - R6
     - A circuit fault caught by the sweep reruns 54 conversions, which takes CI past 30 minutes.
     - serious
     - Circuit faults are aimed at the ring bench. A ring with no edge in its window prints the window's length as first_edge_ps, so a fault fails a row instead of voiding the run.
     - ``ring`` bench deck (no-edge figure). The planted faults are not built yet and are listed as pending.
   * - R7
     - The last residue leaves up to 1.2 ps at a ratio of 2.3 and 3.8 ps at 2.05.
     - minor
     - Superseded by R3. The quantization term is carried in the error budget.
     - Decoding unit tests.
   * - R8
     - A logic fault that moves only the offset is removed by the bench, and Icarus has no metastability.
     - minor
     - The planned logic fault is a reference counter not cleared between cycles. The logic bench also checks the residue window and that ``fast`` rises only at a rising ring edge.
     - Logic bench, not built yet and listed as pending.
   * - R9
     - Benches share no results, so the flow cannot read the ring period from the ring bench.
     - minor
     - The SDC holds constant ring periods from named ring runs, one for each timing corner (S3).
     - Flow bench, not built yet and listed as pending.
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
     - Flow bench, not built yet and listed as pending with this rule.
