Design failures
===============

Each failure met while designing the macro, with its cause and fix. Figures name the run that showed them.

Ring side of conv_ctrl miscounted at 750 MHz
--------------------------------------------
The transistor view of conv_ctrl read ring counts of 8 and 14 where 7 and 8 were due, with a 750 MHz ring clock at tt. It counted right at 500 MHz. The falling-edge hand-over flip-flop fed the counter's reset and capture logic directly, so that logic had half a ring period less a clock-to-output delay, and the counter's reset arrived 0.38 ns before the rising edge and was missed. The fix leaves the falling-edge flip-flop driving flag_ring alone, and the counter closes a cycle one ring edge after E_i, when flag_ring and its delayed copy differ. Every path of the counter then has a full ring period. The decoded counts keep their meaning (edges after E_(i-1) up to E_i).

Whole macro found no operating point
------------------------------------
The sweep's conversion deck failed gmin and source stepping and fell back to ngspice's transient operating point, which did not finish in 15 minutes. With the logic replaced by fixed levels the operating point converged at once. Before Icarus evaluates its reset, the d_cosim outputs are unknown, and the bridges drove ``clear`` to half supply, which leaves the run and arming latches of start_rx without a solution. The bridges now drive the reset levels for an unknown output (``clear`` and ``fast`` high, the rest low), and the command benches power the macro up from zero (``uic``), with the logic held in reset and the ring held, as a chip starts. The latches are then defined long before the first Start.

First ring edge too slow at ss_cold
-----------------------------------
A NAND and inverter in front of the ring's release gate gave a first edge of 220 to 240 ps at ss_cold, against the specification's 200 ps. Three gate delays acted on the 100 ps Start edge, and the starting stage's rise was limited by weak PMOS. start_fast is now a pass-gate AND of the Start pin with ``armed``, the release NOR has a low-threshold input for start_fast, the stage enables are wide and on the supply side, and the PMOS are about 2.4 times the NMOS. The first edge is 108 ps at tt and 173 ps at ss_cold on the schematic (ring bench, signoff sim), still above the 80 ps budget at tt.

Ring without holds sat at mid-supply
------------------------------------
Without hold devices every ring node sat near 0.75 V at the operating point and the ring never started, because the two coupled halves have a symmetric DC solution. Holds on the starting stage (half A low, half B high) make the frozen pattern the only DC state.

Stage enables on the output side
--------------------------------
Enables in series at the output put their diffusion and series resistance on every ring node and cut f_H to about 312 MHz. The enables moved to the supply side of each half.

Start kick devices slowed the first edge
----------------------------------------
NMOS pulses onto the tap made the first edge later, because the kick's internal node stayed on the tap as load and the coupling pulled the tap back. They were removed.

Stage parameters under signoff
------------------------------
A ``.param`` inside ``sro_stage`` failed under signoff ("8 formal but 0 actual params"), because the deck's own copy of the block is kept as a redefinition. The widths are now parameters on the ``.subckt`` line.

Slow arming
-----------
The arming latch drove the large pass gate directly, so ``armed`` took about 600 ps to reach its rail at ss_cold. Inverters now drive the pass gate.

Port order lost in synthesis
----------------------------
read_slang does not keep the declared port order, so the Yosys netlist of conv_ctrl listed ``test`` first and the SPICE subcircuit would have been wired wrongly. The converter takes the port order from the module header in the RTL and fails when a netlist port differs from it.

E_i inside the frequency switch
-------------------------------
The first 16-phase sweep at tt gave 10.6 ps rms and a peak of 33 ps, over the specification's 30 ps. Most phases agreed within 5 ps, and a few stood 12 to 40 ps apart. A 5 ps time step and three times stronger switch-line drivers left those phases where they were, so neither the integration nor the switch edges were the cause. Measured cycle by cycle, the delay from the tap edge E_i to the logic's ring clock was 25 ps shorter in the faulty cycles (148 ps against 173 ps), because E_i came while the ring was still switching from f_H to f_L. The ring side sampled the new reference flag within picoseconds of R_i and took E_i half a fast period later, about when the switch lines moved, so the edge shape and the next switch time depended on the phase. The ring side now sees the reference flag through one more falling-edge flip-flop, half a reference period late, so every E_i comes from a settled slow ring. The sweep then gave 0.82 ps rms and 2.3 ps peak at tt (signoff sim, sweep, schematic with the logic in d_cosim). Each cycle now takes about two reference periods, and a conversion about 215 ns at tt.

