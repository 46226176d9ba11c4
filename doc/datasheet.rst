kaoringstamp datasheet
======================

kaoringstamp is the time interpolator of one channel of a time-of-flight PET readout chip, on SKY130 at 1.8 V. It measures the time from a Start edge, which the channel's discriminator gives, to the rising edge of the 100 MHz reference clock that follows it by 0.5 to 1.5 periods, to a few picoseconds. Two such channels and the chip's 16-bit main counter form a Nutt converter: you subtract the two channels' decoded times and add the main counter's count of reference periods between them, and the offset that both channels share cancels.

The interpolator is cyclic, after section 4.1.3 of Keränen's thesis "High precision time-to-digital converters for applications requiring a wide measurement range" (University of Oulu, 2016). A ring oscillator starts from a frozen phase on the Start edge and runs at one of two frequencies, f_H or f_L, whose ratio is about 2.21 at tt (sweep calibration). It runs fast until a reference edge, slow until a ring edge, fast again until a reference edge, and so on. Each slow stretch amplifies the time left over from the last count by f_H/f_L, and the ring and reference counters quantize it in turn. Ten such cycles make a conversion, about 215 ns long, and the last step of the decoding is 1.34 ps at tt.

Every figure below names the run that made it and says whether it comes from the model, from the schematic or from the extracted layout. The ring (sro_ring) is simulated from its extracted layout in every transistor bench. The receiver, buffers and divider driver are simulated from their schematics, with estimated wiring. The logic runs either as its synthesized kit cells in transistors (macro bench) or in its digital view with the kit's Liberty delays (sweep bench).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - start
     - in
     - Start edge from the discriminator, rising, at least 1 ns high. Drive it through at most 1 kOhm with an edge of 100 ps or faster (see Driving the Start pin). Ignored while a conversion runs and until the macro has re-armed; a Start that is still high at re-arm is ignored until it falls and rises again.
   * - clk_ref
     - in
     - 100 MHz reference clock, the chip's main counter clock.
   * - rst_n
     - in
     - Asynchronous reset, low active, released through a two-stage synchronizer.
   * - test
     - in
     - Test mode for calibration: the ring runs fast while start is high and slow while it is low, divided by 16 onto div_out.
   * - count_ring[5:0]
     - out
     - Ring count N_ro(i) of cycle i, valid with count_valid.
   * - count_ref[2:0]
     - out
     - Reference count N_ref(i) of cycle i, valid with count_valid.
   * - count_valid
     - out
     - High for one clk_ref period at the end of each cycle, ten times a conversion.
   * - done
     - out
     - High for one clk_ref period with the tenth count_valid.
   * - div_out
     - out
     - Ring clock divided by 16 in test mode, low otherwise. Drives up to 0.5 pF.
   * - vdd, vss
     - supply
     - 1.8 V, 1.62 to 1.98 V.

All outputs but div_out change on the rising edge of clk_ref. Register them on the falling edge, or on the next rising edge with the hold margin of your clock tree.

Driving the Start pin
---------------------

The first-edge figures assume a Start source with a 100 ps edge through 1 kOhm, as in the ring bench. The pin carries start_rx's pass gate and, through it, start_fast and the ring's release gate, so its rising edge draws as much charge as 83 fF charged to the supply at tt, and 80 fF at ss_cold. A weaker source slows the pin's edge and delays the first ring edge. Copies of the ring bench with the Start source changed, each with a 60 ps edge at the buffer's input and the buffer on its own supply at the corner's voltage, gave these first edges at ss_cold (extracted ring, commit 751d669):

.. list-table::
   :header-rows: 1

   * - Start source
     - Pin edge, 20 to 80%
     - First ring edge (limit 200 ps)
   * - 100 ps edge through 1 kOhm
     - 92 ps
     - 181.4 ps
   * - sky130_fd_sc_hd__buf_8
     - 136 ps
     - 199.2 ps
   * - sky130_fd_sc_hd__buf_4
     - 282 ps
     - 230.8 ps

