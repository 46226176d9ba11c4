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

Nothing failed at the crossings. Every block started, the ring converted all 16 Start phases at each crossing, and every row that the three benches measure is met. The closest is the jitter estimate at ff_hot_low, 4.68 ps against the stretch goal of 5 ps. The figures come from ``make crossed`` on the design of the CI run recorded in the design review (commit 32bd528), each bench run once by ``signoff sim benches/crossed.toml BENCH --corner CROSSING --samples 0``, with the log of each crossing in ``build/records/crossed.CROSSING.log``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - First edge (ps)
     - Ratio f_H/f_L
     - Jitter estimate (ps)
     - Sweep error rms / peak (ps)
     - Conversions
     - Longest conversion (ns)
   * - ss_hot_low
     - 157.9
     - 2.293
     - 3.68
     - 1.96 / 3.66
     - 16
     - 215.7
   * - ss_cold_high
     - 100.6
     - 2.313
     - 2.19
     - 1.64 / 3.74
     - 16
     - 215.5
   * - ff_cold_high
     - 65.0
     - 2.406
     - 3.16
     - 1.66 / 3.47
     - 16
     - 215.1
   * - ff_hot_low
     - 102.4
     - 2.397
     - 4.68
     - 0.80 / 1.48
     - 16
     - 215.2
   * - sf
     - 103.0
     - 2.314
     - 3.16
     - 1.77 / 4.22
     - 16
     - 215.3
   * - fs
     - 105.8
     - 2.352
     - 2.75
     - 1.46 / 3.00
     - 16
     - 215.3

The limits are those of the specification: a first edge of at most 200 ps, a ratio from 2.05 to 2.6, 12 ps rms and 30 ps peak error (6 ps rms as a stretch goal), 16 conversions, 400 ns a conversion, and jitter of at most 5 ps rms as a stretch goal. In phase 2 the sweep holds a second Start over re-arm and counts the ring edges from re-arm to the end of the run. It found none at any crossing. Each sweep ended with status 1, because the model row was not measured there, the model not being built at the time of these runs. The ring and jitter benches ended with status 0 at the four crossings whose logs record it (ss_hot_low and ff_hot_low ran before the logs kept each status).

The sweep at ss_cold_high gives 1.64 ps rms against 4.43 ps at ss_cold, where the error follows the phase of each switch to the slow frequency (design review, D7).
