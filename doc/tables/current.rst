.. Written by doc/datasheet.py from the CI run of commit 6d2bbf2 (bash .ci/run on a clean clone, empty HOME). Do not edit.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
   * - Ring and replica (vco_core)
     - 551.5
   * - Converter (vco_d2s)
     - 502.1
   * - Bias path (vco_bias)
     - 48.5
   * - Replica OTA (vco_ota)
     - 13.5
   * - Sum of the blocks
     - 1115.5
   * - VDD current of the whole VCO (row idd)
     - 1115.6