A sky130_fd_sc_hd__buf_4 is too weak, and a buf_8 leaves no margin. Rerun at half the time step (5 ps), the three first edges moved by at most 0.2 ps. Only ss_cold was run with the buffers.

Timing
------

::

    start     __/~~~~~~~~\____________________________________________________
    clk_ref   ~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~ ... ~~\__/~~\__/~~\__
                         R_0         R_1         R_2             R_10
    ring       fast ----->|slow->|E_0 fast ----->|slow->|E_1  ...
    count_valid ______________________/~~\__________/~~\__ ... __/~~\________
    done        _______________________________________________ ... __/~~\________
                                     cycle 0     cycle 1         cycle 9

The receiver samples the Start on the falling edge of clk_ref, so R_0, the rising edge that ends the first fast stretch, comes 0.5 to 1.5 reference periods after the Start. Cycle i runs from R_i to R_(i+1) and takes two reference periods in normal operation, so done follows the Start by 20.5 to 21.5 periods (215 ns at every corner in the sweep bench). The macro re-arms within three reference periods after done.

Reading a conversion
--------------------

Collect the ten (count_ring, count_ref) pairs of a conversion, in order, from the ten count_valid pulses, and note the main counter's value C_done at the clk_ref edge at which done rose. A record with fewer than ten count_valid pulses, or without done, is an aborted conversion (a reset, TEST raised, or a ring that stopped answering) and must be discarded.

With times in reference periods, beta1 = f_L/f_H and beta2 = f_ref/f_H from calibration, the Start lies dt_start before R_0:

::

    dt_start = sum over i = 0..8 of beta1^i * (beta2 * N_ro(i) - beta1 * N_ref(i))
             + beta1^9 * (beta2 * N_ro(9) - beta2)

The last term takes the tenth ring residue at the middle of its slow period. The decoding step is beta1^9 * beta2 T_ref, 1.34 ps at tt with the sweep's calibration of CI of commit 758ea69 (beta1 0.4528, beta2 0.1675). It is larger at the slow corner, where the ring is slower and its ratio lower: 2.62 ps at ss_cold, from the ring bench's f_H of 404.7 MHz and ratio of 2.141 (extracted ring, commit 751d669). R_0 is the main counter's edge C_done less the sum of the ten reference counts, so the decoded time on the main counter's scale is

::

    t_decoded = (C_done - sum of N_ref(i)) * T_ref - dt_start * T_ref

t_decoded lies a fixed offset before the Start pin's edge, about 2.19 ns at tt (sweep bench, extracted ring), which the delays of the receiver, the ring's start, the switching path and the synchronizers make up. It is the same for both channels of a Nutt pair to within their matching, and it cancels in the interval t_decoded(2) - t_decoded(1). Do not use a single channel's t_decoded as an absolute time. The offset moves with supply and temperature (see below), so both conversions of one measurement must see the same supply.

Calibration
-----------

beta1 and beta2 come from the tester, once per part and condition:

1. Raise test. The macro enters test mode at the next rising clk_ref edges; div_out may give one runt pulse on entry and exit.
2. Give a rising Start and hold it high. The ring runs fast, and div_out carries f_H/16.
3. Count rising div_out edges against clk_ref over the gate time below, dropping the first divided period, and form f_H.
4. Take start low. The ring runs slow; count again for f_L.
5. Drop test, and form beta1 = f_L / f_H and beta2 = f_ref / f_H.

The gate time sets how well beta2 is known. Counting whole divided periods, a gate of T_gate leaves beta2 uncertain by about 16 / (f_H T_gate) from the count alone. The model of the tester's sequence (``make calibration``: the real-number model with the ring's phase noise, eight seeds and 37 gate times from 1 us to 1 ms, parameters from the sweep's ring block runs on the extracted ring) gives the shortest gate that holds beta2 within 2e-4 for every seed and within the one-count bound:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate for beta2 within 2e-4
     - Decoded change from the betas' error, worst seed / at the one-count bound
     - Next shorter gate, worst seed / at the bound
   * - tt
     - 150 us
     - 2.1 / 10.6 ps
     - 120 us, 7.5 / 13.3 ps
   * - ss_cold
     - 220 us
     - 4.4 / 12.0 ps
     - 180 us, 4.4 / 14.7 ps
   * - ff_hot
     - 120 us
     - 5.0 / 9.4 ps
     - 100 us, 0.1 / 11.3 ps

