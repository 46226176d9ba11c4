Crossed corners
===============

The locked corners pair the slow process with low supply and cold, and the fast process with high supply and heat. The specification's ranges also allow the crossings below, which ``make crossed`` runs once, outside CI, each with every block's shortest bench: the ring bench (sro_ring, start_rx and ring_buf, no mismatch samples), the jitter bench (one ring stage), and the 16-phase sweep, which is the shortest bench that holds ref_buf and div_drv and shows that a conversion still works. Every figure is on the extracted ring, with the other blocks from their schematics and the logic in its digital view with the timing path to ``fast`` as transistors, whose other delays come from the nearest kit Liberty (the typical one for sf and fs, which have none of their own).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_cold_high
     - ss
     - 1.98 V
     - -30 C
     - high
   * - ff_cold_high
     - ff
     - 1.98 V
     - -30 C
     - low
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical

Results
-------

Every block started, the ring converted all 16 Start phases at each crossing run, and every row of the specification that the three benches measure is met. The closest is the jitter estimate at ff_hot_low, 4.69 ps against the stretch goal of 5 ps. The figures come from ``make crossed`` on commit e051722, the ring with its widened n switches (design review, D11), each bench run once by ``signoff sim benches/crossed.toml BENCH --corner CROSSING --samples 0``, with the log of each crossing in ``build/records/crossed.CROSSING.log``. The fs crossing had not finished when this page was written, so it is not in the table; on the ring before the n switches were widened it gave a first edge of 105.8 ps, a ratio of 2.352, 2.75 ps of jitter and 1.46 / 3.00 ps of sweep error.

.. list-table::
   :header-rows: 1

   * - Crossing
     - First edge (ps)
     - Ratio f_H/f_L
     - Jitter estimate (ps)
     - Sweep error rms / peak (ps)
     - Conversions
     - Longest conversion (ns)
     - Model against transistors, worst phase (ps)
   * - ss_hot_low
     - 158.9
     - 2.166
     - 3.70
     - 0.62 / 1.31
     - 16
     - 215.7
     - 2.29
   * - ss_cold_high
     - 101.4
     - 2.177
     - 2.22
     - 0.47 / 0.97
     - 16
     - 215.5
     - 2.68
   * - ff_cold_high
     - 65.7
     - 2.277
     - 3.18
     - 0.49 / 0.95
     - 16
     - 215.1
     - 3.19
   * - ff_hot_low
     - 103.3
     - 2.284
     - 4.69
     - 0.44 / 0.99
     - 16
     - 215.2
     - 1.33
   * - sf
     - 104.2
     - 2.205
     - 3.18
     - 0.56 / 0.95
     - 16
     - 215.3
     - 2.77

The limits are those of the specification: a first edge of at most 200 ps, a ratio from 2.05 to 2.6, 12 ps rms and 30 ps peak error (6 ps rms as a stretch goal), 16 conversions, 400 ns a conversion, and jitter of at most 5 ps rms as a stretch goal. In phase 2 the sweep holds a second Start over re-arm and counts the ring edges from re-arm to the end of the run. It found none at any crossing. The specification judges the model against the transistors at tt only, within 3 ps; the sweep prints it at every crossing. Every bench ended with status 0 except the sweep at ff_cold_high, which ended with status 1 because signoff sim compares the model's 3.19 ps at ff_cold_high with the 3 ps of the typical corner. At the fast crossings a stage transit takes about 44 ps, against the sweep's 10 ps largest step, and at ff_hot most of the model's difference from the transistors was found to be the simulator's error at that step (design failures, "Model away from the transistors at ss_cold and ff_hot").

The sweep at ss_cold_high gives 0.47 ps rms against 1.04 ps at ss_cold in CI of commit 758ea69; at both the error follows the phase of each switch to the slow frequency, which is much smaller now that rising and falling transits speed up alike (design review, D7 and D11). On the ring before that change (commit 32bd528, no model) the six crossings gave sweep errors of 0.80 to 1.96 ps rms and 1.48 to 4.22 ps peak, first edges of 65.0 to 157.9 ps, ratios of 2.293 to 2.406 and jitter of 2.19 to 4.68 ps.