Macro bench too slow for CI
---------------------------
The macro's conversion pair, with the logic as transistors, took 35 CPU minutes at a 10 ps largest step, past the 30 minutes that CI aims at on its own. The step was capped below what the error control chose, and at 20 ps the same run was twice as fast. The macro bench now uses 20 ps. In the sweep at that step, 6 phases spread over about 7 ps against 1.4 ps at 10 ps, well inside the macro's row of 30 ps, so the sweep and rearm benches keep 10 ps.

Sweep timed out in CI
---------------------
CI stopped the sweep at typical after its 40-minute time-out, with the three sweep corners, the rearm bench, the macro pair and the ring's 33 runs sharing 8 cores (2,777 s in all). That machine was slower than the one the benches were first timed on: the macro's three runs took 2,921 CPU seconds there against 2,156. On a third machine, about half as fast as the first, ``signoff sim`` of the sweep at typical took 7,185 CPU seconds, 400 s a run, against about 3,500 s on the first. Profiling one run showed the kit's transistor models taking almost all the time, so neither a looser tolerance nor a change of integration method helped (within 5% on a 127 ns run), and a 20 ps largest step saved only 18% of the CPU while the rms error grew from 0.82 to 2.26 ps. The fix trims what is not measured: the rearm runs now stop 7 ns after the clean conversion's done and run at a 20 ps step, the ring window is 42 ns in place of 50, with KLU, and each command bench's time-out is now 1.5 times or more its wall time in CI on the slower machine (sweep 76 of 120 minutes, macro 58 of 90, rearm 55 of 90). CI there took 4,643 s and passed.

Layout: p-devices off the supply
--------------------------------
The first LVS of the drawn ring found 283 p-devices where the schematic holds 156, with 95 source and drain connections to vdd missing. The li strips for vdd stopped 20 nm short of the n-tap's li, because the strip end and the tap edge came from two different constants. The supply strips now run to the middle of their tap.

Layout: vss joined only through the substrate
---------------------------------------------
signoff reported stage 0's hold device as reaching vss only through the substrate, although Magic's LVS matched. The top and bottom vss rails of the row were joined by nothing but the p-taps. A met2 strap in each dummy stage now joins them.

Layout: poly contacts near p-diffusion, and nwell at the row ends
-----------------------------------------------------------------
Magic's full rules reported 409 poly contacts nearer than 0.235 um to p-diffusion, which the KLayout deck does not check, and too little nwell around p-diffusion at the ends of the row. The p-side contacts had been placed by the general contact-to-diffusion rule, and each cell's nwell ended at its own edge, which is enough only where another cell abuts it. The p row moved up 25 nm, and the nwell now extends 0.2 um past the cell sides.

Layout: the ring's return loaded stage 14
-----------------------------------------
In the first cut the stages sat in ring order along one row, so stage 14's outputs ran back along the whole row to stage 0. Magic gave a14 and b14 31 fF of wiring against 8 fF on every other node, and fast_line_b coupled 8.7 fF onto a14 alone, so the frequency step at a switch depended on which stage held the edge. The stages are now interleaved (slots 7, 8, 6, 9, ..., 14, 0), every connection spans two pitches, each ring track has a vss shield on one side and a ring track on the other, and every node carries 12.1 to 13.0 fF. Turn-arounds first drawn as hairpins came out 0.9 fF light, because both legs of a hairpin are one net, and now run straight with a dead-end spur and a vss filler beside it.