Use a gate of at least 250 us for each frequency. The decoded change is the largest difference over 100 Start phases between decoding with the measured and the true betas, its mean kept. Most of it is a constant of the channel, which does not cancel between two channels calibrated on their own. A gate near 1 ms brings the bound to about 1.4 ps; alternatively, start both channels from one Start edge once after calibration and subtract the interval that they report from later measurements. Phase noise adds nothing that matters over these gates.

Performance
-----------

The table below holds signoff's figures of one CI run (``.ci/run`` on a clean clone), which the line above the table names, at tt (1.8 V, 27 C), ss_cold (1.62 V, -30 C) and ff_hot (1.98 V, 85 C). Each row names its bench and view. ``make results`` writes the same table into the README.

.. results_table begin: performance

Written by ``scripts/results_table.py`` from signoff's values and verdicts of CI on a clean clone of commit c6269c7. A dash marks a corner at which the row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 28 14 10 10 10 10 18

   * - Row of the specification
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
     - Bench, view
   * - Error over 16 Start phases, rms
     - 12 ps (stretch 6 ps)
     - 0.40 ps
     - 1.04 ps
     - 0.28 ps
     - met
     - sweep, extracted ring, digital logic
   * - Error over 16 Start phases, peak
     - 30 ps
     - 0.74 ps
     - 2.51 ps
     - 0.55 ps
     - met
     - sweep, extracted ring, digital logic
   * - Conversions giving ten cycles and done
     - at least 16
     - 16
     - 16
     - 16
     - met
     - sweep, extracted ring, digital logic
   * - Ten-cycle conversion, Start to done
     - 400 ns at ss_cold
     - –
     - 215.7 ns
     - –
     - met
     - sweep, extracted ring, digital logic
   * - Ratio f_H / f_L
     - 2.05 to 2.6
     - 2.208
     - 2.141
     - 2.334
     - met
     - ring, extracted
   * - Ratio, 30 fixed-seed mismatch samples
     - 2.05 to 2.6
     - 2.198 to 2.229
     - –
     - –
     - met
     - ring, extracted
   * - Ratio, the ring alone (ring_core)
     - 2.05 to 2.6
     - 2.208
     - 2.141
     - 2.334
     - met
     - ring_core, extracted
   * - First ring edge after Start
     - 200 ps
     - 103.5 ps
     - 181.4 ps
     - 65.5 ps
     - met
     - ring, extracted
   * - Interval of two conversions, error (main function)
     - +-30 ps at tt
     - -0.97 ps
     - –
     - –
     - met
     - macro, extracted ring, transistor logic
   * - Supply current, conversions at 1 MHz
     - 1.2 mA at tt
     - 0.382 mA
     - –
     - –
     - met
     - macro, extracted ring, transistor logic
   * - Accumulated ring jitter, estimate from .noise
     - 5 ps, stretch
     - 2.93 ps
     - 3.26 ps
     - 3.92 ps
     - stretch met
     - jitter, schematic stage with extracted wiring
   * - Model against transistors, largest of 16 phases
     - 3 ps at tt
     - 1.96 ps
     - –
     - –
     - met
     - sweep, model against extracted ring and digital logic
   * - Interval after a first Start held over re-arm, error
     - +-30 ps at tt
     - -0.97 ps
     - –
     - –
     - met
     - macro, extracted ring, transistor logic
   * - Ring edges from re-arm to the second Start, first Start held over re-arm
     - 0 at tt
     - 0
     - –
     - –
     - met
     - macro, extracted ring, transistor logic
   * - Ring edges after re-arm, second Start rising during the conversion and falling after re-arm
     - 0
     - 0
     - 0
     - 0
     - met
     - sweep, extracted ring, digital logic
   * - Logic bench, failed checks / checks made
     - 0 / at least 1,000
     - 0 / 101,728
     - –
     - –
     - met
     - logic, model around the RTL in Icarus
   * - Unknown output bits after reset
     - 0
     - 0
     - –
     - –
     - met
     - logic, RTL in Icarus
   * - Routing violations of the logic
     - 0
     - 0
     - –
     - –
     - met
     - flow, stock OpenROAD flow on sky130hd
   * - Setup / hold slack, slow Liberty corner, 5% derate
     - at least 0 ns
     - 0.064 / 0.081 ns
     - –
     - –
     - met
     - flow, routed logic, the corner's own ring period
   * - Setup / hold slack, fast Liberty corner, 5% derate
     - at least 0 ns
     - 0.501 / 0.104 ns
     - –
     - –
     - met
     - flow, routed logic, the corner's own ring period

