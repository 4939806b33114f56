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
   * - Largest model error over the check controls
     - %
     - 0.1516
     - 1.585
     - 1.161
     - 1.554
     - 0.802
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
     - 11.09
     - 20.25
     - 20.81
     - 11.07
     - 24.98
   * - Rise of the capacitance with swing
     - fF/V
     - 25.61
     - 2.542
     - 3.447
     - 26.83
     - 0.4051
   * - Stage delay offset
     - ps
     - -2.792
     - 12.32
     - 11.88
     - -1.949
     - 8.749
   * - Tail law against the block sweep, largest error
     - %
     - 0.5086
     - 0.2317
     - 0.5729
     - 0.5948
     - 1.419
   * - Model's control for 1.2 GHz
     - V
     - 0.4667
     - 0.585
     - 0.5399
     - 0.4054
     - 0.3745
   * - Model's shift from 1.08 to 1.32 V at 1.2 GHz
     - %
     - 0.1692
     - 0.1197
     - 0.1902
     - 0.2547
     - 0.6396
   * - Model's deviation over a 10 us supply ramp with ripple
     - %
     - 0.1894
     - 0.1336
     - 0.2123
     - 0.2848
     - 0.7144
