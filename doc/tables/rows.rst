.. Written by doc/datasheet.py from the CI run of commit 302e0d1 (bash .ci/run on a clean clone, empty HOME). Do not edit.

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
     - 102.4
     - 102.4
     - 102.4
     - %
     - extracted core
     - tt / tt
   * - CMOS clock at mid control, least swing
     - at least 90
     - 100.8
     - 102.4
     - 105.8
     - %
     - extracted core
     - ff_hot / ss_cold
   * - frequency at the bottom of the control range
     - at most 0.8
     - 0.2228
     - 0.3088
     - 0.5451
     - GHz
     - extracted core
     - ss_cold / ff_hot
   * - frequency at the top of the control range
     - at least 1.6
     - 1.812
     - 2.347
     - 2.646
     - GHz
     - extracted core
     - ss_cold / ff_cold
   * - frequency shift from 1.08 to 1.32 V at the 1.2 GHz control
     - at most 3
     - 0.2473
     - 0.6468
     - 1.261
     - %
     - extracted core
     - ss_hot / ss_cold
   * - frequency shift from 1.08 to 1.32 V, stretch goal (stretch)
     - at most 1
     - 0.2473
     - 0.6468
     - 1.261
     - %
     - extracted core
     - ss_hot / ss_cold
   * - clk_out duty cycle at 1.6 GHz
     - at least 47, at most 53
     - 48.2
     - 49.47
     - 51.8
     - %
     - extracted core
     - ff_hot / ss_cold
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
     - 69.23
     - 70.98
     - 80.25
     - deg
     - extracted core
     - ff_cold / ff_hot
   * - converter self-bias loop phase margin
     - at least 55
     - 77.14
     - 77.91
     - 84.37
     - deg
     - extracted core
     - ss_hot / ss_cold
   * - oscillation settled after the supply ramp starts
     - at most 200
     - 116.3
     - 172.2
     - 187.4
     - ns
     - extracted core
     - ff_hot / ss_cold
   * - VDD current at 1.2 GHz, without the reference and the buffer
     - at most 1.6
     - 0.809
     - 0.809
     - 0.809
     - mA
     - extracted core
     - tt / tt
   * - model against transistors, frequency over the control range
     - at most 3
     - 0.1516
     - 0.1516
     - 1.585
     - %
     - model
     - tt / ss_cold
   * - period jitter at 1.2 GHz, an estimate from .noise (stretch)
     - none (printed only)
     - 998.7
     - 1088
     - 1532
     - fs
     - extracted core, estimate
     - ff_cold / ff_hot
   * - model's frequency at the bottom of the control range
     - at most 0.8
     - 0.2222
     - 0.3031
     - 0.5424
     - GHz
     - model
     - ss_cold / ff_hot
   * - model's frequency at the top of the control range
     - at least 1.6
     - 1.836
     - 2.349
     - 2.663
     - GHz
     - model
     - ss_cold / ff_cold
   * - model against transistors at tt, the row that the planted bias fault is judged by
     - at most 3
     - 0.1516
     - 0.1516
     - 0.1516
     - %
     - model
     - tt / tt
   * - model with the committed typical parameters against transistors at tt, frequency over the check controls
     - at most 3
     - 0.1516
     - 0.1516
     - 0.1516
     - %
     - model
     - tt / tt
   * - peak frequency deviation after a 60 mV step of the IP's supply with a 100 ps edge, mid control
     - at most 1
     - 4.291
     - 6.347
     - 8.715
     - %
     - extracted core
     - ff_hot / ss_cold
   * - converter current at the 1.2 GHz control
     - at most 500
     - 83.37
     - 98.79
     - 207.1
     - uA
     - extracted core
     - ss_cold / ff_hot
   * - converter current at the 1.2 GHz control, target at the typical corner (stretch)
     - at most 250
     - 98.79
     - 98.79
     - 98.79
     - uA
     - extracted core
     - tt / tt
   * - converter tail's Vds over its Vdsat at the balanced crossing, least over the control range
     - at least 25
     - 45.36
     - 157.2
     - 352.8
     - mV
     - extracted core
     - ss_hot / ff_hot
   * - time from the fall of hold, with the ring running at vctrl_hi, until every period of clk_out is within the duty row's bounds
     - at most 5
     - 1.341
     - 2.923
     - 3.366
     - ns
     - extracted core
     - ss_hot / ss_cold
   * - shortest high or low time of clk_out after hold falls, share of its period
     - at least 25
     - 26.6
     - 41.89
     - 45.25
     - %
     - extracted core
     - ff_hot / ss_cold
   * - clk_out with the ring still and hold asserted
     - at most 50
     - 4.513e-06
     - 8.332e-05
     - 0.01959
     - mV
     - extracted core
     - ss_cold / ff_hot
   * - converter current with the ring still and hold asserted
     - at most 1000
     - 0.006685
     - 0.8898
     - 262.3
     - nA
     - extracted core
     - ss_cold / ff_hot
   * - clock buffer current with the ring still and hold asserted
     - at most 1000
     - 0.02237
     - 0.6799
     - 150.3
     - nA
     - extracted core
     - ss_cold / ff_hot
   * - time until a ring released from the still pattern runs steadily, worst of four runs
     - at most 30
     - 7.356
     - 11.29
     - 16.11
     - ns
     - extracted core
     - ff_cold / ss_hot
   * - release_time at ss_cold alone, for the planted fault
     - at most 30
     - 11.36
     - 
     - 11.36
     - ns
     - extracted core
     - ss_cold / ss_cold
   * - clk_out's highest level while the ring is still, from 5 ns after the release until it runs, share of VDD
     - at most 10
     - 0.002364
     - 0.002635
     - 0.01006
     - %
     - extracted core
     - ss_hot / ss_cold
   * - kicks of the start circuit after the ring runs, sum of four runs
     - at most 0
     - 0
     - 0
     - 0
     - 
     - extracted core
     - tt / tt
   * - runs still at the end of 32 ns, of ten releases from a balanced ring with 3 mV offsets, control at VDD
     - at most 0
     - 0
     - 
     - 0
     - 
     - extracted core
     - ss_cold / ss_cold
   * - kicks of the start circuit on a running ring at 1.32 V, bottom of the control range and control at VDD
     - at most 0
     - 0
     - 
     - 0
     - 
     - extracted core
     - ff_cold / ff_cold
   * - the start circuit's own supply current on a running ring at 1.32 V, the larger of the two controls
     - at most 1
     - 25.55
     - 
     - 25.98
     - uA
     - extracted core
     - ff_cold / ff_hot
   * - frequency at the bottom of the control range, ring and replica extracted
     - at most 0.8
     - 0.1996
     - 0.2786
     - 0.4968
     - GHz
     - extracted
     - ss_cold / ff_hot
   * - frequency at the top of the control range, ring and replica extracted
     - at least 1.6
     - 1.673
     - 2.161
     - 2.435
     - GHz
     - extracted
     - ss_cold / ff_cold
