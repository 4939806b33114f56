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
   * - Largest model error over the check controls
     - %
     - 0.1545
     - 1.266
     - 0.715
     - 0.759
     - 0.7989
   * - Degeneration of the control device
     - kOhm
     - 18.6
     - 19.01
     - 22.21
     - 15.97
     - 17.77
   * - Threshold of the control device
     - V
     - 0.2028
     - 0.3455
     - 0.114
     - 0.2332
     - 0.04962
   * - Reference (copy device's gate)
     - V
     - 0.2644
     - 0.2694
     - 0.3021
     - 0.2332
     - 0.2603
   * - Tail current at the floor
     - uA
     - 23.88
     - 21.58
     - 25.1
     - 23.79
     - 33.04
   * - Tail current at 10 uA of difference, above the floor
     - uA
     - 140.7
     - 128
     - 146.7
     - 136
     - 154
   * - Swing law offset
     - V
     - 0.3073
     - 0.4535
     - 0.2597
     - 0.3072
     - 0.005744
   * - Stage capacitance
     - fF
     - 13.95
     - 20.43
     - 20.14
     - 12.97
     - 24.56
   * - Rise of the capacitance with swing
     - fF/V
     - 14.5
     - -1.312
     - 0.2877
     - 17.96
     - -6.193
   * - Stage delay offset
     - ps
     - 0.3311
     - 11.11
     - 10.98
     - -0.7911
     - 9.475
   * - Tail law against the block sweep, largest error
     - %
     - 0.5086
     - 0.2317
     - 0.5729
     - 0.5948
     - 1.419
   * - Model's control for 1.2 GHz
     - V
     - 0.4349
     - 0.54
     - 0.4988
     - 0.3806
     - 0.3495
   * - Model's shift from 1.08 to 1.32 V at 1.2 GHz
     - %
     - 0.1728
     - 0.1228
     - 0.1938
     - 0.2607
     - 0.6476
   * - Model's deviation over a 10 us supply ramp with ripple
     - %
     - 0.1932
     - 0.1373
     - 0.2167
     - 0.2911
     - 0.7234
