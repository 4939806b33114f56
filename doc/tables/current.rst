.. Written by doc/datasheet.py from the CI run of commit 302e0d1 (bash .ci/run on a clean clone, empty HOME). Do not edit.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
   * - Ring and replica (vco_core)
     - 634.0
   * - Converter (vco_d2s)
     - 98.8
   * - Bias path (vco_bias)
     - 53.1
   * - Replica OTA (vco_ota)
     - 13.5
   * - Start circuit (vco_start)
     - 9.5
   * - Sum of the blocks
     - 809.0
   * - VDD current of the whole VCO (row idd)
     - 809.0
