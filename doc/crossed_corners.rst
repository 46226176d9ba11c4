Crossed corners
===============

The locked corners pair the slow process with low supply and cold, and the fast process with high supply and heat. The specification's ranges also allow the crossings below, which ``make crossed`` runs once, outside CI, each with every block's shortest bench: the ring bench (sro_ring, start_rx and ring_buf, no mismatch samples), the jitter bench (one ring stage), and the 16-phase sweep, which is the shortest bench that holds ref_buf and div_drv and shows that a conversion still works. Every figure is on the extracted ring, with the other blocks from their schematics and the logic in its digital view, whose delays come from the nearest kit Liberty (the typical one for sf and fs, which have none of their own).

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