Layout: fast-line RC over 2 ps, and an off-grid strap
-----------------------------------------------------
With single via2 cuts the computed RC from the driver to the farthest switch was 2.36 ps, most of it in the cuts (8 Ohm each at the slow corner). The stage joints now use two cuts and the driver drop four, for 1.84 ps. A strap placed at the midpoint of two wires fell off the 5 nm grid (KLayout x.1b), so positions found by arithmetic are now rounded to the grid.

First edge: the pass gate, not the release gate
-----------------------------------------------
With the drawn-wire estimates the first edge was 189 ps at ss_cold against a budget of 160 ps. Widening the release NOR's low-threshold input from 6 to 16 um gained only 5 ps, because the standard pass n-device stopped passing at about 0.76 V at ss_cold, start_fast crawled up on the weak p-device, and the wider gate loaded the pin behind the 1 kOhm source. A low-threshold 10 um pass n-device with the p-device cut to 6 um makes start_fast follow the pin by 7 ps instead of 31, and the first edge became 152 ps with the estimates. A stronger driver on pass_n cost 8.5 ps, because the Start edge lifts pass_n above the supply through the pass device's gate, and a second release NOR for the release inverter cost 6 ps through its load on start_fast. Both were dropped.

First edge: the ring stopped slowly after clear
-----------------------------------------------
With a 1 um series pull-up in the release NOR, releaseb took up to 1.2 ns to rise after clear, and stage 0 could still pass an edge while it sat between the rails. A Start 2 ns after clear then found a pattern that was still settling, and its first edge was 222 ps at tt. The pull-up devices are now 2 um each, and releaseb rises in 0.48 ns at tt.

Drawn ring at half the schematic's speed
----------------------------------------
The stages were sized against 1 to 3.5 fF of wiring a node, but the interleaved row gives every ring node 12 to 14 fF. On the extracted ring f_H fell from 766 to 397 MHz at tt, f_L at ss_cold to 113 MHz, so that some cycles took three reference periods, and the first edge at ss_cold rose from 152 ps with the estimates to 209 ps, over the specification's 200 ps. The stage widths went up about 2.3 times, the fast-line drivers 2.5 times and the enables and release gate with them, and a taller p row keeps the pitch, and so the wiring, from growing in step. The extracted first edge is now 180 ps at ss_cold and f_L 188 MHz there. The schematic with single-finger devices read 13 ps faster at ss_cold than the drawn 1 um fingers, because the kit's threshold shift depends on finger width, so the sizes were chosen on the schematic fingered as drawn with the extracted capacitors.

Ring bench windows fixed in time
--------------------------------
The ring bench took four fast periods from 6 ns and three slow ones from 21 ns, with the switch at 18 ns. On the slower extracted ring the fifth fast edge came after the switch, and the bench read a ratio of 1.91 at ss_cold where the ring's own periods gave 2.35. The bench now counts edges: six fast ones from the Start, then it moves the switch, then five slow ones, and it stops there. Its bound allows a ring 30% slower than the slowest drawn ring.

Extracted fingers tripled the transistor count
----------------------------------------------
Magic extracts every finger and every tied-off dummy as a device of its own: 757 transistors against 312 in the schematic, and 983 after the resize, which would have more than doubled the cost of every conversion run. The project's own extraction merges parallel fingers of one size into one instance with m and the kit's mult, so that mismatch is drawn for the whole area, keeps each junction total on its own net, and drops devices whose drain, gate and source are one net. It holds 312 transistors and all of Magic's capacitors, and signoff matches it against the schematic. Magic writes a rail's junction totals on one dummy, over 1000 um of perimeter, with a k suffix, so the merge reads SPICE scale suffixes.

Macro bench waited on a clear that had not yet risen
----------------------------------------------------
The macro pair's control block waited for clear to fall after done, to find re-arm. At done, clear had not yet risen, so the wait ended at once, the first Start fell one period later, and the bench found no whole idle period for the supply figure. The control block now waits for clear to rise and then to fall.

