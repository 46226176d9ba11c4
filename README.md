# kaoringstamp

kaoringstamp is the time interpolator of one channel of a time-of-flight PET readout chip, on SKY130 at 1.8 V. It measures the time from a Start edge of the discriminator to an edge of the 100 MHz reference clock, to a few picoseconds after calibration. Two such interpolators and the chip's 16-bit main counter form a Nutt converter, in which the channels' common offset cancels.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), tells you how to integrate, read and calibrate the macro, with its performance over corners, its sensitivity to supply and temperature, and its area.

The interpolator is cyclic, after section 4.1.3 of Keränen's thesis "High precision time-to-digital converters for applications requiring a wide measurement range" (University of Oulu, 2016). A switched-frequency ring oscillator amplifies the time residue, and the ring and reference counters quantize it in turn. The ring is pseudo-differential, starts from a frozen phase on the Start edge, and runs at f_H or f_L, whose ratio is about 2.21 at tt (sweep calibration). A switch in series with a parallel branch of each inverter sets the frequency.

```
             +----------+ start_fast, run  +-----------+ tap  +----------+ ring_clk
 start ----->| start_rx |----------------->|  sro_ring |----->| ring_buf |-----------+
             +----------+                  |  15 stages|----->| (dummy)  |           |
               ^ clear   start_level       +-----------+ tapb +----------+           |
               |          |                     ^ fast                               v
               |          |                     |                         +------------------+
               |          +---------------------)------------------------>|                  |--> count_ring[5:0]
               +--------------------------------)-------------------------|    conv_ctrl     |--> count_ref[2:0]
                                                +-------------------------|  (SystemVerilog) |--> count_valid, done
             +----------+ ref_clk                                         |                  |
 clk_ref --->| ref_buf  |---------------------------------------------- ->|                  |
             +----------+                               rst_n, test ----->|                  |
                                                                          +------------------+
                                                                                | div
                                                                          +----------+
                                                                          | div_drv  |--> div_out
                                                                          +----------+
```

## Operation

While the macro is idle the ring is held with every node at a rail, and `fast` is high. A Start edge releases the ring at once through the receiver's fast output, and sets the run latch that keeps it running. The ring runs at f_H until the reference edge R_0 chosen by the reference-side synchronizer, then at f_L until the ring edge E_0 chosen by the ring-side synchronizer, then at f_H until R_1, and so on. Cycle i ends at R_(i+1) and reports the ring edges after E_(i-1) up to E_i as N_ro(i) (counted from Start for i = 0), and the reference edges after R_i up to R_(i+1) as N_ref(i). Ten cycles make a conversion, after which the macro re-arms within three reference periods.

With times in reference periods, beta1 = f_L/f_H and beta2 = f_ref/f_H, the Start time before R_0 is

    dt_start = sum over i = 0..8 of beta1^i * (beta2 * N_ro(i) - beta1 * N_ref(i))
             + beta1^9 * (beta2 * N_ro(9) - beta1 * r)

where the last ring residue r is taken at the middle of its interval, r = beta2/beta1. The decoding step is beta1^10 T_L, 1.34 ps at tt with the sweep's calibration (f_H 597.2 MHz, f_L 270.4 MHz, CI of 758ea69), and larger at ss_cold, where the ring is slower and its ratio lower (see the datasheet). The chip's main counter finds R_0 by counting the sum of the ten reference counts back from done. `kaoringstamp/decode.py` implements the decoding.

Each hand-over between the clock domains passes two flip-flops of the receiving domain, the first on the opposite edge. The ring side sees the reference flag half a reference period late, so that every E_i comes from a ring that has settled at f_L. `fast` is the XNOR of the two domain flags, and it leaves the logic through one named kit cell, a sky130_fd_sc_hd__buf_4 (`u_fast_driver`), which drives the ring's fast-line drivers. The ring counter runs free from the release, and two snapshots of it, frozen at E_i by flag_ring, carry the count to the reference side, which subtracts the snapshot before. All these delays are fixed and move only the offset.

For calibration, TEST puts the macro in test mode. A Start edge then starts the ring, the level of the Start pin holds it fast (high) or slow (low), and the ring divided by 16 appears on `div_out`. The tester measures both divided frequencies and forms beta1 and beta2.

