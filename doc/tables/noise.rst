.. Written by doc/datasheet.py from the CI run of commit 6d2bbf2 (bash .ci/run on a clean clone, empty HOME). Do not edit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Control found for 1.2 GHz
     - V
     - 0.4352
     - 0.5372
     - 0.4989
     - 0.38
     - 0.3488
   * - Edge slope at the crossing
     - V/ns
     - 4.96
     - 6.063
     - 5.027
     - 4.682
     - 3.09
   * - Integrated noise of one stage
     - uV rms
     - 2049
     - 2344
     - 2217
     - 1781
     - 1754
   * - Jitter of one edge
     - fs rms
     - 413
     - 386.6
     - 441
     - 380.4
     - 567.7
   * - Period jitter (estimate)
     - fs rms
     - 1168
     - 1094
     - 1247
     - 1076
     - 1606
