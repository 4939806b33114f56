.. Written by doc/datasheet.py from the CI run of commit 6d2bbf2 (bash .ci/run on a clean clone, empty HOME). Do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Typical (tt)
     - Greatest
     - Unit
     - From
     - Where least / greatest
   * - CMOS clock at mid control, least swing, typical corner
     - at least 90
     - 106.3
     - 106.3
     - 106.3
     - %
     - extracted core
     - tt / tt
   * - CMOS clock at mid control, least swing
     - at least 90
     - 102.3
     - 106.3
     - 112
     - %
     - extracted core
     - ff_hot / ss_cold
   * - frequency at the bottom of the control range
     - at most 0.8
     - 0.2438
     - 0.3336
     - 0.5954
     - GHz
     - extracted core
     - ss_cold / ff_hot
   * - frequency at the top of the control range
     - at least 1.6
     - 2.046
     - 2.628
     - 2.971
     - GHz
     - extracted core
     - ss_cold / ff_cold
   * - frequency shift from 1.08 to 1.32 V at the 1.2 GHz control
     - at most 3
     - 0.1333
     - 0.236
     - 0.6134
     - %
     - extracted core
     - ss_hot / ss_cold
   * - frequency shift from 1.08 to 1.32 V, stretch goal (stretch)
     - at most 1
     - 0.1333
     - 0.236
     - 0.6134
     - %
     - extracted core
     - ss_hot / ss_cold
   * - clk_out duty cycle at 1.6 GHz
     - at least 47, at most 53
     - 49.85
     - 50.55
     - 50.84
     - %
     - extracted core
     - ff_hot / ss_hot
   * - replica low level against the load bias, untrimmed, under mismatch
     - at most 30
     - 0.8994
     - 
     - 23.27
     - mV
     - extracted core
     - ff_cold sample 21 / ff_hot sample 4
   * - replica loop phase margin
     - at least 55
     - 68.31
     - 70.18
     - 79.83
     - deg
     - extracted core
     - ff_cold / ff_hot
   * - converter self-bias loop phase margin
     - at least 55
     - 
     - 
     - 
     - deg
     - not measured
     - 
   * - oscillation settled after the supply ramp starts
     - at most 200
     - 115.1
     - 167.8
     - 182.5
     - ns
     - extracted core
     - ff_hot / ss_cold
   * - VDD current at 1.2 GHz, without the reference and the buffer
     - at most 1.6
     - 1.116
     - 1.116
     - 1.116
     - mA
     - extracted core
     - tt / tt
   * - model against transistors, frequency over the control range
     - at most 3
     - 0.1545
     - 0.1545
     - 1.266
     - %
     - model
     - tt / ss_cold
   * - period jitter at 1.2 GHz, an estimate from .noise (stretch)
     - none (printed only)
     - 1076
     - 1168
     - 1606
     - fs
     - extracted core, estimate
     - ff_cold / ff_hot
   * - model's frequency at the bottom of the control range
     - at most 0.8
     - 0.244
     - 0.3312
     - 0.5969
     - GHz
     - model
     - ss_cold / ff_hot
   * - model's frequency at the top of the control range
     - at least 1.6
     - 2.072
     - 2.628
     - 2.99
     - GHz
     - model
     - ss_cold / ff_cold
   * - frequency at the bottom of the control range, ring and replica extracted
     - at most 0.8
     - 0.2156
     - 0.2965
     - 0.5364
     - GHz
     - extracted
     - ss_cold / ff_hot
   * - frequency at the top of the control range, ring and replica extracted
     - at least 1.6
     - 1.87
     - 2.396
     - 2.707
     - GHz
     - extracted
     - ss_cold / ff_cold
