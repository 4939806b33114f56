Design review
=============

The cases of the first two sets came from the architecture and the specification, before any design
work, and from hand analysis of the circuits they describe. Each case below is a failing
case that was shown by a concrete step through the design, with the fix now in the circuit and the run or
test that covers it. No limit was eased. Figures are from the schematic (``signoff sim`` runs of this
project, named in the last column) unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Tail out of saturation at every crossing at 1.08 V, worst at ss_cold, which the switched replica never sees.
     - serious
     - Pair length 0.2 um from the threshold roll-off, tails widened to 16/0.5 um. The crossing condition is still missed by the model's Vdsat and stays open.
     - ``operating`` bench at ``vctrl_hi``, 1.08 V: stage-1 tail Vds 123 mV against Vdsat 252 mV at tt, 90 mV against 198 mV at ss_cold (205 uA against the replica's 270 uA). These are the first cut's figures. The revised figures are under case 12, and the item stays in ``signoff/pending`` as crossing_headroom. Supply and tune benches at ss_cold and ss_hot run in CI.
   * - 2
     - Control NMOS conducts at ``vctrl_lo`` at ff_hot, which squeezes the ratio of top to bottom current.
     - serious
     - Control current taken as the difference from a matched copy at an internal reference near 0.28 V, clipped by a one-way mirror, with the floor added after it.
     - Tune bench in CI at every corner. The CI run's figures are in the README.
   * - 3
     - Complementary self-biased converter has no bias point at ss and may not toggle.
     - serious
     - One-polarity self-biased amplifier (NMOS pair, PMOS mirror, tail gated by the mirror node) and an inverter. Recorded as an architecture change.
     - ``operating`` bench: pair and diode branches 72.5 uA each and tail 145 uA at tt, 1.08 V; 29.0 uA each and tail 58 uA at ss_cold. The converter tail is below its Vdsat at tt by 62 mV and above it at ss_cold by 29 mV. Duty and clock benches in CI at every corner.
   * - 4
     - CI time from serial searches, mismatch samples and faults could pass the limits.
     - serious
     - Transients from the DC point, at most 30 ns with a 2 ps step, bracketed searches, DC mismatch sweeps.
     - Per-bench CPU time from the CI run, in the README.
   * - 5
     - Start-up without a defined kick: the ring can rest at its metastable point and the figure is an artefact.
     - serious
     - A fixed differential charge of 12 aC into stage 1 in every transient, at the start or at the end of the supply ramp.
     - Every transient bench carries it. One run without it (clock and tune at tt) still oscillated, at 1.36 GHz at ``vctrl_mid``, although ph3p equals ph3n at the DC point. That start came from the numerical error of the transient, which no bench should rest on, so the kick stays.
   * - 6
     - Slewing of ``vbn`` after the supply ramp can take most of the 200 ns.
     - serious
     - OTA tail of 15 uA against about 1 pF on ``vbn``, and start-up timed in its parts: ramp, slew, settling and periods.
     - Startup bench in CI at every corner, printing ``vbn_settle_lo_ns`` and ``vbn_settle_hi_ns`` beside ``t_start_ns``.
   * - 7
     - The first estimate of the supply shift left out crossing starvation, the control stage near its knee, the floor mirror and junctions.
     - serious
     - Sinks into ``vbp`` cascoded, reference on its own cascoded 2 um mirror, control path lengthened. Control NMOS 0.27 V above its knee at the ss_cold 1.2 GHz control (0.60 V), by the ``operating`` bench.
     - Supply bench in CI at every corner. The first cut gave 1.10% at tt and 6.70% at ss_cold. After the revision the CI run of commit 886996c gave 0.13 to 0.61% with the core extracted.
   * - 8
     - OTA input range at ff_hot, low control: too little room for the OTA tail under VDD - Vsg.
     - minor
     - Long PMOS input pair in weak inversion with its wells on the common source, and a wide tail.
     - ``operating`` bench at ff_hot, ``vctrl_lo``: OTA tail Vsd 100 mV against a Vdsat of 169 mV, replica error 4.8 mV, in the first cut. After the revision the replica error at ff_hot reached 23.3 mV over 30 samples in the CI run of commit 886996c (case V5). Open, listed as ota_headroom. Replica and stb benches in CI.
   * - 9
     - Signs of figures: a source current is negative, so a lone maximum passes by its sign.
     - minor
     - Figures printed positive, errors as absolute values, iref fed from its own supply.
     - ``tests/test_vcobench.py`` (supply current of -1.3 mA reads 1.3 mA, spread positive whichever way frequency moves), ``tests/test_loop.py``, ``tests/test_post.py``.
   * - 10
     - The first estimate of the swing at ff_hot, 0.45 V with ``vbp`` at 0.95 V, implied a 1.40 V supply.
     - minor
     - None in the circuit. The swing at ff_hot and ``vctrl_lo`` is VDD less ``vbp``, 0.34 V at 1.32 V.
     - ``operating`` bench at ff_hot (the operating point table of the design notes).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The copy current, returned straight to ``vbp``, eats the floor at ``vctrl_lo`` with fast hot transistors and high resistors, and the ring stops.
     - serious
     - Already handled: the difference is taken at its own node and clipped by a one-way mirror before the floor is added.
     - Corner ``ff_hot_rwcs`` (ff, 125 C, 1.32 V, worst-case resistors) in ``benches/crossings.toml``: the ring runs at 0.62 GHz at ``vctrl_lo`` and settles 92 ns after the supply ramp starts (tune and startup benches).
   * - S2
     - The frequency range is signed off on the schematic only, while the specification binds it on the extracted layout.
     - serious
     - ``vco_core`` drawn in Magic Tcl and extracted, with ``signoff/vco_core.toml`` of kind analog running the tune bench on the extracted core at every corner.
     - ``signoff/vco_core.toml`` in CI (the README gives its figures).
   * - S3
     - A four-run secant search can end far from its target, and duty, supply or current is then judged at the wrong frequency.
     - serious
     - Fixed: Illinois regula falsi inside the bracket of the control range, and no figure unless the last run lies within 0.5% of the target.
     - ``tests/test_search.py`` on the review's curve (0.5 GHz at 0.20 V, 1.77 GHz at 0.73 V, 1.85 GHz at 0.85 V), and ``tests/test_vcobench.py``.

Third review, after the first cut
---------------------------------

The cases of this set came from the first cut's netlists and waveforms and from short runs of one bench
at one corner. The changes proposed from them were given to one fresh reviewer (cases R1 to R4). The figures
of the fix column are from the schematic unless they say extracted. CI run figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Supply row at ss_cold, 6.70% against 3%. The bias path gave about 4.1% (one-way mirror Vsd moving 0.24 V, a cascode gate moving 25 mV, the floor sharing the sink drain) and the ring about 2.5% (crossing starvation).
     - serious
     - Cascode gates taken from a resistor string on iref, a cascoded control pair, reference and one-way mirror, a double cascode into ``vbp``, tails 64/0.5 um, converter copies removed. The bias path alone moves 0.15 to 0.31% at ss_cold with ``vbp`` held.
     - ``bias_supply`` bench at ss_cold (design time, no row). Supply bench in CI at every corner, with the core extracted.
   * - 12
     - Crossing headroom at 1.08 V, ss_cold: the stage-1 tail sits 109 mV below its Vdsat at the crossing.
     - serious
     - Accepted where it cannot be closed. With 64/0.5 um tails the margin at ``vctrl_hi`` is -8.3 mV at tt and +154 to +159 mV at ff. At ss_cold and ss_hot the balanced crossing is no resting state (V2, V3), so no figure is given there; its cost is inside the supply figure.
     - ``operating`` bench with ``--schematic`` (it probes devices by name); supply bench in CI.
   * - 13
     - Duty under mismatch: 47.0 to 60.4% over eight samples at ss_cold, from the converter's mean level against the inverter's threshold.
     - serious
     - AC-coupled inverter held at its own trip point, then an output inverter (an architecture change, in the design notes).
     - Duty bench in CI at every corner; ``make duty-mismatch`` (30 samples at ss_cold and ff_hot), recorded in ``doc/duty_mismatch.txt``.
   * - 14
     - The phase-margin code read a loop wired as positive feedback (+180 degrees) as 231.9 degrees of margin.
     - serious
     - A loop whose phase at the lowest frequency is more than 45 degrees from 0 gives no margin.
     - ``tests/test_loop.py`` with +180, -180 and +360 degrees, which must fail, and with -30 and +40 degrees, which are read. The planted fault with the OTA's inputs swapped is caught this way in CI.
   * - 15
     - The reference current moved 1.2% in the supply sweep through its 1 MOhm, and start-up ramped only the IP's supply.
     - minor
     - The reference and the buffer stay on their own supplies at the corner's vdd in the supply sweep. In start-up every supply ramps, and the reference current with its supply.
     - ``tests/test_vcobench.py`` (the deck written for each supply); startup bench in CI.
   * - 16
     - The converter's self-biased loop had no loop gain shown.
     - minor
     - ``converter`` bench: loop gain of the self-bias loop and of the inverter's feedback loop, from a voltage and a current injection at the gate.
     - Row ``pm_converter`` in CI, with the state given in ``signoff/pending``.
   * - R1
     - A replica tap at 40% of the swing leaves the replica unable to carry 270 uA at ss_cold ``vctrl_hi``.
     - serious
     - Tap rejected.
     - Short runs with a behavioural tap, before this revision.
   * - R2
     - A 4.5/0.3 um pair drops the top at ss_cold from 1.692 to 1.448 GHz.
     - serious
     - Longer pair rejected.
     - Tune bench at ss_cold, before this revision.
   * - R3
     - An AC-coupled inverter with a 200 kOhm rppd feedback resistor collapses clk_out to 0.44 to 0.64 V at ss_cold.
     - serious
     - 54 fF cap_cmim and a 50 kOhm rhigh, which has less capacitance per ohm; duty read after the coupling settles (within 0.1% after 5 ns in the duty bench's last run).
     - Clock, duty and startup benches in CI; the mismatch run.
   * - R4
     - At a 21 to 26% extraction loss the top at ss_cold would miss, and one extracted cell leaves out the wiring between stages.
     - serious
     - The whole ``vco_core`` drawn and extracted. The loss at the top at ss_cold is 10.3% against the schematic with its old wire loads.
     - ``signoff/vco_core.toml`` (tune on the extracted core at every corner); every bench of ``signoff/vco.toml`` on the extracted core.

Review of the revision
----------------------

The revised bias path, the wider tails, the AC-coupled converter and the start of the benches were given
to one fresh reviewer with the specification, the architecture and the netlists, before they were built in.
The reviewer's figures are from its own ngspice runs of the schematic. The last column names the run or test
that covers each case now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - At ss_cold and the top of the control range (2.09 to 2.26 GHz) the AC-coupled converter swings clk_out only 0.28 to 1.10 V and the buffer's output has no edges, while the tune bench, reading clk_out at vdd/2, still reported the top frequency.
     - serious
     - The converter's tail gate takes the diode node through a 20 kOhm rhigh, the tail is 48/0.5 um and the diode and mirror 12/0.13 um. Driven alone at ss_cold it passes a full clock at 2.6 GHz and stops at 3.4 GHz. The tune bench reads the frequency at the buffer's output.
     - Tune bench in CI at every corner, read at the buffer; ``tests/test_post.py`` (a clk_out that crosses vdd/2 with the buffer at the rail gives no figure); tune at ``ss_cold_rbcs`` (2.183 GHz at the buffer).
   * - V2
     - A ring released at its balanced point falls into the common-mode latch within 1 ns at ss_hot and at ss_cold with best-case resistors, so every bench started that way gives no figure there.
     - serious
     - Every transient but start-up starts from a running ring: the ring nodes are held in a switched pattern while the DC point is found (``benches/running.sp``).
     - Tune, clock, supply and duty benches in CI at ss_cold and ss_hot; tune at ``ss_cold_rbcs``.
   * - V3
     - The four-stage ring has stable latched DC states. None of a supply step, dips, brown-outs, a control step or supply ramps of 2, 20 and 200 ns reached them. The reviewer proposed three stages.
     - serious
     - Not fixed in the circuit. Three stages were rejected, because the specification fixes four stages and the three-stage ring's bottom at ff_hot rose to 0.935 GHz, over the 0.8 GHz limit. The latch stays open as ``ring_latch`` in ``signoff/pending``.
     - Startup bench in CI at every corner and both ends of the control range (power-up); the reviewer's event runs, recorded here only.
   * - V4
     - The converter's self-bias loop crosses 0 dB at ss_cold only, so a phase margin is undefined at the other corners.
     - minor
     - The converter bench prints the gain margin and the least abs(1 + T) of a loop that never crosses 0 dB. With the filtered tail the loop's peak gain is 0.0045 to 0.37, so ``pm_converter`` has no figure at any corner.
     - Converter bench in CI at every corner; ``tests/test_converter.py``; row ``pm_converter`` open in ``signoff/pending``.
   * - V5
     - The replica error at ff_hot and ``vctrl_lo`` is 19.4 mV nominal and up to 21.9 mV over ten samples, over our own 15 mV target, from a squeezed OTA (``vbn`` at 0.126 V, loop gain 6.7).
     - minor
     - Not fixed. The 30 mV limit holds, 22.9 mV worst over 30 samples at ff_hot.
     - Replica row in CI at every corner with 30 samples; listed as ``ota_headroom``.
   * - V6
     - The iref pin sits at 0.944 V at ss_cold with worst-case resistors, 136 mV under the rail, where a 16/1 um PMOS mirror source delivers 7.0% less current.
     - minor
     - Not fixed. The pin's voltage is stated in the port table of the README, so the reference that feeds it must keep its current with about 0.14 V across it at 1.08 V.
     - None in CI. The bench reference is an ideal source with 1 MOhm.
   * - V7
     - Start-up takes 130 to 147 ns against our own target of 100 ns, since the wider tails put 1.0 to 1.4 pF on ``vbn``.
     - minor
     - The 200 ns limit holds. At ``vctrl_lo`` the last part of the time is a slow tail of ``vbp`` and ``vbn`` (a few millivolts over 100 ns at ss_hot), which moves the slow ring's period by several percent.
     - Startup bench in CI at every corner.
   * - V8
     - While the ring is still, clk_out rests at 0.69 V (ss_cold) to 1.04 V (ff_hot), which the buffer reads as high, drawing up to 7.7 uA.
     - minor
     - Not fixed. A keeper large enough to set an idle level would move the running duty by a similar share. The idle level is stated in the port table.
     - None.