Lost events in the d_cosim view
-------------------------------
One sweep conversion at tt decoded 36 ps from the others, which failed the peak row. Its sixth cycle counted 5 ring edges against 8 to 10: a rise of fast and the fall after it never reached the analog side, although the logic, replayed alone with the same inputs, produced both. d_cosim, which ran the RTL in Icarus, does not support an abandoned time step: when XSPICE abandons an analog step it drops the events still pending, and the co-simulator, which has already moved on, never posts them again. With Liberty's delays in d_cosim (364 ps at tt, 740 ps at ss_cold) the window for this was wide, and a count_valid pulse was lost the same way at ss_cold. A d_cosim delay of 20 ps with native delay elements behind it still lost three events in sixteen conversions with the fast-line ladder, and 1 ps stopped a run on "time reversal in Icarus Shim VPI". The digital view now simulates the RTL synthesized by Yosys onto generic gates and flip-flops as XSPICE's own digital models, which XSPICE evaluates again after a backup. Replayed with the recorded inputs, it switches fast within 6 ps of the Icarus view.

Error at ss_cold follows the switch phase
-----------------------------------------
At ss_cold the decoded error drifted across the 16 Start phases by about 11 ps (4.4 ps rms), where tt and ff_hot showed 1.9 and 0.9 ps rms. The ring's step in phase at each switch from fast to slow depends on where the switch lands within a pair of stage transits: each fast, slow and fast round trip adds 43.8 to 53.1 ps to the ring edges, on one smooth curve of the switch phase, and calibration, which holds the ring in one mode, sees none of it. The 625 ps between Start phases is almost exactly four periods of that 158 ps ripple, so it reaches the sweep as a slow drift. Stages without their series enables made it worse, and a stiff supply, a wider driver on the p-switch line, and wider drivers that switch both lines within 19 ps of each other left it as it was. Only ideal complementary sources on the two fast lines, as ramps of 40 to 200 ps, about halved it, even with the lines 20 ps apart. It is not removed (design review, D7).

Switch step: rising and falling transits sped up unequally
----------------------------------------------------------
The transit block run (``make transit``, extracted ring of commit dcfdc95) measured a stage's rising transit, pulled up by the p branches, 2.193 times faster held fast than held slow at tt, and its falling transit 2.485 times, 13.3% apart. The split was 9.4% at ss_cold, 10.1% at ff_hot, 12.2% at sf and 13.3% at fs. The ring then crosses its rising and falling transits at different rates in the two modes, so the phase step at a switch to slow depends on which kind of transit the switch lands in, with a period of two stage delays (design review, D7 and D11). The switch-step run (``make switch-step``, same ring) moved the settled slow edges by 19.2 ps peak to peak at ss_cold as the switch moved across 1.4 periods of that ripple.

Three changes were tried, the first two on the schematic with 13.5 fF on each ring node and 35 fF on each fast line (split 12.0% at ss_cold there, and 24.1 ps of ripple with the switch moved across two ripple periods), by hand with ngspice 45 on copies of the two block-run decks:

1. The fast branches' widths. A stronger p branch (wdp 7.0, wsp 17.5 um) left the split at ss_cold at 11.6%, a narrower p switch (wsp 10 um) at 12.2% and a narrower n branch (wdn 2.2, wsn 5.5 um) at 10.4%. Only a wider n switch moved it far: 7.9% at 10.4 um, 5.2% at 13 um (with wsp 12 um) and 2.0% at 16 um. At wsn 16 um the five corners read 3.7% (tt), 2.0% (ss_cold), -0.8% (ff_hot), 3.9% (sf) and 3.5% (fs), and the ripple at ss_cold fell to 5.7 ps. With the junctions of the nodes between each switch and its driver left out, the split at tt fell from 13.7 to 10.8%, so the charge that this node, floating in the slow mode, hands to the output accounts for part of the split.
2. The halves coupled harder, or the main branches stacked. Coupling inverters as wide as the main inverter brought tt to 2.9% and ss_cold to 2.2% but put ff_hot at -4.7% and the ratio at 2.64 at tt. Main branches built as the same two-device stack as the fast ones, with equal finger widths (p fingers 1.9 um, n 0.8 um), the n switch three times its driver and coupling inverters of 1.45 and 0.63 um gave 0.8% (tt), -3.1% (ss_cold), -0.8% (ff_hot), 0.2% (sf) and 0.8% (fs). That ring needs four more devices a stage, and its fast transits were 27% slower at ss_cold, which the first-edge row would not hold without wider devices all round. Not taken.
3. Drawn and extracted. The n switch at 13 um (ten fingers) with both fast_line drivers twice as wide gave 8.6% (tt), 4.8% (ss_cold) and 6.6% (ff_hot), and 25.0 ps of ripple at ss_cold. Narrowing the n driver to 2.0 um as well gave 3.1%, 0.65% and -0.1% at tt, ss_cold and ff_hot, but the ripple stayed at 21.6 ps. The same ring with the fast-line drivers as before gave 5.2 ps: the wider drivers switched the n switches well ahead of the p switches, and the step followed that skew more than the transits.

