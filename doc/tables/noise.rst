.. Written by doc/datasheet.py from the CI run of commit 302e0d1 (bash .ci/run on a clean clone, empty HOME). Do not edit.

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
     - 0.4669
     - 0.5794
     - 0.5383
     - 0.4049
     - 0.3742
   * - Edge slope at the crossing
     - V/ns
     - 4.997
     - 5.908
     - 4.91
     - 4.751
     - 3.075
   * - Integrated noise of one stage
     - uV rms
     - 1922
     - 2103
     - 2092
     - 1678
     - 1666
   * - Jitter of one edge
     - fs rms
     - 384.6
     - 355.9
     - 426
     - 353.1
     - 541.7
   * - Period jitter (estimate)
     - fs rms
     - 1088
     - 1007
     - 1205
     - 998.7
     - 1532
