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