The ring is drawn by `layout/sro_ring.py`, a klayout.db script: 15 identical stages in one orientation, interleaved along one row (7, 8, 6, 9, ..., 14, 0) so that every ring node carries the same wiring, with a dummy stage at each end, the release gate on stage 0 and the fast-line drivers in the middle. It measures 216.8 x 19.3 um, 4,174 um2 (DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched, `signoff run signoff/sro_ring.toml`). The kit's KLayout deck on this machine holds no rule for the implant's 0.125 um enclosure of diffusion and tap (nsd.5a, psd.5a), so `make layout` checks it with `layout/implant_check.py` and stops on a short edge. The drawn ring has none.

The script takes every device width from `spice/sro_ring.spice`: the stage sizes from the defaults of `sro_stage`, the other widths as written. It stops with an error where a device, a default or a readable width is missing, so the drawing can never differ from the schematic. A width is split into equal fingers on the 5 nm grid, so choose widths that divide into few of them (18 um makes 6 p fingers, 18.5 um makes 10) to keep the stage pitch down. Each fast line is 1 um wide, and is widened away from the ring's centre, 0.1 um at a time, where its RC bound would otherwise exceed 2 ps.

![sro_ring layout](doc/sro_ring_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| start | in | Start edge from the discriminator, rising, at least 1 ns high. Drive it through at most 1 kOhm with an edge of 100 ps or faster, as the first-edge figures assume. A sky130_fd_sc_hd__buf_4 is too weak, and the first edge then fails its 200 ps row at ss_cold (see the datasheet). |
| clk_ref | in | 100 MHz reference clock |
| rst_n | in | asynchronous reset, low active |
| test | in | test mode: ring held fast or slow by the Start level, divided onto div_out |
| count_ring[5:0] | out | ring count N_ro(i), valid with count_valid |
| count_ref[2:0] | out | reference count N_ref(i) |
| count_valid | out | one clk_ref period per cycle, ten per conversion |
| done | out | one clk_ref period, with the tenth count_valid |
| div_out | out | ring clock divided by 16 in test mode, low otherwise |
| vdd, vss | supply | 1.8 V |

All outputs but div_out change on rising clk_ref. A Start that arrives during a conversion or before the macro has re-armed is ignored, and so is a Start that is still high at re-arm, until it falls and rises again.

## Results

The results table holds signoff's figures of one CI run (`.ci/run` on a clean clone with an empty HOME), which the line above the table names, and `make results` writes it (see Quick start). sro_ring is simulated from its extracted layout in every bench; start_rx, ref_buf, ring_buf and div_drv from their schematics, with junction areas and estimated wire loads. The sweep runs the logic in its digital view with the timing path to `fast` as transistors, and the macro bench all of it as sky130_fd_sc_hd transistors. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -30 C), ff_hot (1.98 V, 85 C). The CI run of commit 758ea69, alone on a machine with 8 cores, took 3,716 s of wall time, of which `signoff run signoff/kaoringstamp.toml` took 3,623 s and 23,712 CPU seconds with its tools (22,166 s of it ngspice in the command benches), and `signoff run signoff/sro_ring.toml` 36 s. On the same machine, each run alone and one after the other (runs started together timed out, see the failure notes), CI of the landed commit 24adea3 took 2,824 s, so this revision's CI takes 1.32 times as long, with the timing path as transistors in every conversion and the wider ring. CI of commit c6269c7, which adds the block-run decks' tests and the records, ran alone on another machine with 8 cores in 4,078 s, of which the kaoringstamp sign-off took 3,945 s and 26,238 CPU seconds with its tools (24,471 s of it ngspice in the command benches, against 22,166 s for the same benches before), and every figure of the table above came out as in CI of 758ea69. CI of commit 24adea3 was not run on that machine, so the ratio there was not measured.

<!-- results_table begin: results -->

Written by `scripts/results_table.py` from signoff's values and verdicts of CI on a clean clone of commit c6269c7. A dash marks a corner at which the row is not judged.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Status | Bench, view |
|---|---|---|---|---|---|---|
| Error over 16 Start phases, rms | 12 ps (stretch 6 ps) | 0.40 ps | 1.04 ps | 0.28 ps | met | sweep, extracted ring, digital logic |
| Error over 16 Start phases, peak | 30 ps | 0.74 ps | 2.51 ps | 0.55 ps | met | sweep, extracted ring, digital logic |
| Conversions giving ten cycles and done | at least 16 | 16 | 16 | 16 | met | sweep, extracted ring, digital logic |
| Ten-cycle conversion, Start to done | 400 ns at ss_cold | – | 215.7 ns | – | met | sweep, extracted ring, digital logic |
| Ratio f_H / f_L | 2.05 to 2.6 | 2.208 | 2.141 | 2.334 | met | ring, extracted |
| Ratio, 30 fixed-seed mismatch samples | 2.05 to 2.6 | 2.198 to 2.229 | – | – | met | ring, extracted |
| Ratio, the ring alone (ring_core) | 2.05 to 2.6 | 2.208 | 2.141 | 2.334 | met | ring_core, extracted |
| First ring edge after Start | 200 ps | 103.5 ps | 181.4 ps | 65.5 ps | met | ring, extracted |
| Interval of two conversions, error (main function) | +-30 ps at tt | -0.97 ps | – | – | met | macro, extracted ring, transistor logic |
| Supply current, conversions at 1 MHz | 1.2 mA at tt | 0.382 mA | – | – | met | macro, extracted ring, transistor logic |
| Accumulated ring jitter, estimate from .noise | 5 ps, stretch | 2.93 ps | 3.26 ps | 3.92 ps | stretch met | jitter, schematic stage with extracted wiring |
| Model against transistors, largest of 16 phases | 3 ps at tt | 1.96 ps | – | – | met | sweep, model against extracted ring and digital logic |
| Interval after a first Start held over re-arm, error | +-30 ps at tt | -0.97 ps | – | – | met | macro, extracted ring, transistor logic |
| Ring edges from re-arm to the second Start, first Start held over re-arm | 0 at tt | 0 | – | – | met | macro, extracted ring, transistor logic |
| Ring edges after re-arm, second Start rising during the conversion and falling after re-arm | 0 | 0 | 0 | 0 | met | sweep, extracted ring, digital logic |
| Logic bench, failed checks / checks made | 0 / at least 1,000 | 0 / 101,728 | – | – | met | logic, model around the RTL in Icarus |
| Unknown output bits after reset | 0 | 0 | – | – | met | logic, RTL in Icarus |
| Routing violations of the logic | 0 | 0 | – | – | met | flow, stock OpenROAD flow on sky130hd |
| Setup / hold slack, slow Liberty corner, 5% derate | at least 0 ns | 0.064 / 0.081 ns | – | – | met | flow, routed logic, the corner's own ring period |
| Setup / hold slack, fast Liberty corner, 5% derate | at least 0 ns | 0.501 / 0.104 ns | – | – | met | flow, routed logic, the corner's own ring period |

<!-- results_table end: results -->

The macro bench simulates the logic's kit cells from the kit's schematic netlists, with estimated junctions and no wiring, so a chip draws more supply current than the table's figure.

The flow bench routes conv_ctrl on a die of 4,624 um2, with 3,070 um2 of cells at 75% of the core after the clock tree and timing repair, from a placement at 60% utilization (CI of 758ea69).

The ring's phase step at each switch from f_H to f_L depends on where the switch lands within a pair of stage transits, which calibration cannot see (design review, D7). It came from rising and falling transits that sped up unequally from slow to fast (D11). Each fast branch's n switch is now 6.5 times its driver, and the two kinds of transit speed up within 3.8% of each other at tt, ss_cold, ff_hot, sf and fs (`make transit`), so the settled slow edges at ss_cold move by 4.9 ps as the switch moves, where they moved by 19.2 ps before (`make switch-step`).

In CI of 758ea69 the ring ran at f_H 597 MHz and f_L 270 MHz at tt (sweep calibration), and the mismatch samples put the first edge between 102.4 and 104.5 ps. The drawn ring measures 4,174 um2, and Magic's extraction gives it 1,015 fF of wiring in all, 14.3 to 15.2 fF on each ring node. DRC is clean in both of signoff's decks and LVS matches (`signoff run signoff/sro_ring.toml`, SIGNOFF PASS). Its three planted faults are caught: the fast branch at half width fails the ratio row (1.60 to 1.67), the starting stage released by run alone fails the first-edge row (no edge within 1 ns at ss_cold), and one stage's switch gates left off fast_line fail LVS.

The model row is met at tt, where every phase agrees with the transistors within 1.96 ps (CI of 758ea69). The sweep prints the model's deviation and the conversion time at every corner, but the specification judges each at one corner only: at ss_cold the model is 2.62 ps from the transistors at its worst phase (mean -0.37 ps), and at ff_hot 3.00 ps (mean +2.52 ps, an offset common to all 16 phases within 0.5 ps), both over the 2 ps budget of the design. At ff_hot most of it is the simulator's error at the 10 ps largest step: two phases run at 5 ps put the model 0.84 ps from the transistors (design failures, "Model away from the transistors at ss_cold and ff_hot").

The project adds three rows of its own for a Start that is high at re-arm. The macro pair's first Start is held over re-arm, and its Nutt interval (rearm_interval) and the ring edges from re-arm to the second Start (rearm_idle_edges) are judged at tt. Sweep phase 2 takes a second Start that rises during the conversion and falls after re-arm, after which no ring edge may follow re-arm at any corner (span_idle_edges).

Records outside CI follow. All but the ladder were run on this revision's circuit, the ring with its widened n switches (the logic corners, INL, Nutt, calibration, sensitivity and crossing records on commit e051722). The ladder was run with the timing path as transistors, on the ring before its n switches were widened, and has not been run again.

| Record | Figures | Run |
|---|---|---|
| Macro with the logic as transistors at ss_cold | interval error +0.92 ps, supply 0.239 mA, 0 idle edges | `make logic-corners`, extracted ring, commit e051722 |
| Macro with the logic as transistors at ff_hot | interval error -5.39 ps, supply 0.549 mA, 0 idle edges | `make logic-corners`, extracted ring, commit e051722 |
| Sweep at tt with each fast line as an RC ladder (14.1 and 12.2 Ohm) | 0.92 ps rms, 1.73 ps peak, 16 conversions, against 0.94 and 1.72 ps with each line as one node in CI of 81d58c3, both on the ring before its n switches were widened | `make ladder`, extracted ring, digital logic with its timing path as transistors |
| INL of the model over 1,000 Start phases, rms / peak | tt 0.48 / 1.50 ps, ss_cold 1.26 / 3.37 ps, ff_hot 0.29 / 0.75 ps; before the n switches were widened 0.82 / 1.96, 3.65 / 8.30 and 0.20 / 0.54 ps | `make inl`, model, commit e051722 |
| Single-shot precision of a Nutt interval from ring noise, calibration and the model's INL, 10 ns to 655 us | tt 1.05 to 1.22 ps, ss_cold 1.57 to 2.20 ps, ff_hot 1.01 to 1.22 ps | `make nutt`, model, commit e051722 |
| Calibration gate for beta2 within 2e-4 | tt 150 us, ss_cold 220 us, ff_hot 120 us | `make calibration`, model, commit e051722 |
| Decoded offset against supply and temperature at tt, one conversion | +1.99 ps/mV and -1.00 ps/C calibrated at each setting; -24.6 ps/mV and +9.87 ps/C with the calibration held at 1.8 V, 27 C | `make sensitivity`, extracted ring, commit e051722 |
| Ring clock at the flow's Liberty corners | f_H 388.99 and f_L 182.14 MHz at ss, 1.60 V, -40 C, ring_clk's high and low times at most 125.6 ps apart; 801.33 and 353.01 MHz at ff, 1.95 V, -40 C, 17.1 ps apart; f_H 406.57 MHz at ss, 1.60 V, 100 C | `make timing-corners`, extracted ring |
| Stage transits held fast and held slow, speed-up of rising and falling transits | tt 2.174 / 2.242 (3.1% apart), ss_cold 2.136 / 2.145 (0.5%), ff_hot 2.334 / 2.333 (0.0%), sf 2.187 / 2.226 (1.8%), fs 2.165 / 2.248 (3.8%); before the n switches were widened 13.3, 9.4, 10.1, 12.2 and 13.3% | `make transit`, extracted ring |
| Settled slow edges against where a switch to slow lands, peak to peak over 1.4 ripple periods | 4.9 ps at ss_cold, 19.2 ps before the n switches were widened; 5.0 ps with a 2 ps largest step in place of 10 ps | `make switch-step`, extracted ring; the 2 ps run on a copy of its deck, commit e051722 |
| Crossings of the supply and temperature ranges, and sf and fs | every block works and every row of the specification is met at every crossing run; first edge at most 158.9 ps, ratio 2.166 to 2.284, sweep at most 0.62 ps rms and 1.31 ps peak, jitter at most 4.69 ps (ff_hot_low); details in `doc/crossed_corners.rst` | `make crossed`, extracted ring, commit e051722 |

Open items stand in `signoff/pending`.

## Quick start

The project needs the machine's tools: ngspice 45 with XSPICE, Yosys with read_slang, KLayout's Python module, Magic and Netgen, the sky130A kit under `$PDK_ROOT`, Python 3.11 with NumPy, and the sign-off command `signoff`, which also extracts the drawn ring. Two commands set up, build and run:

    make conversion    # builds the logic views, draws and extracts the ring, and simulates one conversion at typical
    make test          # unit tests of the decoding, measurements, block-run decks, converters, extraction merge and runner

`make signoff` runs `signoff run` on `signoff/kaoringstamp.toml` and `signoff/sro_ring.toml`, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. Items not yet met or built stand in `signoff/pending`, and a run with open items ends with `SIGNOFF OPEN`. CI (`.ci/run`) builds everything, runs the tests and both sign-offs, and prints the pending list, each bench's time, the ngspice CPU of the command benches and the wall time.

After a full sign-off, `make results RUN="CI on a clean clone of commit abc1234"` writes the results tables of this README and of the datasheet from `spec/values.csv` and `report.json` in `build/signoff/kaoringstamp/` and `build/signoff/sro_ring/`, naming the run as RUN gives it. The figures come from values.csv, and each line's status is the verdict of signoff's spec check in report.json. It changes only the lines between each table's marker comments, and it stops without writing anything if a row, a corner or a mismatch sample is missing, a value cannot be read, or the report gives a row no verdict or one it does not know. The wording of each line is in `scripts/results_table.toml`, and its limits come from the configurations.

Longer runs are make targets outside CI, and their results are recorded above: `make logic-corners` (the macro with the logic as transistors at ss_cold and ff_hot), `make ladder` (the sweep with the fast lines as RC ladders), `make crossed` (each block's shortest bench at the crossings of the specification's ranges, in `doc/crossed_corners.rst`), `make inl`, `make nutt` and `make calibration` (the model's records at the three corners, each with its picture), `make sensitivity` (one conversion at two supplies and two temperatures), `make timing-corners` (the ring clock at the flow's Liberty corners, for the SDC), `make transit` (a stage's rising and falling transits held fast and held slow, and their speed-ups, at tt, ss_cold, ff_hot, sf and fs), `make switch-step` (the ring's phase step against where a switch to slow lands, at ss_cold) and `make layout-png` and `make plots` (the pictures).

## Model, logic bench and flow

The real-number model (`model/`) runs the unchanged RTL in Icarus around SystemVerilog models of the receiver and the ring. The ring is a phase that advances at f_H or f_L as `fast` says, and each switch adds the ring's phase step as a function of where it lands within a pair of stage transits, a mean and two harmonics. Each switch reaches the ring a latency after the clock buffer's edge that caused it, one for each side and each direction of the flag that moved, because the flip-flop's two edges and the XOR's two arcs differ by tens of picoseconds. The sweep bench takes every parameter from runs of the same corner: f_H and f_L from its held-ring calibration, and the rest from four ring block runs of the extracted ring with the receiver, buffers and the logic's timing path as kit cells, loaded as the top level loads them (the phase at the Start pin, ref_buf's delays, the four latencies of the path, the duty of ring_clk, and 16 round trips fast, slow and fast, switched by the path's own flip-flops and spread over a pair of stage transits). It then runs the model at the transistors' own 16 Start phases and prints the largest difference of the decoded times.

The logic bench (`model/logic_tb.sv`) runs 716 conversions of the model, at random Start phases and at the awkward moments (a Start while busy, at re-arm and held over re-arm, TEST and reset in mid-conversion, a stalled ring, the divider in test mode), and checks every count against the ring edges it saw, both hand-overs' residue windows, and that `fast` rises only at a rising ring edge. The reset test runs conv_ctrl alone in Icarus. The flow bench runs the kit's stock OpenROAD flow on conv_ctrl for sky130hd with `flow/config.mk` and `flow/constraint.sdc`, placed at 60% utilization, and times the routed design on its own at the kit's slowest and fastest libraries, ss_n40C_1v60 and ff_n40C_1v95, with a 5% derate. Each corner takes its ring clock from `make timing-corners` at that library's process, supply and temperature: a period of 1/(1.1 f_H), and an uncertainty of half the largest difference between ring_clk's high and low times plus the spread of its periods. The SDC writes out each exception with its reason. The half-cycle hand-over into flag_ring is held to half the slow period, because it carries a new value only while the ring runs slow, and every other ring path keeps the fast period. Each crossing between the clocks has a max delay without clock latency and no hold check: the snapshots' read, the two synchronizer inputs and the release of the ring-domain reset. The bench checks in the timing report that each exception's worst path runs between its registers under its max delay, and that every path between the clocks is under one. The flow's own LVS is not used; signoff's checks stand instead.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: sro_ring, start_rx, ref_buf, ring_buf, div_drv, the top level kaoringstamp, and the digital view of conv_ctrl |
| layout/ | the ring's klayout.db script, its implant enclosure check, its picture script, and the configuration that extracts it for the build |
| model/ | the real-number model of the analog blocks around the RTL, and its testbenches: the sweep's, the logic bench, the reset test, calibration and Nutt |
| flow/ | configuration, SDC and scripts for the stock OpenROAD flow on conv_ctrl |
| rtl/ | conv_ctrl in SystemVerilog |
| benches/ | the ring and ring_core decks, the ring clock deck of the flow's corners, the sweep, macro, jitter, logic and flow command benches, the model's records, and the configurations of the runs outside CI |
| kaoringstamp/ | decoding, waveform measurement, supply charge, jitter estimate, deck building, Liberty delays, pin loads, finger merging, fast-line ladders, the parallel runner, the Yosys-to-SPICE converter, the cut of the timing path to `fast`, the model's block runs and Icarus runs, the records' arithmetic, and the offset sensitivity |
| scripts/ | synthesis onto sky130_fd_sc_hd, the one-conversion run, and the writer of the results tables with its description |
| signoff/ | both configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossed corners, and the pictures |
| tests/ | unit tests, their own inputs in tests/cases, values that signoff wrote in tests/fixtures, and the planted faults in tests/faults |

conv_ctrl is simulated in two views built by `make` from the same source. The macro bench runs the Yosys netlist on sky130_fd_sc_hd cells as transistors. The sweep bench runs the digital view: the RTL synthesized by Yosys onto generic gates and flip-flops (`scripts/synth_gates.tcl`), simulated by XSPICE's own digital models (`kaoringstamp/xspice_logic.py`), except for the timing path to `fast`. XSPICE's analog-to-digital bridge sees a crossing only at an accepted time point, so a switch made in the digital view would land up to one 10 ps time step late at random. The cells from the clock buffers' outputs to the ring's `fast` input (the dfrtp_1 flip-flops that hold flag_ref and flag_ring, the xor2_1, the o21ai_0 with the nand2_1 on its input, and the named buf_4) are therefore cut from the kit-cell netlist (`kaoringstamp/timing_path.py`) and run as transistors, clocked straight from ref_buf and ring_buf. The digital gates keep their own copies of both flags for the counters and the state, and drive the path's data, reset and test inputs through bridges, which settle half a period or more before the clocks. The other input loads and output stages are a few kit transistors sized from the kit-cell netlist (`kaoringstamp/pin_loads.py`), and the other outputs' delays come from the kit's Liberty at the corner (`kaoringstamp/liberty.py`). The kit's cell netlists carry no junction areas, so a build step copies them with estimated junctions (`kaoringstamp/kit_cells.py`).

Every bench simulates the drawn ring as extracted. Magic's extraction, run through `signoff extract`, holds every finger and tied-off dummy as a device of its own (983 transistors), so `kaoringstamp/merge_fingers.py` merges parallel fingers into one instance with m and drops the dummies, back to the schematic's 312 transistors with all of Magic's capacitors. Both configurations sign off on that netlist (`extracted`), which signoff matches against the schematic.