The ring now has the n driver at 2.0 um and the n switch at 13 um, with the fast-line drivers as before. On its extracted layout ``make transit`` gives 3.1% at tt, 0.5% at ss_cold, 0.0% at ff_hot, 1.8% at sf and 3.8% at fs, so tt and fs stay above the 2% aimed at, and ``make switch-step`` gives 4.9 ps of ripple at ss_cold against 19.2 ps before. The ratio fell to 2.21 at tt, 2.14 at ss_cold and 2.33 at ff_hot (2.33, 2.25 and 2.46 before), the stage pitch grew from 10.58 to 12.73 um and the ring from 3,470 to 4,174 um2, which puts the macro's area estimate at about 10,600 um2, over the 10,000 um2 budget, and the first edge at ss_cold reads 181.4 ps (ring bench, mismatch samples 178.1 to 184.0 ps). Of the changes tried, the stacked main branches are the one left that could bring tt and fs within 2%.

Model lost its phase steps at the next edge
-------------------------------------------
The first model put each ring edge exactly at its target phase when it fired. A switch to slow adds about 0.21 periods to the ring's phase at tt (the fast line settles over some 600 ps, so the ring runs fast for that long after the logic's edge), which often carries the phase past the next edge. That edge fired at once and set the phase back to its target, so the step was lost, and 16 model conversions decoded up to 335 ps apart where the transistors agree within 10 ps. The edge now keeps the phase that the ring has reached, and a unit test runs 16 model conversions with steps of that size and requires one decoded offset within two decoding steps.

Model against transistors at one phase
--------------------------------------
At tt the model decodes 15 of the 16 sweep phases within about 2 ps of the transistors, and phase 5 about 4 to 5 ps away, against the 3 ps of the specification. Traced edge by edge against a rerun of that conversion with the ring clock and ``fast`` saved, the model and the transistors stay within 0.0005 ring periods through the first fast stretch, and part at the first switch to slow: there the transistor run's ``fast`` fell 837.3 ps after the logic's clock crossed, where every other switch of the runs traced took 830.7 ps. XSPICE's input bridge sees a crossing only at a time point of the analog solution, so with the 10 ps largest step an event can come up to a step late, and the ring's phase step takes 6.6 ps times f_H - f_L, 0.0023 periods, which ten cycles carry into a 4 ps decoded difference. The switches back to fast, timed from ring_clk through the same kind of bridge, spread over 832 to 838 ps in the same way. Three versions of the block runs were tried: steps fitted from every slow edge (7.9 ps, most of it an offset, because the phase still creeps for a few ns after the switch), from slow edges settled 3 ns after it (4.9 ps), and with the digital path's delays measured through a probe of bridges in the block runs instead of assumed (4.3 to 4.9 ps, the mean offset within 0.5 ps). The model cannot follow the time-step error of the transistor run. These three attempts changed only the model, on a bench whose switches moved at random, so they do not show the row out of reach. The cause was removed in the bench: the cells from the clock buffers to ``fast`` now run as transistors, clocked straight from the buffers, and the first switch of each side spreads over 0.65 and 0.28 ps across the 16 conversions at tt, where it spread over 7.9 and 9.7 ps. The model takes a latency for each side and each direction of the flag that moved, because they differ by up to 98 ps at tt, and every phase then agrees within 1.83 ps at tt in CI of commit 81d58c3 (design review, D9 and T4).