.. results_table end: performance

The supply currents here and in the records below come from the logic's kit cells simulated from the kit's schematic netlists, with estimated junctions and no wiring, so a chip draws more supply current than these figures.

In CI of commit 758ea69 the sweep's calibration at tt gave f_H 597.2 MHz and f_L 270.4 MHz (extracted ring). The records below come from runs outside CI, by the make targets named, on commit e051722, whose circuit is that of CI of commit 758ea69: the ring with its widened n switches, extracted, and the timing path to ``fast`` as transistors in every conversion.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Record
     - tt
     - ss_cold
     - ff_hot
     - Run, view
   * - INL over 1,000 Start phases, rms / peak
     - 0.48 / 1.50 ps
     - 1.26 / 3.37 ps
     - 0.29 / 0.75 ps
     - ``make inl``, model, commit e051722
   * - Nutt interval, single-shot precision from ring noise, calibration and the model's INL, 10 ns to 655 us
     - 1.05 to 1.22 ps
     - 1.57 to 2.20 ps
     - 1.01 to 1.22 ps
     - ``make nutt``, model, 200 pairs an interval, commit e051722
   * - Nutt interval error, logic as transistors (limit 30 ps)
     - in CI, above
     - +0.92 ps
     - -5.39 ps
     - ``make logic-corners``, extracted ring, commit e051722
   * - Supply current, conversions at 1 MHz, logic as transistors (limit 1.2 mA at tt)
     - in CI, above
     - 0.239 mA
     - 0.549 mA
     - ``make logic-corners``, extracted ring, commit e051722

Single-shot precision is given for a Nutt interval, two conversions. Its parts are the ring's phase noise, which the model carries as a random walk at each mode's rate from the jitter bench's .noise estimate and weighs as the decoding does (1.05 and 1.07 ps at tt, 1.57 and 1.74 ps at ss_cold and 1.11 and 1.01 ps at ff_hot at the shortest and the longest interval, where both Starts share a phase, so that INL cancels, in the ``make nutt`` record of commit e051722), and the transistors' deterministic error over the Start phase, 0.40, 1.04 and 0.28 ps rms a conversion at tt, ss_cold and ff_hot in the sweep of CI of commit 758ea69. Taken as a root sum of squares for two conversions, the single-shot precision is about 1.2 ps at tt, 2.3 ps at ss_cold and 1.2 ps at ff_hot. The jitter bench's figure in the table above counts the whole running time of a conversion at full weight, so it bounds the noise part from above. ngspice devices are silent in a transient, so every noise figure here is an estimate from .noise, with white noise at mid-swing only and no flicker noise.

The ring's phase step at each switch to slow depends a little on where the switch lands within a pair of stage transits, which calibration cannot see, and the model carries it. On the ring before its n switches were widened, rising and falling transits sped up unequally and the step moved the settled slow edges by 19.2 ps at ss_cold, which reached the sweep as a slow drift across the Start phases; now they move by 4.9 ps (``make switch-step``, design review D7 and D11).

Offset against supply and temperature
-------------------------------------