Model ran out of memory on long records
---------------------------------------
The ring model first waited for its next edge in a fork that a frequency switch disabled. Icarus 13 never frees the threads of a disabled fork, so each ring edge kept about 2.4 kB, and a 1 ms calibration gate grew to about 3.4 GB. The wait is now a delayed assignment of a token, which a switch makes stale. The sweep's 16 conversions, and Nutt and calibration runs with phase noise, give the same output as before.

Ring count lost where the ring stopped
--------------------------------------
The first free-running ring counter froze each snapshot one ring edge after E_i, with flag_ring_last as the enable. The logic bench (``signoff sim signoff/kaoringstamp.toml logic``) failed 2 of 101,754 checks: in two of its stalled-ring cases the ring clock stopped between E_i and the next edge, so the snapshot still held the count before E_i, and count_ring read 9 where the ring gave 10 edges. A snapshot that is to hold whatever follows E_i must freeze at E_i itself. The snapshots now take flag_ring as the enable and hold the count before E_i, and the reference side starts cycle 0 from -1.

Ring counter as a ripple of adder cells
---------------------------------------
The first flow run with the free-running counter (``python3 benches/flow.py``, routed design timed at ss_n40C_1v60 with the 5% derate) missed setup by 0.92 ns on the counter and by 2.09 ns on the snapshots' read. The stock synthesis maps every adder to the kit's half- and full-adder cells, which ripple at 0.35 to 0.98 ns a bit there. With ADDER_MAP_FILE left empty in ``flow/config.mk``, ABC maps the adders with the rest of the logic.

Counter reset to one
--------------------
With the counter reset to one, its bit 0 became a dfstp_2, whose clock to output is 1.39 ns at ss_n40C_1v60, and the counter missed setup by 0.37 ns in the same bench. The counter now resets to zero, and the reference side starts from -1.

Snapshot enable through a multiplexer
-------------------------------------
With the counter met, the snapshots' enable missed setup at ss_n40C_1v60 by 0.18 ns: flag_ring drove a split buffer and the select inputs of mux2_4 cells (0.70 ns for the select alone) in front of dfrtp_1 data inputs (0.37 ns of setup). The flow's repair, under the fast corner's period in its single session, saw the slow corner's ring paths miss by 1.13 ns and gave up on them. Under the slow corner's figures it reached -0.045 ns before routing, and the routed design still missed by 0.19 ns. The snapshots now have no reset, so each bit maps to an edfxtp_1, whose enable setup takes the place of the multiplexer and the data setup, and the routed design meets setup by 0.040 ns there. Every snapshot is loaded at E_i before the reference side reads it, so it needs no reset.

Model at ss_cold after the flags carried their loads
----------------------------------------------------
With the timing path as transistors but its flags loaded by one gate each, the model agreed with the transistors within 1.63 ps at ss_cold (``signoff sim`` of the sweep, before the free-running ring counter). The path now carries the gates that the rest of the plain synthesized netlist hangs on each flag: flag_ref drives ten more gates and flag_ring thirteen, about 26 um of gate each, from a dfrtp_1. At ss_cold the switch to slow then comes 1.27 to 1.48 ns after ref_buf's edge and the switch back 1.45 to 1.58 ns after ring_buf's, with slow edges on both flags, and in CI of commit 81d58c3 the model row at ss_cold reads 3.66 ps (at phases 7 and 14; mean -1.41 ps), over the 2 ps budget, while tt (1.83 ps) and ff_hot (1.37 ps) stay within it. The fit of the phase step at the switch to slow leaves 0.69 ps of fast running where it left 0.29 ps, so the switch's step depends more on where it lands when ``fast`` moves from slower edges, as in D7, but the cause was not pinned down by a run. The ring counter changed in the same step, so the two were not separated. The row is judged at tt only and is met there. A fix to try is a second flip-flop for flag_ref, loaded on the same edge from the same synchronous data, so that the path's flip-flop drives the XOR alone. flag_ring cannot be split that way, because it is the second stage of the ring side's synchronizer, and two flip-flops on an unresolved first stage could decide E_i differently; a buffer after it would take its fan-out instead, at the cost of the snapshots' setup margin at ss_n40C_1v60.

Model away from the transistors at ss_cold and ff_hot
-----------------------------------------------------
With the ring's n switches widened (CI of commit 758ea69), the model agrees with the transistors within 1.96 ps at tt, where the row is judged, but within 2.62 ps at ss_cold (mean -0.37 ps) and 3.00 ps at ff_hot, both over the 2 ps budget of the design. At ff_hot the model sits above the transistors by 1.99 to 3.00 ps at every phase, a mean of +2.52 ps, so the difference is an offset common to the 16 conversions rather than a phase-dependent error. Before the change the same figures were 3.66 ps at ss_cold and 1.37 ps at ff_hot (CI of commit 81d58c3). The block runs at ff_hot fit the phase step within 0.09 ps at the switch to slow and 0.36 ps at the switch back, so the step fit is not where the offset comes from. The conversion and the edge that carry it were not traced in that revision, and the model was not changed.

Traced later at ff_hot (commit e051722, ``signoff sim`` of a copy of the sweep bench restricted to phases 0, 5, 10 and 15, not kept): the model and the transistors count alike up to cycle 7 or 8 and part after it, with the model 2.22 to 3.00 ps above. Read from the saved ring clock and ``fast`` of each conversion as the block runs are read, the ring's phase at the Start is -0.14490 periods in the conversions against -0.14567 in the block runs, 1.0 ps of fast running ahead, and each switch to slow steps the phase 0.35 to 1.06 ps of fast running further than the block runs' fit, at every cycle of all four conversions; each switch back steps 0.0 to 0.2 ps further with the flags rising and 0.4 to 0.8 ps with them falling. Weighed as the decoding weighs each cycle, these make about 2.6 ps, the offset seen. The same copy with a 5 ps largest step in place of 10 ps, phases 0 and 5 with their own block runs and held ring, put the model 0.84 ps above the transistors at both phases (against 2.36 and 3.00 ps), and moved f_H from 756.96 to 759.37 MHz. At ff_hot a stage transit takes about 44 ps, so the 10 ps step is coarse there, and most of the offset is the simulator's error, which differs between the block runs and the conversions. The sweep keeps 10 ps, because the model row is judged at tt and CI's time would not hold a halved step at every corner.

Jitter bench timed out waiting for a core
------------------------------------------
In the CI run of commit 81d58c3 the jitter bench gave no figure at tt and ss_cold: each of its two runs takes about a minute, but the noise run waited for one of the machine's cores behind the three sweeps' conversions, which now take about a fifth longer with the timing path as transistors, and the bench's 30 minutes ran out. The stretch row was reported as not measured. Its time-out is now 120 minutes, as the sweep's, and the runs themselves are unchanged.

CI timed out beside another CI
------------------------------
A CI run of commit e648b84 was started together with a CI run of commit 24adea3, to compare their wall times, while sizing runs of the ring took further cores. With 8 cores shared three ways, the sweep at tt passed its 120-minute time-out and the macro its 90 minutes, and that run ended SIGNOFF FAIL with those rows unmeasured. Nothing in the design was wrong. The two CI runs were then made alone, one after the other (commit 758ea69 in 3,716 s, commit 24adea3 in 2,824 s), so their ratio is of runs that were not started together.

Fault patches broken by the layout script
-----------------------------------------
When the layout script began to read its widths from the schematic, two planted faults no longer applied: the half-width fast branch patched the widths typed into the script, and the release by run alone patched lines that had moved. ``git apply --check`` found both before CI. The half-width fault now changes the schematic alone, which the script draws from, and the other patch was made again against the new script; both are caught in CI of commit 758ea69.