The decoded offset follows the supply and the temperature, because the receiver, the switching path and the ring's start all slow down with them. One conversion at phase 0 was run at 1.75, 1.80 and 1.85 V at 27 C, and at -30, 27 and 85 C at 1.80 V, typical process (``make sensitivity``, extracted ring, logic in its digital view with the timing path to ``fast`` as transistors, commit e051722):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Offset sensitivity at tt
     - Calibrated at each setting
     - Calibration held at 1.80 V, 27 C
   * - Supply
     - +1.99 ps/mV
     - -24.6 ps/mV
   * - Temperature
     - -1.00 ps/C
     - +9.87 ps/C

With calibration at each setting, only the offset moves, and it cancels in a Nutt interval as long as both conversions see the same supply and temperature. The second column is what a measurement sees when the supply or the temperature moves after calibration: the ring's frequency changes by about 0.1% per mV (f_H 568.5, 597.2 and 625.0 MHz at 1.75, 1.80 and 1.85 V), and the decoding weighs about 28 ns of ring running with the calibrated period. A supply difference between the two conversions of one measurement therefore moves the interval by about 25 ps per mV. To keep a measurement within the specification's 12 ps rms, with the converter's own single-shot precision (above) taking at most about 2.3 ps of it, the supply seen by the two conversions must differ by less than 0.5 mV rms at the macro's pins. Supply noise that both conversions see alike cancels. Recalibrate after a change of the supply's set point or of the temperature by more than a few degrees; a drift of 1 C after calibration moves a conversion by about 10 ps.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Part
     - Area
     - Source
   * - sro_ring
     - 4,174 um2
     - Drawn layout, 216.8 x 19.3 um (``layout/sro_ring.py``), DRC clean and LVS matched (``signoff run signoff/sro_ring.toml``), with no diffusion or tap short of its implant's 0.125 um enclosure (nsd.5a, psd.5a, ``layout/implant_check.py`` in ``make layout``)
   * - conv_ctrl
     - 4,624 um2
     - Stock OpenROAD flow on sky130hd (``flow`` bench): a 68.0 x 68.0 um die at 60% starting utilization, holding 3,089 um2 of cells
   * - start_rx, ref_buf, two ring_buf, div_drv
     - about 400 um2
     - Estimate from their schematics (about 110 um of transistor width), not drawn
   * - Macro
     - about 10,600 um2
     - Estimate: the ring as drawn, the logic's routed die, the other blocks, and 15% for wiring between them

The ring is over its budget of 3,500 um2, because its stages were widened for the 15 fF of wiring that the drawn row gives each node, and each fast branch's n switch was then widened from 6.5 to 13 um so that the ring's rising and falling transits speed up alike (design review, D11). The wider switches lengthened the stage pitch from 10.58 to 12.73 um and the ring from 3,470 to 4,174 um2, and they put the macro's estimate about 6% over the 10,000 um2 budget. A denser logic die, 63.1 x 63.1 um at 70% starting utilization, would bring the estimate to about 9,800 um2, but the routed logic then missed setup at ss_n40C_1v60 by 0.364 ns (``signoff sim signoff/kaoringstamp.toml flow --corner tt``, design failures), so the flow stays at 60%. Only the ring is drawn.

Plots
-----

.. image:: sweep_error.png
   :alt: error against Start phase at three corners

Error against Start phase at tt, ss_cold and ff_hot, mean removed (``sweep`` in CI of commit 758ea69, extracted ring, logic in its digital view with the timing path to ``fast`` as transistors). ``make plots`` draws it from the sweep's logs.

.. image:: inl.png
   :alt: INL over 1000 Start phases

INL of the model over 1,000 Start phases at tt (``make inl``).

.. image:: nutt.png
   :alt: Nutt precision against interval

Single-shot precision and mean error of a Nutt interval against the interval at tt (``make nutt``, model).

.. image:: calibration.png
   :alt: beta2 error against gate time

Error of beta2 and beta1 against the calibration gate time at tt (``make calibration``, model).

.. image:: sro_ring_layout.png
   :alt: layout of the ring

The drawn ring, 216.8 x 19.3 um (``make layout-png``).