Switch-step deck ran for seconds of simulated time
--------------------------------------------------
The first switch-step runs passed the run's end to ``tran`` as a number in nanoseconds without its unit, so each run was asked for 59 s of simulated time and never ended. The deck now keeps the end in seconds.

Block-run decks keep a failed measure's old value
-------------------------------------------------
``benches/transit.sp`` and ``benches/switch_step.sp`` compute their figures in ngspice's control language, and a ``meas`` that finds no crossing keeps the value of the one before, so a missing edge would pass unnoticed into a speed-up or a step. A first guard cleared each vector with ``let`` before its ``meas``, and every figure read zero; that guard was not kept and its cause was not found. The second, written the same way, first tested the vectors with ``<`` inside a ``let`` line, which ngspice takes as reading input from a file ("0): No such file or directory"), so the test was lost. Each measured vector is now set to -1 before its ``meas`` and tested with ``lt``, and a run with a missing edge stops with an error that names the edge. ``tests/test_ring_step_decks.py`` runs both decks on an ideal ring (``tests/cases/ideal_ring.spice``): transits of a resistor ratio of 2.0 rising and 2.5 falling read 1.995 and 2.505 (split 25.6%), the same ratios the other way round read a split of -20%, a half that never starts and a ring that stops when slow both end the run with their error, and a switch that changes the ring's whole time scale, an instant change of frequency, gives the same step within 0.17 ps at all eight switch times with the slow ring twice as slow and within 0.49 ps with it three times as slow, where the step doubles.

Ideal ring's hard switch placed on the time grid
------------------------------------------------
The first ideal ring for the switch-step deck's test chose each node's resistor by a hard test of ``fast`` against half supply. With all four resistors scaled together the switch should change only the ring's time scale, so the step should be the same wherever it lands, but the deck read a sawtooth of 9 ps over each pair of transits (step 159.4 to 168.4 ps). ngspice places no time point at the crossing of a behavioural source's test, so the switch took effect at the next time point, up to the 10 ps largest step later, and the step followed the grid. With the conductance moving smoothly with ``fast`` over its edge, the eight steps agree within 0.17 ps, so the deck's own floor at the 10 ps step is well under the 4.9 ps it measures on the ring (5.0 ps with a 2 ps largest step), whose switches are transistors on a fast line with edges of some 100 ps.

Logic die at 70% utilization missed setup at the slow library
-------------------------------------------------------------
To bring the macro's area estimate under its 10,000 um2 budget, the flow was run with a starting utilization of 70% in place of 60% (``signoff sim signoff/kaoringstamp.toml flow --corner tt``). The die fell from 68.0 x 68.0 to 63.1 x 63.1 um (3,982 um2), which would put the estimate at about 9,800 um2, but the cells ended at 90% of the core and setup at ss_n40C_1v60 missed by 0.364 ns, against 0.064 ns of slack at 60%, with hold and the fast library met and no route violation. The flow stays at 60%, and the estimate over budget stands in the datasheet.

One conversion stopped on a vector it had not saved
---------------------------------------------------
``make conversion`` failed on a clean clone of commit 751d669 after its three runs, with "no such vector xtop.ref_clk". The sweep's control block had begun to write the clock buffers' outputs and ``fast`` for the first switches' latencies, and the sweep saved them, but the one-conversion script built its deck from the same control block without those saves. CI never runs that script, so nothing caught it. The script now saves what the sweep saves, and building any macro deck stops at once with the vectors' names when its control block writes one that the deck does not save.

Tap implant flush with the row ends
-----------------------------------
Each cell drew its tap strips' implant exactly as long as the tap, so at the two ends of the ring's row, and at both ends of the release and driver blocks, the tap met the edge of its nsdm or psdm with no enclosure, where nsd.5a and psd.5a ask 0.125 um. The kit's KLayout deck on this machine has no such rule and Magic's only checks butted junctions, so signoff's DRC passed. The implant of every tap strip now runs 0.125 um past the cell's sides, the extracted netlist is unchanged byte for byte, and ``layout/implant_check.py`` checks the enclosure in ``make layout``.
